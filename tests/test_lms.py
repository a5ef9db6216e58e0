import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.lms import DividerLogic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RESET_EDGES = 3
HELD_EDGES = 2   # the release synchronizer's two flops

# Holds div_rst for three edges, then drives one residue bit before each edge of the released divider domain
# and prints the trim's state after every edge.
BENCH = """
`timescale 1ns/1ps
module tb_lms_copy;
    logic div = 1'b0;
    logic div_rst = 1'b1;
    logic residue = 1'b0;
    logic div_rst_n, sign, sample, cal_fail;
    logic [4:0] p;
    logic [6:0] code;
    logic [5:0] trim_up, trim_dn;
    logic [7:0] edge_gray;
    logic held;
    int file, bit_value, found;

    divider_logic dut (
        .div(div), .rst_n(1'b1), .div_rst(div_rst), .div_rst_n(div_rst_n), .n_int(5'(N_INT)),
        .fraction(16'(FRACTION)), .cancel_en(1'b1), .lms_run(1'b1), .step_shift(4'(STEP_SHIFT)),
        .seed_up(6'(SEED_UP)), .seed_dn(6'(SEED_DN)), .seed_tag(1'b0), .residue(residue), .p(p), .code(code),
        .sign(sign), .sample(sample), .trim_up(trim_up), .trim_dn(trim_dn), .cal_fail(cal_fail),
        .edge_gray(edge_gray)
    );

    initial begin
        file = $fopen("RESIDUES", "r");
        if (file == 0) $fatal(1, "no residue file");
        repeat (RESET_EDGES) begin
            #5 div = 1'b1;
            #5 div = 1'b0;
        end
        div_rst = 1'b0;
        repeat (EDGES) begin
            held = !div_rst_n;
            if (!held) begin
                found = $fscanf(file, "%d", bit_value);
                if (found != 1) $fatal(1, "residue file ended");
                residue = bit_value[0];
            end
            #5 div = 1'b1;
            #1 $display("%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", held, dut.trim.s,
                        dut.trim.last_error, dut.trim.median_up, dut.trim.median_dn, dut.trim.integrator_up,
                        dut.trim.integrator_dn, dut.trim.gear_up, dut.trim.gear_dn, dut.trim.sample,
                        dut.trim.chosen_valid, dut.trim.cal_fail, p, code, sign);
            #4 div = 1'b0;
        end
        $finish;
    end
endmodule
"""


def rtl_states(folder, residues, edges, n_int=19, fraction=13107, step_shift=4, seeds=(32, 32)):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    listing = folder / "residues.txt"
    listing.write_text("\n".join(str(bit) for bit in residues) + "\n")
    text = BENCH
    for name, value in (("N_INT", n_int), ("FRACTION", fraction & 0xFFFF), ("STEP_SHIFT", step_shift),
                        ("SEED_UP", seeds[0]), ("SEED_DN", seeds[1]), ("RESET_EDGES", RESET_EDGES),
                        ("EDGES", edges), ("RESIDUES", listing)):
        text = text.replace(name, str(value))
    bench = folder / "tb_lms_copy.sv"
    bench.write_text(text)
    image = folder / "tb_lms_copy.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "tb_lms_copy", "-o", str(image), *sources, str(bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    rows = [tuple(map(int, line.split())) for line in done.stdout.splitlines() if line[:1].isdigit()]
    assert len(rows) == edges, done.stdout[-2000:]
    return rows


def python_states(rows, residues, n_int=19, fraction=13107, step_shift=4, seeds=(32, 32)):
    logic = DividerLogic(n_int, fraction, step_shift=step_shift, seed_up=seeds[0], seed_dn=seeds[1])
    bits = iter(residues)
    states = []
    for held, *_ in rows:
        p, code, sample = logic.clock(0 if held else next(bits), reset=bool(held))
        trim = logic.trim
        path = logic.path
        states.append((held, trim.s, trim.last_error, trim.median_up, trim.median_dn, trim.integrator_up,
                       trim.integrator_dn, trim.gear_up, trim.gear_dn, trim.sample, trim.chosen_valid,
                       trim.cal_fail, path.p, path.code, path.sign))
    return states


