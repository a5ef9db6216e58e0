#!/usr/bin/env python3
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop  # noqa: E402
import measure  # noqa: E402
import vco  # noqa: E402
from model.params import CornerParams  # noqa: E402

DESCRIPTION = ("The loop filter at one corner: precharge from either rail against the sequencer's hold, and the "
               "weak holder's tap after a long standby against the strong ladder's tap of the same code.")

SEQUENCER = ROOT / "rtl/sequencer.sv"
REFERENCE_HZ = CornerParams.__dataclass_fields__["f_ref"].default

# PRECHARGE
# pre rises at PRE_RISE; the settled value is read just before the run ends
PRE_RISE = 20e-9
PRECHARGE_STOP = 1.5e-6
SETTLE_BAND = 2.5e-3

# STANDBY
# The error in frequency is the voltage error times the ring's gain at the fastest corner, 0.63 of f_out per volt.
# Codes on both sides of every carry of the upper five bits and the window's ends.
KVCO_PER_VOLT = 0.63
CODES = [0, 1, 15, 16, 31, 32, 63, 64, 95, 96, 127, 128, 129, 191, 192, 223, 224, 254, 255]
THEVENIN_CODE = 128
THEVENIN_CURRENT = 100e-9
STANDBY_START = 3e-6
STANDBY_LENGTH = 2e-3


# SEQUENCER HOLD

def precharge_cycles(text):
    """PRECHARGE_CYCLES of the sequencer's source."""
    found = re.findall(r"localparam\s+logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*PRECHARGE_CYCLES\s*=\s*(\d+)'d(\d+)\s*;", text)
    if len(found) != 1:
        raise measure.MeasureError(f"the sequencer gives PRECHARGE_CYCLES {len(found)} times in a form read here")
    high, width, value = (int(word) for word in found[0])
    if width != high + 1 or value >= 1 << width:
        raise measure.MeasureError(f"PRECHARGE_CYCLES does not fit its {high + 1} bits")
    return value


def hold_seconds(cycles, reference_hz=REFERENCE_HZ):
    """The PRECHARGE state counts its timer down from cycles to zero, so pre leads the search by cycles + 1."""
    return (cycles + 1) / reference_hz


# PRECHARGE SETTLING

def settle_time(time, wave, start, band=SETTLE_BAND):
    """Time from start until wave last enters band about its final sample, and stays."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if len(time) < 2 or len(time) != len(wave) or not np.all(np.isfinite(wave)):
        raise measure.MeasureError("the precharge record is empty or garbled")
    if not time[0] <= start < time[-1]:
        raise measure.MeasureError("the precharge starts outside its record")
    # the last tenth of the record must be flat, or its final sample is not the settled value
    tail = time >= time[-1] - 0.1 * (time[-1] - start)
    if np.ptp(wave[tail]) > band / 5:
        raise measure.MeasureError("the filter is still moving at the end of the precharge run")
    outside = np.nonzero(np.abs(wave - wave[-1]) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last >= len(time) - 2:
        raise measure.MeasureError("the filter has not settled by the end of the precharge run")
    edge = wave[-1] + band * np.sign(wave[last] - wave[-1])
    fraction = (edge - wave[last]) / (wave[last + 1] - wave[last])
    return max(float(time[last] + fraction * (time[last + 1] - time[last])) - start, 0.0)


def hold_margin(hold, settling_times):
    """Hold less the slower settling, in seconds and as a fraction of that settling."""
    if not settling_times:
        raise measure.MeasureError("no settling time to judge")
    slowest = max(settling_times)
    if slowest <= 0:
        raise measure.MeasureError("a settling time of zero means the run did not precharge")
    return hold - slowest, (hold - slowest) / slowest


# STANDBY TAP

def printed_values(text, name):
    """Every value printed as name = number."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise measure.MeasureError(f"the log gives no {name}")
    try:
        values = [float(word) for word in found]
    except ValueError:
        raise measure.MeasureError(f"{name} is not a number in the log") from None
    if not all(np.isfinite(values)):
        raise measure.MeasureError(f"{name} is not finite in the log")
    return values


def printed_value(text, name):
    values = printed_values(text, name)
    if len(values) != 1:
        raise measure.MeasureError(f"the log gives {name} {len(values)} times")
    return values[0]


def worst_error(strong, held):
    """The held tap's error of largest size against the strong ladder's, with its code, from dicts by code."""
    if not strong or set(strong) != set(held):
        raise measure.MeasureError("the strong and the held taps are not read at the same codes")
    code = max(strong, key=lambda key: abs(held[key] - strong[key]))
    return held[code] - strong[code], code


