#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

# benches/divider_tb.sp is written for 1.40 GHz; its control section works in clock periods, so only the netlist's
# times, the clock and the run's length change with the clock
DECK_CLOCK = 1.4e9
EDGE = 40e-12
FIGURES = re.compile(r"^(clock_ghz|periods_checked|period_errors|first_edge|pulse_width|pulse_after|sample_|power_mw"
                     r"|period \d+:|mark \d+|az |iso |strobe )")
NANOSECONDS = re.compile(r"(?<![\w.])(\d+\.\d+|\d+)n\b")


def scaled(text, clock):
    factor = DECK_CLOCK / clock
    control = text.index("\n.control")
    netlist, rest = text[:control], text[control:]
    netlist = NANOSECONDS.sub(lambda match: f"{float(match.group(1)) * factor:.4f}n", netlist)
    period = 1 / clock
    source = f"Vclk clk_src 0 pulse(0 {{supply}} 0 {EDGE:.4g} {EDGE:.4g} {period / 2 - EDGE:.5g} {period:.5g})"
    netlist, count = re.subn(r"^Vclk clk_src 0 pulse\(.*\)$", source, netlist, flags=re.MULTILINE)
    if count != 1:
        raise loop.BenchError("the divider deck holds no single Vclk line")
    rest, count = re.subn(r"^tran 5p ([\d.]+)n$", lambda match: f"tran 5p {float(match.group(1)) * factor:.4f}n",
                          rest, flags=re.MULTILINE)
    if count < 1:
        raise loop.BenchError("the divider deck holds no tran line")
    return netlist + rest


def main():
    parser = argparse.ArgumentParser(description="benches/divider_tb.sp at another clock, corner, supply and "
                                                 "temperature, on the schematic.")
    parser.add_argument("--corner", default="ff_cold")
    parser.add_argument("--temp", type=float, default=125)
    parser.add_argument("--clock", type=float, required=True, help="Hz")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    corner = loop.corner_from_limits(args.corner)
    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    text = (ROOT / "benches/divider_tb.sp").read_text()
    text = text.replace("../build/", f"{ROOT}/build/").replace("../netlist/", f"{ROOT}/netlist/")
    for kind, name in [("MOSlv", f"mos_{corner['process']}"), ("RES", f"res_{corner.get('res', 'typ')}"),
                       ("CAP", f"cap_{corner.get('cap', 'typ')}")]:
        text, count = re.subn(rf"(corner{kind}\.lib) \w+", rf"\1 {name}", text, count=1)
        if count != 1:
            raise loop.BenchError(f"the divider deck holds no corner{kind}.lib line")
    text = re.sub(r"^\.temp .*$", f".temp {args.temp}", text, count=1, flags=re.MULTILINE)
    text = re.sub(r"^\.param supply=.*$", f".param supply={corner['vdd']}", text, count=1, flags=re.MULTILINE)
    text = re.sub(r"^let vsup = .*$", f"let vsup = {corner['vdd']}", text, count=1, flags=re.MULTILINE)
    deck = folder / "divider_tb.sp"
    deck.write_text(scaled(text, args.clock))

    environment = loop.own_spiceinit(folder)
    log = folder / "divider_tb.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=os.environ | environment,
                              stdout=stream, stderr=subprocess.STDOUT)
    lines = [line for line in log.read_text(errors="replace").splitlines() if FIGURES.match(line)]
    print("\n".join(lines))
    if done.returncode != 0:
        raise loop.BenchError(f"ngspice exit code {done.returncode}")


if __name__ == "__main__":
    try:
        main()
    except loop.BenchError as error:
        print(f"divider_tb_at failed: {error}", file=sys.stderr)
        sys.exit(1)
