import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_units  # noqa: E402

CASES = ROOT / "tests" / "cases"


@pytest.fixture
def merged():
    return merge_units.merge(merge_units.parse(CASES / "cpdac_flat.spice"))


def by_name(netlist, name):
    return next(t for t in netlist["transistors"] + netlist["devices"] if t["name"] == name)


# TRANSISTORS

def test_parallel_units_become_one_instance(merged):
    unit = by_name(merged, "X0")
    assert unit["nodes"] == ["a", "g", "b", "vss"]
    assert unit["params"]["m"] == "3"
    assert len(merged["transistors"]) == 4


def test_junctions_are_averaged_with_drain_and_source_swapped(merged):
    params = by_name(merged, "X0")["params"]
    assert float(params["ad"]) == pytest.approx(0.36e-12)
    assert float(params["as"]) == pytest.approx(0.22e-12)
    assert float(params["pd"]) == pytest.approx(2.78667e-6, rel=1e-5)
    assert float(params["ps"]) == pytest.approx(1.66667e-6, rel=1e-5)


def test_another_length_stays_apart(merged):
    assert by_name(merged, "X3")["params"]["l"] == "2u"
    assert by_name(merged, "X3")["params"]["m"] == "1"


def test_dummies_are_kept_merged(merged):
    dummy = by_name(merged, "X5")
    assert dummy["nodes"] == ["vss"] * 4
    assert dummy["params"]["m"] == "2"


def test_extracted_transistors_are_marked_as_layout(merged):
    assert all(t["params"]["pre_layout"] == "0" for t in merged["transistors"])


def test_capacitor_array_keeps_its_plate_order(merged):
    capacitor = by_name(merged, "X7")
    assert capacitor["nodes"] == ["a", "vss"]
    assert capacitor["params"]["m"] == "2"


# CAPACITORS

def test_parallel_capacitors_are_summed(merged):
    values = {frozenset(c["nodes"]): c["value"] for c in merged["capacitors"]}
    assert values == pytest.approx({frozenset(("a", "b")): 3e-15, frozenset(("a", "vss")): 0.5e-15})


def test_capacitors_are_written_alike_whatever_order_magic_gives():
    flat = merge_units.parse(CASES / "cpdac_flat.spice")
    reordered = dict(flat, capacitors=[dict(c, nodes=c["nodes"][::-1]) for c in reversed(flat["capacitors"])])
    assert merge_units.render(merge_units.merge(reordered)) == merge_units.render(merge_units.merge(flat))


def test_a_lost_capacitance_is_caught():
    with pytest.raises(merge_units.NetlistError):
        merge_units.check_capacitance({"a": 3.5e-15}, {"a": 3.4e-15})


# FILES

def test_written_netlist_reads_back(tmp_path):
    out = tmp_path / "merged.spice"
    assert merge_units.main([str(CASES / "cpdac_flat.spice"), str(out)]) == 0
    netlist = merge_units.parse(out)
    assert netlist["name"] == "cpdac"
    assert netlist["ports"] == ["a", "b", "g", "vdd", "vss"]
    assert len(netlist["transistors"]) == 4


def test_garbled_line_fails(tmp_path):
    with pytest.raises(merge_units.NetlistError):
        merge_units.parse(CASES / "cpdac_flat_garbled.spice")
    assert merge_units.main([str(CASES / "cpdac_flat_garbled.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_file_fails(tmp_path):
    assert merge_units.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_transistor_without_bulk_fails():
    with pytest.raises(merge_units.NetlistError):
        merge_units.parse_text(".subckt cpdac a g\nX0 a g a sg13_lv_nmos w=1u l=1u\n.ends\n")
