import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"


def deck(name="crossing_deck.sp"):
    return (CASES / name).read_text()


# REWRITE OF THE CORNER LINES

def test_slow_devices_with_best_case_passives_when_hot():
    text = crossings.rewrite(deck(), crossings.CROSSINGS["ss_bcs_1v14_125"], {"ratio_delay": "0.3n"}, folder=CASES)
    lines = text.splitlines()
    assert f".lib {MODELS}/cornerMOSlv.lib mos_ss" in lines
    assert f".lib {MODELS}/cornerRES.lib res_bcs" in lines
    assert f".lib {MODELS}/cornerCAP.lib cap_bcs" in lines
    assert ".temp 125" in lines
    assert ".param supply=1.14" in lines
    assert "let vsup = 1.14" in lines
    assert ".param ratio_delay=0.3n" in lines
    assert f".include {(CASES / '../build/netlist/bias.spice').resolve()}" in lines
    assert "mos_tt" not in text and "_typ" not in text and ".temp 27" not in text


def test_fast_devices_with_worst_case_passives_when_cold():
    text = crossings.rewrite(deck(), crossings.CROSSINGS["ff_wcs_1v26_m40"])
    lines = text.splitlines()
    assert f".lib {MODELS}/cornerMOSlv.lib mos_ff" in lines
    assert f".lib {MODELS}/cornerRES.lib res_wcs" in lines
    assert f".lib {MODELS}/cornerCAP.lib cap_wcs" in lines
    assert ".temp -40" in lines
    assert ".param supply=1.26" in lines
    assert ".param ratio_delay=0" in lines


def test_typical_corner_leaves_the_deck_as_it_was():
    assert crossings.rewrite(deck(), crossings.CORNERS["tt"]) == deck()


def test_every_crossing_differs_from_the_signed_off_corners():
    assert len(crossings.CROSSINGS) == 6
    assert not set(crossings.CROSSINGS.values()) & set(crossings.CORNERS.values())


@pytest.mark.parametrize("case, message", [
    ("crossing_deck_no_corner.sp", "cornerMOSlv.lib"),
    ("crossing_deck_nokit_section.sp", "mos_nokit"),
    ("crossing_deck_nokit_path.sp", "not in the kit"),
    ("crossing_deck_no_temp.sp", ".temp"),
    ("crossing_deck_no_supply.sp", "supply"),
    ("crossing_deck_literal_supply.sp", "line 12"),
])
def test_a_deck_the_rewrite_cannot_serve_fails(case, message):
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.rewrite(deck(case), crossings.CROSSINGS["ss_1v14_m40"])


def test_an_unknown_corner_fails():
    with pytest.raises(crossings.CrossingError, match="mos_nokit"):
        crossings.rewrite(deck(), crossings.Corner("nokit", "typ", 27, 1.2))
    with pytest.raises(crossings.CrossingError, match="res_nokit"):
        crossings.rewrite(deck(), crossings.Corner("ss", "nokit", 27, 1.2))


def test_a_parameter_the_deck_lacks_fails():
    with pytest.raises(crossings.CrossingError, match="ratio_shift"):
        crossings.rewrite(deck(), crossings.CROSSINGS["ss_1v14_m40"], {"ratio_shift": "0.3n"})


def test_committed_decks_all_rewrite():
    for block, name in crossings.DECKS.items():
        text = (crossings.BENCHES / name).read_text()
        corner = crossings.CROSSINGS["ff_1v14_125"]
        rewritten = crossings.rewrite(text, corner, crossings.DECK_PARAMS.get(block))
        assert "mos_ff" in rewritten and ".temp 125" in rewritten


# PRINTED FIGURES

def test_figures_are_the_echoed_lines_with_repeats_numbered():
    figures = crossings.figures_from((CASES / "crossing_run.log").read_text())
    assert figures["offset_ps"] == -20 and figures["offset_ps#2"] == 20
    assert figures["net_error_ps"] == 1.5 and figures["net_error_ps#2"] == -2.5
    assert figures["power_mw"] == pytest.approx(0.0421)
    assert "tr" not in figures


def test_a_run_without_figures_or_with_an_error_exit_fails():
    assert crossings.verdict(0, {}) != ""
    assert crossings.verdict(1, {"power_mw": 1.0}) != ""
    assert crossings.verdict(0, {"power_mw": 1.0}) == ""


# LIMITS

def result(block, figures, name):
    return next((worst, met) for limit, worst, met in crossings.judge(block, figures) if limit.figure == name)


@pytest.mark.parametrize("errors", [(-3.0, 12.0, 1.0), (1.0, 12.0, -3.0), (12.0, -3.0, 1.0)])
def test_the_worst_of_a_repeated_figure_is_judged_in_any_order(errors):
    figures = {"net_error_ps": errors[0], "net_error_ps#2": errors[1], "net_error_ps#3": errors[2]}
    assert result("pfd", figures, "net_error_ps") == (12.0, False)


