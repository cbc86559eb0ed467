import hashlib
import os
import re
import subprocess
from pathlib import Path

from lullcarry import kit, spice
from lullcarry.floorsearch import SearchError

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[a-zA-Z]*")
RECORD_MARKER = ".. study record"
RECORD_LINE = re.compile(r"   (\S.*?) = (\S+)")
DIGEST = re.compile(r"[0-9a-f]{64}")
VERSION = re.compile(r"^\*\* (ngspice-\S+) : ", re.MULTILINE)
READS = re.compile(r"^[ \t]*\.(?:include|inc|lib)\b.*$", re.IGNORECASE | re.MULTILINE)


class FloorError(SearchError):
    pass


# NETLISTS

def subcircuits(path):
    """(name, ports, element lines as word lists, text) of every subcircuit in a SPICE file.

    The text runs from .subckt to .ends as written, with trailing blanks
    dropped from each line.
    """
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise FloorError(f"cannot read the netlist {path}: {error.strerror}") from None
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1][0] += " " + line[1:]
            joined[-1][1].append(line)
        else:
            joined.append([line, [line]])

    found = []
    current = None
    for line, written in joined:
        words = line.split()
        if current is not None:
            current[3].extend(written)
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise FloorError(f"{path}: .subckt without a name")
            if current:
                raise FloorError(f"{path}: .subckt {current[0]} has no .ends before .subckt {words[1]}")
            current = (words[1], [word for word in words[2:] if "=" not in word], [], list(written))
        elif keyword == ".ends":
            if current is None:
                raise FloorError(f"{path}: .ends outside a subcircuit")
            name, ports, elements, text = current
            found.append((name, ports, elements, "".join(f"{part.rstrip()}\n" for part in text)))
            current = None
        elif current is not None:
            current[2].append(words)
    if current:
        raise FloorError(f"{path}: .subckt {current[0]} has no .ends")
    return found


def check_elements(cell, path, elements):
    """Every line of an extracted cell is a four-terminal device or a two-terminal R or C."""
    devices = 0
    for words in elements:
        kind = words[0][0].lower()
        nodes = [word for word in words if "=" not in word]
        values = [word.split("=", 1)[1] for word in words if "=" in word]
        if kind in "xm" and len(nodes) == 6 and all(NUMBER.fullmatch(value) for value in values):
            devices += 1
        elif kind in "cr" and len(words) == 4 and NUMBER.fullmatch(words[3]):
            pass
        else:
            raise FloorError(f"{path}: {cell} has an unreadable line: {' '.join(words)}")
    if not devices:
        raise FloorError(f"{path}: {cell} has no devices")


def single_definitions(paths, cells):
    """(file, ports, elements, text) of each named cell, which must be defined exactly once among the files."""
    found = {}
    for path in paths:
        for name, ports, elements, text in subcircuits(path):
            if name in cells:
                found.setdefault(name, []).append((path, ports, elements, text))
    shown = ", ".join(str(path) for path in paths)
    single = {}
    for cell in cells:
        entries = found.get(cell, [])
        if len(entries) != 1:
            raise FloorError(f"{len(entries)} definitions of {cell} in {shown}")
        single[cell] = entries[0]
    return single


def definitions(paths, cells, check=False):
    """Port order of each named cell, from exactly one definition among the files."""
    ports = {}
    for cell, (path, order, elements, _) in single_definitions(paths, cells).items():
        if check:
            check_elements(cell, path, elements)
        ports[cell] = order
    return ports


# STUDY RECORD
# A floor table carries digests of what its study read, and the bound run
# compares them with what it reads itself, so that a stale table fails CI.

def sha256(data):
    return hashlib.sha256(data).hexdigest()


def read_bytes(path, what):
    try:
        return Path(path).read_bytes()
    except OSError as error:
        raise FloorError(f"cannot read {what} {path}: {error.strerror}") from None


