#!/usr/bin/env python3
import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
sys.path.insert(0, str(BENCHES))
import filter as filter_bench  # noqa: E402


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    process: str
    passives: str
    temp: float
    vdd: float


# CROSSINGS OF THE SPECIFICATION'S RANGES
# ff against wcs passives runs at its own supply; fast and hot at low supply is ff_1v14_125.
CROSSINGS = {
    "ss_1v14_m40": Corner("ss", "typ", -40, 1.14),
    "ff_1v14_125": Corner("ff", "typ", 125, 1.14),
    "ss_bcs_1v14_m40": Corner("ss", "bcs", -40, 1.14),
    "ss_bcs_1v14_125": Corner("ss", "bcs", 125, 1.14),
    "ff_wcs_1v26_m40": Corner("ff", "wcs", -40, 1.26),
    "ff_wcs_1v26_125": Corner("ff", "wcs", 125, 1.26),
}

# SIGNED-OFF CORNERS, FOR RERUNS AFTER A MEND
CORNERS = {
    "tt": Corner("tt", "typ", 27, 1.2),
    "ss_hot": Corner("ss", "wcs", 125, 1.14),
    "ff_cold": Corner("ff", "bcs", -40, 1.26),
}

DECKS = {
    "bias": "bias_tb.sp",
    "pfd": "pfd_tb.sp",
    "cpdac": "cpdac_tb.sp",
    "dacdrv": "dacdrv_tb.sp",
    "loopfilter": "loopfilter_tb.sp",
    "chargesense": "chargesense_tb.sp",
    "outbuf": "outbuf_tb.sp",
    "divider": "divider_tb.sp",
    "divider_count": "divider_count_tb.sp",
}

# The divider deck's ratio edges come 240 ps after the launching ring edge, which is too close to div at slow
# corners, so every run away from tt moves them by 0.3 ns.
DECK_PARAMS = {"divider": {"ratio_delay": "0.3n"}}

# SHORT FORMS
# The crossings' copies of these decks are cut as follows (the signed-off corners run them whole), to keep the
# whole set within about two hours on two cores. pfd keeps the offsets of -100, -5, 0, 5 and 100 ps and chargesense
# its first 12 cycles (signals down to 0.02 mV). divider keeps the first 12 ratios of its sequence (both marked
# periods, and 16 after one and after two bypassed periods) and its M_DAC = 2 run, at a 10 ps step in place of 5 ps.
# dacdrv runs at a 4 ps step in place of 2 ps. divider_count keeps one 150 ns window at 2.5 GHz, above 1.12 times
# every crossing's top band. loopfilter drops its tap step run and its standby section at 125 C.
SHORTEN = {
    "pfd": [("foreach step -2000 -1000 -500 -100 -20 -5 0 5 20 100 500 1000 2000", "foreach step -100 -5 0 5 100")],
    "chargesense": [("let ncycle = 24", "let ncycle = 12"), ("kick_az[1,23]", "kick_az[1,11]"),
                    ("kick_stb[1,23]", "kick_stb[1,11]")],
    "divider": [("tran 5p 386.571n", "tran 10p 172n"),
                ("values 8 15 16 17 21 22 31 15 16 15 15 16 9 10 11 16 12 13 12 13 16 31 8 31 14 16 20 15 15 15 16 8",
                 "values 8 15 16 17 21 22 31 15 16 15 15 16")],
    "dacdrv": [("tran 2p 80n 0 2p", "tran 4p 80n 0 4p")],
    # a second value keeps each list a vector, which the deck indexes
    "divider_count": [("values 2000 2500 3000 3500 2000", "values 2500 2000"),
                      ("values 150e-9 150e-9 150e-9 150e-9 1100e-9", "values 150e-9 150e-9"),
                      ("while run < 5", "while run < 1")],
}
CUT_SECTIONS = {
    "divider": re.compile(r"^alter Vm4 .*?(?=^\.endc)", re.MULTILINE | re.DOTALL),
    "loopfilter": re.compile(r"^\* STANDBY AT 125 C\n.*?(?=^\.endc)", re.MULTILINE | re.DOTALL),
}
STEP_SECTION = re.compile(r"^\* TAP 0 TO 255 AND BACK WHILE PRECHARGED\n.*?(?=^\* STANDBY AT 125 C)", re.MULTILINE | re.DOTALL)
# figures that a short form no longer prints
CUT_FIGURES = {
    "divider": ["sample_errors_m4", "pulse_width_m4_min_periods", "pulse_width_m4_max_periods"],
    "divider_count": [f"{name}_{run}" for name in ("count_error", "count_change_after_30ns") for run in range(1, 5)],
    "loopfilter": ["settle_ns_tap0_to_tap255", "standby_1ms_vctrl_change_mv_pre_high"],
}


