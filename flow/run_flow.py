#!/usr/bin/env python3
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "synth_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# REPORT PARSING

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def last_count(text, pattern, what):
    matches = re.findall(pattern, text)
    if not matches:
        raise FlowError(f"no {what} in the log")
    return int(matches[-1])


def route_violations(report, log):
    """Violations in the detailed router's DRC report, which must match its last count in the log."""
    count = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.lstrip().startswith("violation type:"):
            count += 1
        elif not line.startswith(("\t", " ")):
            raise FlowError(f"unexpected line in the router's DRC report: {line!r}")
    logged = last_count(log, r"Number of violations = (\d+)", "router violation count")
    if logged != count:
        raise FlowError(f"the router's DRC report lists {count} violations and its log {logged}")
    return count


def antenna_violations(log):
    """Net and pin violations of the last antenna check in the log."""
    nets = last_count(log, r"Found (\d+) net violations", "antenna net count")
    pins = last_count(log, r"Found (\d+) pin violations", "antenna pin count")
    return nets + pins


def worst_slacks(text):
    """Setup and hold slack (ns) from report_worst_slack -max and -min."""
    found = {}
    for side in ("max", "min"):
        matches = re.findall(rf"^worst slack {side} ({NUMBER})\s*$", text, re.MULTILINE)
        if len(matches) != 1:
            raise FlowError(f"timing report has {len(matches)} 'worst slack {side}' lines")
        found[side] = float(matches[0])
    return found["max"], found["min"]


def worse_corner(slacks):
    """The corner with the smaller slack, and that slack."""
    if not slacks:
        raise FlowError("no corner to compare")
    corner = min(slacks, key=lambda name: slacks[name])
    return corner, slacks[corner]


def total_power_mw(text):
    """Total power of report_power, in mW."""
    matches = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s", text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"power report has {len(matches)} 'Total' rows")
    internal, switching, leakage, total = (float(value) for value in matches[0])
    if abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-12:
        raise FlowError("power report's total is not the sum of its parts")
    return total * 1e3


def design_area(text):
    """Cell count, cell area and core area (um^2) that the measure session writes."""
    matches = re.findall(rf"^Cells (\d+) area ({NUMBER}) um\^2 core ({NUMBER}) um\^2$", text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"power report has {len(matches)} 'Cells' lines")
    cells, cell_area, core_area = matches[0]
    if float(core_area) <= 0 or float(cell_area) > float(core_area):
        raise FlowError("cell area does not fit the core")
    return int(cells), float(cell_area), float(core_area)


# RUNS

def run(command, log, env, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def flow(work, env):
    command = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"{work}/logs/{PLATFORM}/{DESIGN}/base/6_report.log"]
    run(command, work / "flow.log", env, work)


def measure(work, env, what, corner):
    results = work / "results" / PLATFORM / DESIGN / "base"
    report = work / f"{what}_{corner}.rpt"
    platform = Path(env["FLOW_HOME"]) / "platforms" / PLATFORM
    env = dict(env, MEASURE_WHAT=what, MEASURE_REPORT=str(report),
               MEASURE_ODB=str(results / "6_final.odb"), MEASURE_SPEF=str(results / "6_final.spef"),
               MEASURE_LIBERTY=str(platform / "lib" / LIBERTY[corner]),
               LOGIC_SDC=str(FLOW / f"{DESIGN}.sdc"))
    for needed in ("MEASURE_ODB", "MEASURE_SPEF"):
        if not Path(env[needed]).is_file():
            raise FlowError(f"the flow left no {env[needed]}")
    report.unlink(missing_ok=True)
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "measure.tcl")],
        work / f"{what}_{corner}.log", env, work)
    return read_report(report)


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    found = {}
    log = read_report(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log")
    found["route_violations"] = route_violations(read_report(reports / "5_route_drc.rpt"), log)
    found["antenna_violations"] = antenna_violations(log)
    found["violations"] = found["route_violations"] + found["antenna_violations"]
    return found


def main():
    parser = argparse.ArgumentParser(description="The logic through the kit's OpenROAD flow, and its figures.")
    parser.add_argument("--dir", help="work folder, emptied first (default $SIGNOFF_DIR or build/flow/run)")
    arguments = parser.parse_args()

    work = Path(arguments.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "run").resolve()
    if work == ROOT:
        raise FlowError("the flow needs a work folder of its own")
    for entry in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / entry, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    env = dict(os.environ, TMPDIR="/tmp")
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    started = time.monotonic()

    flow(work, env)
    found = figures(work)

    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner] = worst_slacks(measure(work, env, "timing", corner))
    power_text = measure(work, env, "power", "typ")
    cells, cell_area, core_area = design_area(power_text)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"route_violations = {found['route_violations']}")
    print(f"antenna_violations = {found['antenna_violations']}")
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {worse_corner(setup)[1]:.4f}")
    print(f"hold_slack_ns = {worse_corner(hold)[1]:.4f}")
    print(f"power_mw = {total_power_mw(power_text):.4f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"core_area_um2 = {core_area:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
