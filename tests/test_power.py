import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import power  # noqa: E402

CORE = """* two blocks on one supply
.subckt core in out vdd vss
* FIRST
xone in mid vdd vss buffer
xtwo mid out
+ vdd vss buffer
cload out vss 1f
.ends core
"""


# SPLIT SUPPLIES

def test_each_instance_gets_its_own_supply_in_port_order():
    text, instances = power.split_supplies(CORE, "core")
    assert instances == ["xone", "xtwo"]
    lines = text.splitlines()
    assert lines[0] == ".subckt core_split in out vdd_xone vdd_xtwo vss"
    assert "xone in mid vdd_xone vss buffer" in lines
    assert "xtwo mid out vdd_xtwo vss buffer" in lines
    assert "cload out vss 1f" in lines
    assert lines[-1] == ".ends core_split"


def test_the_core_of_the_project_splits_into_its_eight_supplies():
    text, instances = power.split_supplies((Path(__file__).resolve().parents[1] / "netlist/synth_core.spice").read_text())
    assert len(instances) == 8
    assert {"xvco", "xpump", "xrail"} <= set(instances)
    # the divider, the counter and the DAC drive draw through the rail switch
    assert not {"xdivider", "xcount", "xdacdrv"} & set(instances)
    assert " vdd " not in text
    assert "xrail en vsw vdd_xrail vss railswitch" in text.splitlines()


def test_an_instance_on_the_switched_rail_stays_on_it():
    switched = CORE.replace("+ vdd vss buffer", "+ vsw vss buffer").replace("cload out vss 1f", "xrail in vsw vdd vss railswitch")
    text, instances = power.split_supplies(switched, "core")
    assert instances == ["xone", "xrail"]
    assert "xtwo mid out vsw vss buffer" in text.splitlines()
    with pytest.raises(power.PowerError, match="xtwo"):
        power.split_supplies(switched, "core", switched=("other",))


def test_an_instance_off_the_supply_fails():
    with pytest.raises(power.PowerError, match="xtwo"):
        power.split_supplies(CORE.replace("+ vdd vss buffer", "+ vss vss buffer"), "core")


def test_a_missing_or_unfinished_subcircuit_fails():
    with pytest.raises(power.PowerError):
        power.split_supplies(CORE, "other")
    with pytest.raises(power.PowerError):
        power.split_supplies(CORE.replace(".ends core", ""), "core")


def test_a_capacitor_on_the_supply_fails():
    with pytest.raises(power.PowerError, match="cdec"):
        power.split_supplies(CORE.replace("cload out vss 1f", "cdec vdd vss 1p"), "core")


# BLOCK POWERS

def table():
    time = np.linspace(0, 40e-9, 401)
    # ngspice gives a supply's current into its + node, so a block that draws current reads negative
    return {"time": time, "xone": np.full_like(time, -1e-3), "xtwo": np.where(time < 20e-9, -0.2e-3, -0.6e-3)}


def test_block_powers_over_their_window():
    powers = power.block_powers(table(), ["xone", "xtwo"], 1.2, 20e-9, 40e-9)
    assert powers["xone"] == pytest.approx(1.2e-3, rel=1e-6)
    assert powers["xtwo"] == pytest.approx(0.72e-3, rel=1e-3)
    early = power.block_powers(table(), ["xtwo"], 1.2, 0, 19e-9)
    assert early["xtwo"] == pytest.approx(0.24e-3, rel=1e-3)


def test_a_block_without_its_current_fails():
    with pytest.raises(power.PowerError, match="xthree"):
        power.block_powers(table(), ["xone", "xthree"], 1.2, 0, 40e-9)


def test_a_window_outside_the_run_fails():
    with pytest.raises(power.measure.MeasureError):
        power.block_powers(table(), ["xone"], 1.2, 30e-9, 50e-9)
