import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model.modulators import CancelPath, FracModulator, code_value, ratio, wrap  # noqa: E402

EDGES = 400

# Prints p, code and sign after each rising div edge, after three edges in reset.
BENCH = """
`timescale 1ns/1ps
module tb_sequence;
    logic div = 1'b0;
    logic rst_n = 1'b0;
    logic [4:0] p;
    logic [6:0] code;
    logic sign;
    cancel_path dut (.div(div), .rst_n(rst_n), .n_int(5'(N_INT)), .fraction(16'(FRACTION)),
                     .cancel_en(1'b1), .p(p), .code(code), .sign(sign));
    always #5 div = ~div;
    initial begin
        repeat (3) @(posedge div);
        #1 rst_n = 1'b1;
        repeat (EDGES) begin
            @(posedge div);
            #1 $display("%0d %0d %0d", p, code, sign);
        end
        $finish;
    end
endmodule
"""


def rtl_sequence(folder, n_int, fraction):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    bench = folder / "tb_sequence.sv"
    bench.write_text(BENCH.replace("N_INT", str(n_int)).replace("FRACTION", str(fraction & 0xFFFF))
                     .replace("EDGES", str(EDGES)))
    image = folder / "tb_sequence.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv")
                     if path.stem in ("cancel_path", "frac_modulator", "ratio_decode", "requantizer", "dac_encoder"))
    subprocess.run(["iverilog", "-g2012", "-s", "tb_sequence", "-o", str(image), *sources, str(bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    rows = [tuple(map(int, line.split())) for line in done.stdout.splitlines() if line[:1].isdigit()]
    assert len(rows) == EDGES
    return rows


@pytest.mark.parametrize("n_int, fraction", [(19, 13107), (10, -32768), (10, 32113), (19, -32768), (12, 0), (16, 4321)])
def test_python_copy_matches_rtl(tmp_path, n_int, fraction):
    logic = CancelPath(n_int, fraction)
    for _ in range(3):
        logic.clock(reset=True)
    python = [logic.clock() for _ in range(EDGES)]
    assert python == rtl_sequence(tmp_path, n_int, fraction)


def test_mean_ratio_is_the_fraction():
    for fraction, alpha in [(13107, 0.2), (-32768, -0.5), (32113, 0.49)]:
        ratios, _ = CancelPath(15, fraction).run(20000)
        assert abs(sum(ratios) / len(ratios) - 15 - alpha) < 1e-3


def test_code_follows_accumulated_excess():
    # The code after edge k is 32 s, with s the excess of the ratios issued before edge k over the input u,
    # starting from the period in flight at the last reset edge (ratio n_int, no dither).
    n_int, fraction = 14, 9000
    logic = CancelPath(n_int, fraction)
    for _ in range(3):
        logic.clock(reset=True)
    s = -fraction / 2 ** 16
    errors = []
    for _ in range(3000):
        u = wrap(fraction * 4 + (1 if logic.modulator.lfsr >> 22 & 1 else -1), 19) / 2 ** 18
        p, code, sign = logic.clock()
        errors.append(code_value(code, sign) - 32 * s)
        s += p - n_int - u
    assert max(abs(error) for error in errors) < 4
    assert abs(sum(errors) / len(errors)) < 0.5


def test_code_value_and_clip():
    assert code_value(0b0001111, 0) == 32
    assert code_value(0b1110001, 1) == -15
    assert ratio(19, 2) == 21 and ratio(6, -2) == 8 and ratio(31, 2) == 31


def test_reset_restarts_the_dither():
    first = FracModulator()
    second = FracModulator()
    second.lfsr = 0x12345
    for modulator in (first, second):
        modulator.clock(1000, reset=True)
    assert first.lfsr == second.lfsr


def test_fraction_must_be_an_integer():
    with pytest.raises(TypeError):
        CancelPath(16, 0.2).run(5)
