import itertools
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODELS = ["lull_sc__majinv_1", "lull_sc__suminv_1", "lull_sc__gcarry2inv_1"]
BITS = 4
SETTLE_NS = 100000  # far beyond any specify delay of the chain at the typical corner


def group(index, complemented, inverter=True):
    """One two-bit group. A true group takes A, B and the true carry, and gives
    complemented sums and the complemented carry out. A complemented group takes
    !A, !B and !CIN, and gives true sums and the true carry out."""
    low, high = 2 * index, 2 * index + 1
    carry_in = f"c{index}"
    lines = []
    if complemented:
        operand = {bit: (f"~a[{bit}]", f"~b[{bit}]") for bit in (low, high)}
        generate = {bit: f"~(a[{bit}] | b[{bit}])" for bit in (low, high)}   # K = !P
        propagate = {bit: f"~(a[{bit}] & b[{bit}])" for bit in (low, high)}  # !G
    else:
        operand = {bit: (f"a[{bit}]", f"b[{bit}]") for bit in (low, high)}
        generate = {bit: f"a[{bit}] & b[{bit}]" for bit in (low, high)}
        propagate = {bit: f"a[{bit}] | b[{bit}]" for bit in (low, high)}

    for bit in (low, high):
        lines.append(f"    wire x{bit}, y{bit}, g{bit}, p{bit};")
        lines.append(f"    assign x{bit} = {operand[bit][0]};")
        lines.append(f"    assign y{bit} = {operand[bit][1]};")
        lines.append(f"    assign g{bit} = {generate[bit]};")
        lines.append(f"    assign p{bit} = {propagate[bit]};")

    # group to group
    lines.append(f"    lull_sc__gcarry2inv_1 group{index} (.G1(g{high}), .P1(p{high}), .G0(g{low}), "
                 f".P0(p{low}), .CIN({carry_in}), .COUT_N(c{index + 1}));")

    # inside the group; the inverter restores the polarity for the upper sum stage
    lines.append(f"    wire inner{index}_n, inner{index};")
    lines.append(f"    lull_sc__majinv_1 carry{index} (.A(x{low}), .B(y{low}), .CIN({carry_in}), "
                 f".COUT_N(inner{index}_n));")
    if inverter:
        lines.append(f"    assign inner{index} = ~inner{index}_n;")
    else:
        lines.append(f"    assign inner{index} = inner{index}_n;")
    lines.append(f"    lull_sc__suminv_1 sum{low} (.A(x{low}), .B(y{low}), .CIN({carry_in}), "
                 f".COUT_N(inner{index}_n), .SUM_N(s[{low}]));")
    lines.append(f"    lull_sc__suminv_1 sum{high} (.A(x{high}), .B(y{high}), .CIN(inner{index}), "
                 f".COUT_N(c{index + 1}), .SUM_N(s[{high}]));")
    return lines


def chain(inverter=True):
    lines = ["`timescale 1ns / 1ps",
             "module chain (input [3:0] a, input [3:0] b, input cin, output [3:0] s, output cout);",
             "    wire c0, c1, c2;",
             "    assign c0 = cin;"]
    for index in range(BITS // 2):
        lines += group(index, complemented=index % 2 == 1, inverter=inverter)
    lines += ["    assign cout = c2;", "endmodule", ""]
    return "\n".join(lines)


BENCH = f"""`timescale 1ns / 1ps
module bench;
    reg [3:0] a, b;
    reg cin;
    wire [3:0] s;
    wire cout;
    integer i, j, k;
    chain dut (.a(a), .b(b), .cin(cin), .s(s), .cout(cout));
    initial begin
        for (i = 0; i < 16; i = i + 1)
            for (j = 0; j < 16; j = j + 1)
                for (k = 0; k < 2; k = k + 1) begin
                    a = i; b = j; cin = k;
                    #{SETTLE_NS};
                    $display("case %0d %0d %0d %b %b", i, j, k, s, cout);
                end
        $finish;
    end
endmodule
"""


def simulate(folder, models, inverter=True):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    folder = Path(folder)
    (folder / "chain.v").write_text(chain(inverter))
    (folder / "bench.v").write_text(BENCH)
    sources = [str(models / f"{name}.v") for name in MODELS] + ["chain.v", "bench.v"]
    subprocess.run(["iverilog", "-g2005", "-o", "bench.vvp"] + sources,
                   cwd=folder, check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, check=True,
                         capture_output=True, text=True)
    results = {}
    for line in run.stdout.splitlines():
        if not line.startswith("case "):
            continue
        _, a, b, cin, sums, cout = line.split()
        if "x" in sums + cout or "z" in sums + cout:
            raise AssertionError(f"undriven output for {a} + {b} + {cin}: {sums} {cout}")
        results[(int(a), int(b), int(cin))] = (int(sums, 2), int(cout))
    return results


def expected(a, b, cin):
    total = a + b + cin
    true_sum = total & 0xF
    # group 0 is a true group, whose sums come out complemented
    return true_sum ^ 0b0011, total >> 4


def wrong(results):
    return [key for key in itertools.product(range(16), range(16), range(2))
            if results.get(key) != expected(*key)]


def test_alternating_chain_adds_every_operand_pair(tmp_path):
    results = simulate(tmp_path, ROOT / "views" / "verilog")
    assert len(results) == 16 * 16 * 2
    assert wrong(results) == []


def test_chain_without_the_group_inverter_adds_wrongly(tmp_path):
    # The upper sum stage of each group needs the carry into it in the sense
    # opposite to its COUT_N; without the inverter the chain must not add.
    results = simulate(tmp_path, ROOT / "views" / "verilog", inverter=False)
    assert len(wrong(results)) > 0


def test_complemented_group_carry_is_the_true_carry():
    # The group carry fed (K1, !G1, K0, !G0, !CIN) against the carry of the operands
    def cell(g1, p1, g0, p0, cin):
        return int(not (g1 or (p1 and (g0 or (p0 and cin)))))

    for a1, b1, a0, b0, cin in itertools.product((0, 1), repeat=5):
        true = (a1 + b1 + ((a0 + b0 + cin) >> 1)) >> 1
        k1, k0 = int(not (a1 or b1)), int(not (a0 or b0))
        nand1, nand0 = int(not (a1 and b1)), int(not (a0 and b0))
        assert cell(k1, nand1, k0, nand0, 1 - cin) == true
        assert cell(a1 & b1, a1 | b1, a0 & b0, a0 | b0, cin) == 1 - true


def test_missing_model_fails(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    for name in MODELS[:-1]:
        shutil.copy(ROOT / "views" / "verilog" / f"{name}.v", models)
    with pytest.raises(subprocess.CalledProcessError):
        simulate(tmp_path, models)