def cut_section(block, corner):
    return block in CUT_SECTIONS


def shorten(text, block, corner):
    """The short form of a deck: each cut must match exactly once."""
    for old, new in SHORTEN.get(block, []):
        if text.count(old) != 1:
            raise CrossingError(f"the {block} deck holds {text.count(old)} copies of '{old}', one is needed")
        text = text.replace(old, new)
    if block == "loopfilter":
        text, count = STEP_SECTION.subn("", text)
        if count != 1:
            raise CrossingError(f"the loopfilter deck has {count} tap step sections, one is needed")
    if cut_section(block, corner):
        text, count = CUT_SECTIONS[block].subn("", text)
        if count != 1:
            raise CrossingError(f"the {block} deck has {count} sections to cut, one is needed")
    return text


# Three control voltages over the window and every band of the vco bench's default set, so range, overlap at the
# carries and the fast end, and the divider speed check all stay as in sign-off.
VCO_ARGS = ["--points", "3"]

# WHAT EACH BENCH MUST SHOW
# kind "row" is a row of the specification, "works" the block doing its job in its bench, "plan" a figure of the
# architecture's block table or budgets. Every printing of a repeated figure is held to the limit. The power
# budgets hold at the typical corner only, so the crossings show power and supply current without a limit.
Limit = namedtuple("Limit", "block figure low high kind")


def precharge_within_ns():
    """The sequencer's precharge hold less the margin that the filter's row asks of it."""
    config = tomllib.loads((ROOT / "signoff/runtilesynth.toml").read_text())
    margin = next(spec["min"] for spec in config["spec"] if spec["name"] == "precharge_margin")
    hold = filter_bench.hold_seconds(filter_bench.precharge_cycles(filter_bench.SEQUENCER.read_text()))
    return round(hold / (1 + margin / 100) * 1e9, 1)


