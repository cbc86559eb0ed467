import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path


class SchematicError(Exception):
    pass


def xschemrc():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SchematicError("PDK_ROOT is not set")
    path = Path(pdk_root) / "sky130A" / "libs.tech" / "xschem" / "xschemrc"
    if not path.is_file():
        raise SchematicError(f"no xschemrc at {path}")
    return path


def netlist(schematic, workdir):
    """Run xschem in LVS mode and return the text of the .subckt it writes."""
    schematic = Path(schematic).resolve()
    if not schematic.is_file():
        raise SchematicError(f"no schematic {schematic}")

    # Parallel xschem runs without their own .xschem folder, or that keep
    # the undo history on disk, can exit without writing a netlist.
    home = Path(workdir) / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home))
    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(xschemrc()),
        "--tcl", "set undo_type memory; set lvs_netlist 1; set top_is_subckt 1",
        "-o", str(workdir), str(schematic),
    ]
    result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=300)
    output = Path(workdir) / (schematic.stem + ".spice")
    if result.returncode != 0 or not output.is_file():
        raise SchematicError(
            f"xschem wrote no netlist for {schematic.name} (exit {result.returncode}):\n"
            + result.stdout[-2000:] + result.stderr[-2000:])
    return output.read_text()


def cdl(schematic, workdir):
    """The LVS netlist with a generator line in place of xschem's path line."""
    name = Path(schematic).stem
    lines = netlist(schematic, workdir).splitlines()
    body = [line for line in lines if not line.startswith("** sch_path:")]
    if not any(line.lower().startswith(f".subckt {name.lower()} ") for line in body):
        raise SchematicError(f"netlist of {name} has no .subckt {name}")
    if not any(line.lower().startswith(".ends") for line in body):
        raise SchematicError(f"netlist of {name} has no .ends")
    header = f"* written by python3 -m lullcarry.schematic from cells/{name}/{name}.sch"
    return "\n".join([header] + body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lullcarry.schematic")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/cdl")
    parser.add_argument("--cells-dir", default="cells")
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name in args.cells:
            schematic = Path(args.cells_dir) / name / f"{name}.sch"
            with tempfile.TemporaryDirectory(prefix=f"xschem-{name}-") as workdir:
                text = cdl(schematic, workdir)
            (out / f"{name}.cdl").write_text(text)
    except SchematicError as error:
        print(f"lullcarry.schematic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