@pytest.mark.parametrize("errors", [(-11.0, 4.0), (4.0, -11.0)])
def test_the_worst_below_a_two_sided_limit_is_found(errors):
    figures = {"net_error_ps": errors[0], "net_error_ps#2": errors[1]}
    assert result("pfd", figures, "net_error_ps") == (-11.0, False)


def test_a_range_row_holds_both_ends():
    assert result("vco", {"fmin_mhz": 499.0}, "fmin_mhz") == (499.0, True)
    assert result("vco", {"fmin_mhz": 501.0}, "fmin_mhz") == (501.0, False)
    assert result("vco", {"fmax_mhz": 959.0}, "fmax_mhz") == (959.0, False)
    assert result("vco", {"fmax_mhz": 961.0}, "fmax_mhz") == (961.0, True)


def test_a_missing_or_unmeasured_figure_is_a_miss():
    assert result("divider", {}, "period_errors") == (None, False)
    worst, met = result("loopfilter", {"settle_ns_from_vdd_to_tap0": float("nan")}, "settle_ns_from_vdd_to_tap0")
    assert not met


def test_lead_must_follow_the_sign_of_the_offset():
    right = {"offset_ps": -100, "lead_bit": 0, "offset_ps#2": 5, "lead_bit#2": 0, "offset_ps#3": 100, "lead_bit#3": 1}
    assert result("pfd", right, "lead_bit_beyond_100ps") == (1.0, True)
    swapped = {**right, "lead_bit": 1, "lead_bit#3": 0}
    assert result("pfd", swapped, "lead_bit_beyond_100ps") == (0.0, False)
    assert result("pfd", {}, "lead_bit_beyond_100ps") == (0.0, False)


# SHORT FORMS

def test_short_forms_cut_the_committed_decks():
    hot, cold = crossings.CROSSINGS["ff_1v14_125"], crossings.CROSSINGS["ss_1v14_m40"]
    pfd = crossings.shorten((crossings.BENCHES / "pfd_tb.sp").read_text(), "pfd", cold)
    assert "foreach step -100 -5 0 5 100\n" in pfd
    sense = crossings.shorten((crossings.BENCHES / "chargesense_tb.sp").read_text(), "chargesense", cold)
    assert "let ncycle = 12" in sense and "[1,23]" not in sense
    filter_text = (crossings.BENCHES / "loopfilter_tb.sp").read_text()
    kept = crossings.shorten(filter_text, "loopfilter", hot)
    assert "TAP 0 TO 255 AND BACK" not in kept and "LADDER, ALL 256 CODES" in kept
    driver = crossings.shorten((crossings.BENCHES / "dacdrv_tb.sp").read_text(), "dacdrv", cold)
    assert "tran 4p 80n 0 4p" in driver
    cut = crossings.shorten(filter_text, "loopfilter", cold)
    assert "STANDBY AT 125 C" not in cut and "option temp=125" not in cut and cut.rstrip().endswith(".endc\n.end")


def test_a_short_form_that_no_longer_matches_fails():
    with pytest.raises(crossings.CrossingError, match="foreach step"):
        crossings.shorten(deck(), "pfd", crossings.CROSSINGS["ss_1v14_m40"])
    with pytest.raises(crossings.CrossingError, match="sections"):
        crossings.shorten(deck(), "loopfilter", crossings.CROSSINGS["ss_1v14_m40"])


def test_divider_short_forms_keep_the_ratio_sequence():
    cold = crossings.CROSSINGS["ss_1v14_m40"]
    divider = crossings.shorten((crossings.BENCHES / "divider_tb.sp").read_text(), "divider", cold)
    assert "tran 10p 172n" in divider and "16 9 10" not in divider
    assert "alter Vm4" not in divider and "sample_errors_m2" in divider and "sample_errors_m4" not in divider
    counter = crossings.shorten((crossings.BENCHES / "divider_count_tb.sp").read_text(), "divider_count", cold)
    assert "while run < 1" in counter and "values 2500 2000\n" in counter and "1100e-9" not in counter


def test_a_figure_cut_by_the_short_form_is_left_out_only_when_missing():
    printed = {"period_errors": 0, "sample_errors_m2": 0}
    names = [limit.figure for limit, _, _ in crossings.judge("divider", printed, short=True)]
    assert "sample_errors_m4" not in names and "period_errors" in names
    assert result("divider", printed, "sample_errors_m4") == (None, False)
    full = {**printed, "sample_errors_m4": 3}
    worst, met = next((worst, met) for limit, worst, met in crossings.judge("divider", full, short=True)
                      if limit.figure == "sample_errors_m4")
    assert (worst, met) == (3, False)