SETTLE_WITHIN_NS = precharge_within_ns()
LIMITS = [
    Limit("bias", "startup_to_90pct_us", None, 15, "works"),
    Limit("bias", "restart_to_90pct_us", None, 0.38, "works"),
    Limit("pfd", "net_error_ps", -10, 10, "works"),
    Limit("pfd", "disabled_up_max_v", None, 0.1, "works"),
    Limit("pfd", "disabled_dn_max_v", None, 0.1, "works"),
    Limit("pfd", "reset_pulse_ps", 150, 300, "plan"),
    Limit("cpdac", "gain_error_sink_8lsb_pct", -25, 25, "works"),
    Limit("cpdac", "gain_error_source_8lsb_pct", -25, 25, "works"),
    Limit("cpdac", "gain_error_sink_39lsb_pct", -25, 25, "works"),
    Limit("cpdac", "gain_error_source_39lsb_pct", -25, 25, "works"),
    Limit("dacdrv", "skew_rise_sink_ps", None, 20, "plan"),
    Limit("dacdrv", "skew_fall_sink_ps", None, 20, "plan"),
    Limit("dacdrv", "skew_rise_source_ps", None, 20, "plan"),
    Limit("dacdrv", "skew_fall_source_ps", None, 20, "plan"),
    Limit("dacdrv", "held_src1_min_v", 0.5, None, "works"),
    Limit("dacdrv", "selected_snk0_min_v", 0.5, None, "works"),
    Limit("dacdrv", "gated_snk1_max_v", None, 0.1, "works"),
    Limit("dacdrv", "gated_src0_max_v", None, 0.1, "works"),
    Limit("dacdrv", "zero_code_snk0_max_v", None, 0.1, "works"),
    Limit("dacdrv", "zero_code_snk6_max_v", None, 0.1, "works"),
    Limit("dacdrv", "unselected_src6_max_v", None, 0.1, "works"),
    Limit("dacdrv", "unselected_snk6_max_v", None, 0.1, "works"),
    Limit("loopfilter", "tap_nonmonotonic_steps", None, 0, "works"),
    # the sequencer's precharge hold with the margin that bench filter asks of it
    Limit("loopfilter", "settle_ns_from_0v_to_tap255", None, SETTLE_WITHIN_NS, "works"),
    Limit("loopfilter", "settle_ns_from_vdd_to_tap0", None, SETTLE_WITHIN_NS, "works"),
    Limit("loopfilter", "settle_ns_from_0v_to_tap255", None, 300, "plan"),
    Limit("loopfilter", "settle_ns_from_vdd_to_tap0", None, 300, "plan"),
    Limit("chargesense", "decision_delay_ns", None, 8, "works"),
    # a band of mixed decisions wider than 1 mV means the decision no longer follows the signal
    Limit("chargesense", "threshold_gap_mv", -1, None, "works"),
    Limit("chargesense", "offset_mv", -0.1, 0.1, "plan"),
    Limit("outbuf", "held_out_max_v", None, 0.1, "works"),
    Limit("divider", "period_errors", None, 0, "works"),
    Limit("divider", "sample_errors_m2", None, 0, "works"),
    Limit("divider", "sample_errors_m4", None, 0, "works"),
    Limit("divider", "pulse_width_m2_min_periods", 1.5, 2.5, "works"),
    Limit("divider", "pulse_width_m2_max_periods", 1.5, 2.5, "works"),
    Limit("divider", "pulse_width_m4_min_periods", 3.5, 4.5, "works"),
    Limit("divider", "pulse_width_m4_max_periods", 3.5, 4.5, "works"),
    *(Limit("divider_count", f"count_error_{run}", 0, 0, "works") for run in range(5)),
    *(Limit("divider_count", f"count_change_after_30ns_{run}", 0, 0, "works") for run in range(5)),
    Limit("vco", "fmin_mhz", None, 500, "row"),
    Limit("vco", "fmax_mhz", 960, None, "row"),
    Limit("vco", "overlap_pct", 5, None, "row"),
    Limit("vco", "divider_errors", None, 0, "works"),
    Limit("vco", "counter_error", None, 0, "works"),
    Limit("vco", "outbuf_missed", None, 0, "works"),
    Limit("vco", "step_max_pct", None, 3.5, "plan"),
    Limit("vco", "tuning_min_pct", 13, None, "plan"),
    Limit("vco", "kvco_spread_pct", None, 10, "plan"),
]

# figures printed beside the limits, with no limit of their own
SHOWN = {
    "bias": ["iref_cp_ua", "ib_amp_ua", "ib_vco_ua", "ib_cmp_ua", "supply_with_loads_ua", "disabled_supply_ua"],
    "pfd": ["up_skew_ps", "dn_skew_ps", "power_mw"],
    "cpdac": ["iup_ua_icp32", "idn_ua_icp32", "updn_mismatch_window_max_pct_icp32",
              "updn_mismatch_window_min_pct_icp32", "iup_change_at_vdd_minus_0v3_pct_icp63",
              "idn_change_at_0v3_pct_icp63", "vrep_follow_error_low_mv", "vrep_follow_error_high_mv"],
    "dacdrv": ["skew_rise_all_ps", "delay_pulse_to_output_ps", "pulse_width_out_ps"],
    "loopfilter": ["r1_kohm", "r3_kohm", "tap_step_max_mv", "tap_error_max_mv", "settle_ns_tap0_to_tap255",
                   "standby_1ms_vctrl_change_mv_pre_high"],
    "chargesense": ["largest_signal_read_wrong_mv", "kickback_az_rise_mv", "power_uw_one_sample_in_32", "ib_cmp_ua"],
    "outbuf": ["rise_ps", "fall_ps", "delay_ps", "power_outbuf_960_mw"],
    "divider": ["clock_ghz", "first_edge_vco_periods", "sample_output_delay_m2_max_ps", "power_mw"],
    "divider_count": [],
    "vco": ["band0_low_mhz", "band63_high_mhz", "kvco_960_mhz_per_v", "check_mhz", "divider_periods"],
}
LIMITS += [Limit(block, figure, None, None, "figure") for block, figures in SHOWN.items() for figure in figures]

# With ref ahead of div by this much or more, lead must be high, and with div ahead, low.
LEAD_OFFSET_PS = 100