def library_section(path, lines, section):
    """Lines of one section of a model library, from .lib to .endl."""
    starts = [index for index, line in enumerate(lines)
              if [word.lower() for word in line.split()] == [".lib", section.lower()]]
    if len(starts) != 1:
        raise FloorError(f"{path}: {len(starts)} sections named {section}")
    for index in range(starts[0] + 1, len(lines)):
        words = lines[index].split()
        if words and words[0].lower() == ".endl":
            return lines[starts[0]:index + 1]
    raise FloorError(f"{path}: section {section} has no .endl")


def model_files(root, process):
    """(name under PDK_ROOT, sha256) of the process section of the combined models and of every file it reads.

    Names are in reading order. A relative path in .include or .lib is taken
    from the folder of the file that holds it, as ngspice does.
    """
    root = Path(root)
    entries = []
    seen = set()

    def name(path):
        return Path(os.path.relpath(path, root)).as_posix()

    def follow(text, folder, chain):
        for line in READS.findall(text):
            words = line.split()
            keyword = words[0].lower()
            if len(words) != (3 if keyword == ".lib" else 2):
                raise FloorError(f"{name(chain[-1])}: unreadable line: {line.strip()}")
            path = Path(os.path.normpath(folder / words[1].strip("\"'")))
            section = words[2] if keyword == ".lib" else None
            read(path, section, chain)

    def read(path, section, chain):
        key = (str(path), section)
        if path in chain:
            raise FloorError(f"{name(path)} reads itself")
        if key in seen:
            return
        seen.add(key)
        data = read_bytes(path, "the model file")
        if section is None:
            text = data.decode(errors="replace")
            entries.append((name(path), sha256(data)))
        else:
            lines = library_section(name(path), data.decode(errors="replace").splitlines(), section)
            entries.append((f"{name(path)} {section}", sha256("".join(f"{line}\n" for line in lines).encode())))
            text = "\n".join(lines[1:-1])
        follow(text, path.parent, [*chain, path])

    read(root / kit.MODEL_LIBRARY, process, [])
    return entries


def models_digest(root, process):
    return sha256("".join(f"{name} {digest}\n" for name, digest in model_files(root, process)).encode())


def simulator():
    """ngspice's version, as its -v option prints it."""
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, env=spice.environment(),
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise FloorError("ngspice not found on PATH") from None
    found = VERSION.findall(result.stdout)
    if result.returncode != 0 or len(found) != 1:
        raise FloorError(f"cannot read the version from ngspice -v (exit code {result.returncode})")
    return found[0]


def read_record(path):
    """The study record of a floor table, by name."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise FloorError(f"cannot read the study table {path}: {error.strerror}") from None
    starts = [index for index, line in enumerate(lines) if line.startswith(RECORD_MARKER)]
    if len(starts) != 1:
        raise FloorError(f"{path}: {len(starts)} study records, expected one")
    record = {}
    for line in lines[starts[0] + 1:]:
        if not line.strip():
            break
        match = RECORD_LINE.fullmatch(line)
        if not match:
            raise FloorError(f"{path}: unreadable line in the study record: {line.strip()}")
        name, value = match.groups()
        if name in record:
            raise FloorError(f"{path}: {name} is recorded twice")
        record[name] = value
    return record


def changed_inputs(study, current, path):
    """Names of the inputs whose record differs from the study's, with both values of a setting."""
    missing = [name for name in current if name not in study]
    unknown = [name for name in study if name not in current]
    if missing or unknown:
        raise FloorError(f"{path}: the study record lacks {', '.join(missing) or 'nothing'} "
                         f"and holds unknown {', '.join(unknown) or 'nothing'}")
    for name, value in study.items():
        if name.startswith("setting "):
            try:
                float(value)
            except ValueError:
                raise FloorError(f"{path}: {name} = {value} is not a number") from None
        elif name != "simulator" and not DIGEST.fullmatch(value):
            raise FloorError(f"{path}: {name} = {value} is not a sha256 digest")
    changed = []
    for name, value in current.items():
        if study[name] != value:
            digest = name.startswith(("cell ", "models ")) or name in ("kit library", "deck")
            changed.append(name if digest else f"{name} ({study[name]} in the study, {value} now)")
    return changed