def read_residues(path):
    text = "".join(line.strip() for line in Path(path).read_text().splitlines() if not line.startswith("#"))
    if not text or set(text) - {"0", "1"}:
        raise ValueError(f"{path} holds no residue bits")
    return [int(bit) for bit in text]


def first_difference(rtl, python):
    for edge, (left, right) in enumerate(zip(rtl, python)):
        if left != right:
            return edge, left, right
    return None


def test_python_copy_follows_the_rtl_edge_by_edge(tmp_path):
    residues = read_residues(CASES / "lms_residues.txt")
    edges = len(residues) + HELD_EDGES
    rtl = rtl_states(tmp_path, residues, edges)
    python = python_states(rtl, residues)
    assert first_difference(rtl, python) is None
    # the case moves both trims through their gears
    assert rtl[-1][7] >= 2 and rtl[-1][8] >= 2
    assert abs(rtl[-1][5] / 64 - 45.9) < 3 and abs(rtl[-1][6] / 64 - 45.9) < 3


def test_python_copy_follows_the_rtl_into_cal_fail(tmp_path):
    # residues that always follow the weight ask for more gain, so both trims run to the top from seeds near it
    edges = 50000
    logic = DividerLogic(19, 13107, seed_up=62, seed_dn=62)
    for _ in range(HELD_EDGES):
        logic.clock(reset=True)
    residues = []
    for _ in range(edges):
        valid, _, weight = logic.trim.decided
        residues.append(weight if valid else 0)
        logic.clock(residues[-1])
    rtl = rtl_states(tmp_path, residues, edges + HELD_EDGES, seeds=(62, 62))
    assert first_difference(rtl, python_states(rtl, residues, seeds=(62, 62))) is None
    assert rtl[-1][11] == 1 and rtl[-1][5] >> 6 == 63 and rtl[-1][6] >> 6 == 63


def test_first_difference_finds_a_changed_edge():
    rows = [(0, 1, 2), (0, 1, 3), (0, 1, 4)]
    assert first_difference(rows, rows) is None
    assert first_difference(rows, [(0, 1, 2), (0, 1, 5), (0, 1, 4)]) == (1, (0, 1, 3), (0, 1, 5))


def test_garbled_residue_file_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("# header\n0102\n")
    with pytest.raises(ValueError):
        read_residues(bad)
    empty = tmp_path / "empty.txt"
    empty.write_text("# nothing\n")
    with pytest.raises(ValueError):
        read_residues(empty)


def test_sample_cycles_are_at_least_three_edges_apart():
    logic = DividerLogic(19, 13107)
    for _ in range(RESET_EDGES):
        logic.clock(reset=True)
    chosen = [edge for edge in range(200000) if logic.clock(0)[2]]
    gaps = [later - earlier for earlier, later in zip(chosen, chosen[1:])]
    assert min(gaps) >= 3 and max(gaps) <= 61
    assert abs(len(chosen) - 200000 / 32) < 10


def test_zero_fraction_holds_both_trims():
    logic = DividerLogic(15, 0, seed_up=40, seed_dn=24)
    for _ in range(RESET_EDGES):
        logic.clock(reset=True)
    samples = sum(logic.clock(1)[2] for _ in range(20000))
    assert samples == 0 and (logic.trim.trim_up, logic.trim.trim_dn) == (40, 24)


def test_weak_and_strong_dac_move_the_trims_apart():
    # open-loop charge of one polarity 10 % weak and the other 10 % strong, from the Python copy alone
    logic = DividerLogic(19, 13107, step_shift=4)
    for _ in range(RESET_EDGES):
        logic.clock(reset=True)
    residue, pending = 0, None
    for _ in range(60000):
        s, c = logic.trim.s, logic.path.requantizer.code()[0]
        logic.clock(residue)
        if logic.trim.sample:
            pending = s, c
        elif pending is not None:
            s, c = pending
            gain = 0.9 * (1 + 0.008 * (logic.trim.trim_up - 32)) if c > 0 else 1.1 * (1 + 0.008 * (logic.trim.trim_dn - 32))
            residue, pending = int(32 * s / 2 ** 18 - gain * c > 0), None
    assert abs(logic.trim.trim_up - (32 + (1 / 0.9 - 1) / 0.008)) < 2.5
    assert abs(logic.trim.trim_dn - (32 + (1 / 1.1 - 1) / 0.008)) < 2.5