LIBRARIES = {
    "cornerMOSlv.lib": ("mos", {"tt", "ss", "ff", "sf", "fs"}),
    "cornerMOShv.lib": ("mos", {"tt", "ss", "ff", "sf", "fs"}),
    "cornerRES.lib": ("res", {"typ", "bcs", "wcs"}),
    "cornerCAP.lib": ("cap", {"typ", "bcs", "wcs"}),
    "cornerHBT.lib": ("hbt", {"typ", "bcs", "wcs"}),
    "cornerDIO.lib": ("dio", {"tt", "ss", "ff"}),
}
REQUIRED = ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib")

LIB_LINE = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE)
SUPPLY_PARAM = re.compile(r"^\.param\s+(supply|vsup)\s*=\s*[0-9.eE+-]+\s*$", re.IGNORECASE)
SUPPLY_LET = re.compile(r"^(\s*)let\s+vsup\s*=\s*[0-9.eE+-]+\s*$")
INCLUDE = re.compile(r"^(\.(?:include|inc|lib))(\s+)(\.\.?/\S+)(.*)$", re.IGNORECASE)
# a bare 1.2 or 0.6 left in a deck is a supply or a threshold that the rewrite cannot reach
LITERAL_LEVEL = re.compile(r"(?<![\w.])(?:1\.20*|0\.60*)(?![\w.])")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


# DECK REWRITE

def section_for(kind, corner):
    if kind == "mos":
        return f"mos_{corner.process}"
    if kind == "dio":
        return f"dio_{corner.process}"
    return f"{kind}_{corner.passives}"


def rewrite(text, corner, params=None, folder=None):
    """A copy of a deck at corner: kit corner libraries, temperature, supply and any named .param replaced."""
    params = dict(params or {})
    lines = text.split("\n")
    seen = {name: 0 for name in LIBRARIES}
    temps = supplies = 0
    out = []
    for number, line in enumerate(lines, 1):
        match = LIB_LINE.match(line)
        if match and Path(match.group(1)).name in LIBRARIES:
            path, section = match.groups()
            name = Path(path).name
            kind, known = LIBRARIES[name]
            if not str(Path(path).parent).endswith(MODELS):
                raise CrossingError(f"line {number}: {path} is not in the kit's ngspice models")
            if not section.startswith(kind + "_") or section[len(kind) + 1:] not in known:
                raise CrossingError(f"line {number}: {section} is not a corner of {name}")
            wanted = section_for(kind, corner)
            if wanted[len(kind) + 1:] not in known:
                raise CrossingError(f"{wanted} is not a corner of {name}")
            seen[name] += 1
            out.append(f".lib {path} {wanted}")
            continue
        if TEMP_LINE.match(line):
            temps += 1
            out.append(f".temp {corner.temp:g}")
            continue
        match = SUPPLY_PARAM.match(line)
        if match:
            supplies += 1
            out.append(f".param {match.group(1)}={corner.vdd:g}")
            continue
        match = SUPPLY_LET.match(line)
        if match:
            out.append(f"{match.group(1)}let vsup = {corner.vdd:g}")
            continue
        match = re.match(r"^\.param\s+(\w+)\s*=\s*\S+\s*$", line, re.IGNORECASE)
        if match and match.group(1) in params:
            out.append(f".param {match.group(1)}={params.pop(match.group(1))}")
            continue
        match = INCLUDE.match(line)
        if match and folder is not None:
            line = f"{match.group(1)}{match.group(2)}{(Path(folder) / match.group(3)).resolve()}{match.group(4)}"
        if not line.lstrip().startswith("*") and LITERAL_LEVEL.search(line.split(";")[0]):
            raise CrossingError(f"line {number} holds a supply level or threshold of its own: {line.strip()}")
        out.append(line)
    for name in REQUIRED:
        if seen[name] != 1:
            raise CrossingError(f"the deck has {seen[name]} .lib lines of {name}, one is needed")
    if temps != 1:
        raise CrossingError(f"the deck has {temps} .temp lines, one is needed")
    if supplies != 1:
        raise CrossingError(f"the deck has {supplies} supply parameters (.param supply or vsup), one is needed")
    if params:
        raise CrossingError(f"the deck has no .param {', '.join(sorted(params))}")
    return "\n".join(out)