def frequency_pct(volts, kvco_per_volt=KVCO_PER_VOLT):
    return abs(volts) * kvco_per_volt * 100


# DECK

def taps(code, high):
    return " ".join(high if code >> bit & 1 else "vss" for bit in range(8))


def static_deck(vdd, sample=False):
    """Every code with pre high, then low: the strong ladder's tap and the holder's, with the corner's leakage.
    Then every code once more with bias_en low as well, for the current of the filter switched off. A mismatch
    sample stops after the taps."""
    lines = []
    for code in CODES:
        lines += [f"alter vts{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(8)]
        lines += [f"alter vpres dc={vdd}", "op", f"let strong_{code} = v(vctrls)", f"print strong_{code}",
                  "alter vpres dc=0", "op", f"let held_{code} = v(vctrls)", f"print held_{code}",
                  f"let supply_{code} = -i(vdds)", f"print supply_{code}"]
    if sample:
        return static_text(vdd, lines)
    lines += [f"alter vts{bit} dc={vdd if THEVENIN_CODE >> bit & 1 else 0}" for bit in range(8)]
    lines += [f"alter iins dc={THEVENIN_CURRENT}", "op", "let held_pushed = v(xlfs.n1)", "print held_pushed",
              "alter iins dc=0", "alter vbiass dc=0"]
    for code in CODES:
        lines += [f"alter vts{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(8)]
        lines += ["op", f"let off_{code} = -i(vdds)", f"print off_{code}"]
    return static_text(vdd, lines)


def static_text(vdd, lines):
    sources = "\n".join(f"vts{bit} ts{bit} vss 0" for bit in range(8))
    return f"""
* pfd_en stays low, as from precharge to standby, and bias_en falls for the last pass over the codes
vss vss 0 0
vdds vdds vss {vdd}
vpres pres vss 0
vbiass biass vss {vdd}
{sources}
iins vss vcps 0
xlfs vcps vctrls pres vss vss biass {" ".join(f"ts{bit}" for bit in range(8))} vdds vss loopfilter

.control
set num_threads=1
* Every operating point but the first needs gmin stepping, which is reached sooner without the first direct try.
option noopiter
{chr(10).join(lines)}
.endc
"""


def transient_deck(vdd):
    """Precharge from either rail, then a long standby on the holder from the taps reached."""
    stop = STANDBY_START + STANDBY_LENGTH
    standby = f"0 {vdd} {STANDBY_START} {vdd} {STANDBY_START + 50e-9} 0 1 0"
    return f"""
* pre comes through a kit buffer, as from the logic; pfd_en stays low, as from precharge to standby
vss vss 0 0
vdd vdd vss {vdd}
vpre presrc vss pwl(0 0 {PRE_RISE} 0 {PRE_RISE + 50e-12} {vdd} 1 {vdd})
xbpre pre presrc vdd vss sg13g2_buf_1

* xlf starts at 0 V and goes to tap 255, xlfh starts at the supply and goes to tap 0. The pump's output and the
* ring's input load vcp and vctrl.
cpump vcp vss 50f
cvco vctrl vss 50f
xlf vcp vctrl pre vss vss vdd {taps(255, 'vdd')} vdd vss loopfilter
cpumph vcph vss 50f
cvcoh vctrlh vss 50f
xlfh vcph vctrlh pre vss vss vdd {taps(0, 'vdd')} vdd vss loopfilter
.ic v(vcp)=0 v(vctrl)=0 v(xlf.n1)=0
.ic v(vcph)={vdd} v(vctrlh)={vdd} v(xlfh.n1)={vdd}

.control
set num_threads=1
.option method=trap
tran 0.5n {PRECHARGE_STOP} 0 1n
wrdata precharge.dat v(vctrl) v(vctrlh)
alter @vpre[pwl] = [ {standby} ]
tran 10n {stop} 0 1u
meas tran standby_255 find v(vctrl) at={stop}
meas tran standby_0 find v(vctrlh) at={stop}
.endc
"""


def mismatch_header(text, seed):
    """A corner's header with the kit's mismatch libraries and a fixed seed, as signoff writes a sample's."""
    header, count = re.subn(r"^(\.lib\s.*\s(mos|res|cap|hbt)_[a-z]+)$", r"\1_mismatch", text, flags=re.M)
    if count != 5:
        raise measure.MeasureError(f"{count} of the header's five MOS, resistor, capacitor and HBT libraries were "
                                   "found for the mismatch sample")
    return header + f".option seed={seed}\n"


def sample_seed(args):
    """The mismatch sample's seed, from signoff or by hand; None on a nominal run."""
    if os.environ.get("SIGNOFF_DIR"):
        seed = os.environ.get("SIGNOFF_SEED")
        return int(seed) if seed else None
    return args.seed


def held_taps(text, codes=CODES):
    strong = {code: printed_value(text, f"strong_{code}") for code in codes}
    held = {code: printed_value(text, f"held_{code}") for code in codes}
    return strong, held


def off_current(text, codes=CODES):
    """The largest supply current of the filter with bias_en low, over the codes."""
    return max(printed_value(text, f"off_{code}") for code in codes)


def run_sample(setup):
    """A mismatch sample: the held tap against the strong ladder's of the same draw, without the transient."""
    text, cpu = loop.run_timed(setup, "sample", static_deck(setup.vdd, sample=True))
    error, code = worst_error(*held_taps(text))
    print(f"held_error_mv = {error * 1e3:.4g}\nheld_error_code = {code}")
    print(f"held_error_pct = {frequency_pct(error):.4g}")
    print(f"cpu_s = {cpu:.0f}")


def main():
    parser = argparse.ArgumentParser(description=DESCRIPTION)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="temperature by hand, in place of the corner's")
    parser.add_argument("--vdd", type=float, help="supply by hand, in place of the corner's")
    parser.add_argument("--passives", choices=["typ", "bcs", "wcs"], help="resistor and capacitor corner by hand")
    parser.add_argument("--seed", type=int, help="mismatch sample, by hand")
    parser.add_argument("--dir")
    args = parser.parse_args()
    seed = sample_seed(args)
    if args.dir is None and not os.environ.get("SIGNOFF_DIR"):
        args.dir = str(ROOT / "build/filter" / (args.corner if seed is None else f"{args.corner}_seed{seed}"))
    setup = vco.Setup(args)

    setup.levels = []
    if seed is not None:
        if not os.environ.get("SIGNOFF_DIR"):
            setup.header.write_text(mismatch_header(setup.header.read_text(), seed))
        run_sample(setup)
        return

    cycles = precharge_cycles(SEQUENCER.read_text())
    hold = hold_seconds(cycles)
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(loop.run_timed, setup, name, body)
                for name, body in (("static", static_deck(setup.vdd)), ("transient", transient_deck(setup.vdd)))]
        (text, static_cpu), (moving, moving_cpu) = (run.result() for run in runs)
    data = loop.read_table(setup, "precharge", ["up", "down"])

    up = settle_time(data["time"], data["up"], PRE_RISE)
    down = settle_time(data["time"], data["down"], PRE_RISE)
    margin, fraction = hold_margin(hold, [up, down])
    print(f"settle_up_ns = {up * 1e9:.4g}\nsettle_down_ns = {down * 1e9:.4g}")
    print(f"precharge_cycles = {cycles}\nhold_ns = {hold * 1e9:.4g}")
    print(f"precharge_margin_ns = {margin * 1e9:.4g}\nprecharge_margin_pct = {fraction * 100:.4g}")

    strong, held = held_taps(text)
    supply = max(printed_value(text, f"supply_{code}") for code in CODES)
    error, code = worst_error(strong, held)
    thevenin = (printed_value(text, "held_pushed") - held[THEVENIN_CODE]) / THEVENIN_CURRENT
    print(f"held_error_mv = {error * 1e3:.4g}\nheld_error_code = {code}")
    print(f"held_error_pct = {frequency_pct(error):.4g}")
    print(f"holder_kohm = {thevenin / 1e3:.4g}\nholder_ua = {supply * 1e6:.4g}")
    print(f"off_ua = {off_current(text) * 1e6:.4g}")

    after = {255: printed_value(moving, "standby_255"), 0: printed_value(moving, "standby_0")}
    drift, drift_code = worst_error({key: strong[key] for key in after}, after)
    print(f"standby_error_mv = {drift * 1e3:.4g}\nstandby_error_code = {drift_code}")
    worst = max(abs(error), abs(drift))
    print(f"standby_tap_error_pct = {frequency_pct(worst):.4g}")
    print(f"cpu_s = {static_cpu + moving_cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, measure.MeasureError) as error:
        print(f"filter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
