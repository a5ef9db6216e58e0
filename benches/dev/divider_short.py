#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import divider  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import vco  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="The divider alone on a kit-buffered clock, stepped through a ratio "
                                                 "sequence by the divider bench's logic stand-in, at any supply, "
                                                 "temperature and passive corner.")
    parser.add_argument("--corner", default="ff_cold")
    parser.add_argument("--temp", type=float, default=125)
    parser.add_argument("--vdd", type=float, default=1.14)
    parser.add_argument("--passives", default="typ")
    parser.add_argument("--clock", type=float, default=1.4e9, help="Hz")
    parser.add_argument("--sequence", default="15,15,17,16,15,16,22,15,15,16")
    parser.add_argument("--nodes", default="", help="extra nodes written to nodes.dat, such as xdivider.xcell4.n2f")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()
    setup = vco.Setup(args)
    sequence = [int(ratio) for ratio in args.sequence.split(",")]

    states = setup.folder / "sequence.states"
    states.write_text(divider.logic_states(sequence))
    deck = divider.divider_deck(setup, args.clock, divider.divider_stop(args.clock, sequence), states)
    nodes = " ".join(f"v({node})" for node in args.nodes.split(",") if node)
    if nodes:
        deck = deck.replace(".save ", f".save {nodes} ", 1)
        deck = deck.replace("wrdata divider.dat", f"wrdata nodes.dat {nodes}\nwrdata divider.dat", 1)
    _, cpu = loop.run_timed(setup, "divider", deck)

    data = loop.read_table(setup, "divider", divider.COLUMNS)
    clock = measure.crossings(data["time"], data["clk"], setup.vdd / 2)
    edges = measure.crossings(data["time"], data["div"], setup.vdd / 2)
    edges = edges[edges > divider.RELEASE]
    errors, periods = divider.crossing_errors(data, sequence, setup.vdd / 2, divider.RELEASE)
    print(f"asked = {sequence}")
    print(f"counted = {[int(count) for count in measure.period_counts(clock, edges)[:len(sequence)]]}")
    print(f"period_errors = {errors} of {periods}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, measure.MeasureError) as error:
        print(f"divider_short failed: {error}", file=sys.stderr)
        sys.exit(1)