def figures_from(log):
    """Echoed `name = value` lines in order; a repeated name gets its occurrence count as a suffix."""
    figures, counts = {}, {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        counts[name] = counts.get(name, 0) + 1
        figures[name if counts[name] == 1 else f"{name}#{counts[name]}"] = number
    return figures


# JUDGEMENT

def occurrences(figures, name):
    return [value for key, value in figures.items() if key == name or key.startswith(name + "#")]


def margin(value, low, high):
    """Distance inside the limits, negative outside; NaN counts as outside."""
    if value != value:
        return float("-inf")
    return min(value - low if low is not None else float("inf"), high - value if high is not None else float("inf"))


def judge(block, figures, short=False):
    """Each limit of the block with the worst of its printed values: (limit, worst value or None, met).

    With short, the figures that the block's short form no longer prints are left out where they are missing."""
    results = []
    cut = [name for name in CUT_FIGURES.get(block, []) if short and not occurrences(figures, name)]
    for limit in (limit for limit in LIMITS if limit.block == block and limit.figure not in cut):
        values = occurrences(figures, limit.figure)
        if not values:
            results.append((limit, None, False))
            continue
        worst = min(values, key=lambda value: margin(value, limit.low, limit.high))
        results.append((limit, worst, margin(worst, limit.low, limit.high) >= 0))
    if block == "pfd":
        offsets, leads = occurrences(figures, "offset_ps"), occurrences(figures, "lead_bit")
        wrong = len(offsets) != len(leads) or not offsets
        wrong = wrong or any((offset > 0) != (lead > 0.5) for offset, lead in zip(offsets, leads)
                             if abs(offset) >= LEAD_OFFSET_PS)
        results.append((Limit("pfd", f"lead_bit_beyond_{LEAD_OFFSET_PS}ps", 1, 1, "works"), float(not wrong), not wrong))
    return results


# RUNS

def run_counted(command, cwd, env, stdout, stderr):
    """Run a command to its end and return its exit status and the CPU seconds of it and its children."""
    with open(stdout, "w") as out, open(stderr, "w") as err:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def spiceinit(folder):
    osdi = sorted((PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise CrossingError(f"no OSDI models under {PDK_ROOT}")
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *(f"osdi {path}" for path in osdi)]) + "\n")


def run_deck(block, name, corner, top, short):
    folder = top / name / block
    folder.mkdir(parents=True, exist_ok=True)
    deck = BENCHES / DECKS[block]
    params = DECK_PARAMS.get(block, {}) if corner != CORNERS["tt"] else {}
    text = shorten(deck.read_text(), block, corner) if short else deck.read_text()
    (folder / deck.name).write_text(rewrite(text, corner, params, folder=BENCHES))
    spiceinit(folder)
    env = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    status, cpu = run_counted(["ngspice", "-b", deck.name], folder, env, folder / "run.log", folder / "run.err")
    figures = figures_from((folder / "run.log").read_text())
    return status, cpu, figures


def run_vco(name, corner, top):
    folder = top / name / "vco"
    folder.mkdir(parents=True, exist_ok=True)
    base = "ss_hot" if corner.process == "ss" else "ff_cold" if corner.process == "ff" else "tt"
    command = [sys.executable, str(BENCHES / "vco.py"), "--corner", base, "--temp", f"{corner.temp:g}",
               "--vdd", f"{corner.vdd:g}", "--passives", corner.passives, "--dir", str(folder), *VCO_ARGS]
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    status, cpu = run_counted(command, ROOT, env, folder / "run.log", folder / "run.err")
    return status, cpu, figures_from((folder / "run.log").read_text())


def verdict(status, figures):
    """Why a run failed, or an empty string: an error exit or no printed figure fails it."""
    if status != 0:
        return f"ngspice or the bench exited with {status}"
    if not figures:
        return "no figure printed"
    return ""


def one(task):
    block, name, corner, top = task
    try:
        if block == "vco":
            status, cpu, figures = run_vco(name, corner, top)
        else:
            status, cpu, figures = run_deck(block, name, corner, top, short=name in CROSSINGS)
        why = verdict(status, figures)
    except CrossingError as error:
        cpu, figures, why = 0.0, {}, str(error)
    record(top / name / block, figures, cpu, why)
    return block, name, cpu, why, figures


def record(folder, figures, cpu, why):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "figures.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["figure", "value"])
        writer.writerows((figure, f"{value:.6g}") for figure, value in figures.items())
        writer.writerow(["cpu_s", f"{cpu:.0f}"])
        writer.writerow(["failed", why])


def gather(folder, cpu):
    """Record a deck run that finished outside this script, from its log; an empty log fails as any run does."""
    text = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
    figures = figures_from(text)
    finished = "Simulation executed from .control section" in text or "ngspice-45 done" in text
    why = verdict(0, figures) if finished else "run not finished"
    record(folder, figures, cpu, why)
    return why


def collect(top):
    """Every run's figures under top, as rows of crossing, block, figure and value."""
    rows = []
    for path in sorted(top.glob("*/*/figures.csv")):
        with open(path, newline="") as file:
            rows.extend((path.parent.parent.name, path.parent.name, *row) for row in list(csv.reader(file))[1:])
    return rows


def report(rows):
    """Markdown tables of the limits, one per block, with the worst value at each crossing; misses marked."""
    runs = {}
    for crossing, block, figure, value in rows:
        runs.setdefault((crossing, block), {})[figure] = value
    names = [name for name in [*CORNERS, *CROSSINGS] if any(key[0] == name for key in runs)]
    lines = []
    for block in [*DECKS, "vco"]:
        columns = [name for name in names if (name, block) in runs]
        if not columns:
            continue
        lines += [f"### {block}", "", "| Figure | Limit | Kind | " + " | ".join(columns) + " |",
                  "|---|---|---|" + "---|" * len(columns)]
        judged = {}
        for name in columns:
            figures = {key: float(value) for key, value in runs[(name, block)].items() if key not in ("failed",)}
            judged[name] = {limit: (worst, met) for limit, worst, met in judge(block, figures, short=name in CROSSINGS)}
        order = [limit for limit in LIMITS if limit.block == block]
        order += [limit for limit in judged[columns[0]] if limit not in order]
        for limit in order:
            if not any(limit in judged[name] for name in columns):
                continue
            bounds = (f"{limit.low:g} to {limit.high:g}" if limit.low is not None and limit.high is not None
                      else f"max {limit.high:g}" if limit.high is not None
                      else f"min {limit.low:g}" if limit.low is not None else "")
            cells = []
            for name in columns:
                worst, met = judged[name].get(limit, (None, True))
                cells.append("cut" if limit not in judged[name] else "not printed" if worst is None
                             else f"{worst:.4g}" + ("" if met else " miss"))
            lines.append(f"| {limit.figure} | {bounds} | {limit.kind} | " + " | ".join(cells) + " |")
        failed = [runs[(name, block)].get("failed", "") for name in columns]
        lines.append("| run | | | " + " | ".join("failed: " + why if why else "ran" for why in failed) + " |")
        lines.append("| CPU s | | | " + " | ".join(runs[(name, block)].get("cpu_s", "") for name in columns) + " |")
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Each block's shortest bench at the crossings of the corners.")
    parser.add_argument("--crossings", default=",".join(CROSSINGS), help="comma-separated, from "
                        + ", ".join([*CROSSINGS, *CORNERS]))
    parser.add_argument("--blocks", default=",".join([*DECKS, "vco"]))
    parser.add_argument("--dir", default=str(ROOT / "build/crossings"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, at most 2")
    args = parser.parse_args()
    table = {**CROSSINGS, **CORNERS}
    names = args.crossings.split(",")
    blocks = args.blocks.split(",")
    unknown = [name for name in names if name not in table] + [block for block in blocks if block not in [*DECKS, "vco"]]
    if unknown:
        parser.error(f"unknown crossing or block: {', '.join(unknown)}")
    top = Path(args.dir)
    # the range row and the divider's speed first, the long analog decks last
    order = ["vco", "divider", "divider_count", "bias", "pfd", "outbuf", "cpdac", "dacdrv", "chargesense", "loopfilter"]
    tasks = [(block, name, table[name], top) for block in order if block in blocks for name in names]

    failures = 0
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 2))) as pool:
        for block, name, cpu, why, figures in pool.map(one, tasks):
            failures += bool(why)
            print(f"{name} {block}: {'failed, ' + why if why else 'ran'} in {cpu:.0f} CPU s", flush=True)
            for limit, worst, met in judge(block, figures, short=name in CROSSINGS):
                if not met:
                    print(f"  {limit.kind} missed: {limit.figure} = {worst} against {limit.low} to {limit.high}")

    rows = collect(top)
    with open(top / "figures.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["crossing", "block", "figure", "value"])
        writer.writerows(rows)
    (top / "limits.md").write_text(report(rows) + "\n")
    print(f"figures of every run so far in {top / 'figures.csv'} and {top / 'limits.md'}; "
          f"{failures} of {len(tasks)} runs here failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
