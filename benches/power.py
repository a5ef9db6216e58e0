#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

CORE = "synth_core"
EXTRACTED_CPDAC = ROOT / "build/layout/cpdac_extracted.spice"

# reference cycles after the loop is released; the first holds the logic's reset edge and is not averaged
CYCLES = 3
SKIPPED_CYCLES = 1


class PowerError(Exception):
    pass


# SPLIT SUPPLIES

def joined_lines(text):
    """SPICE lines with their + continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise PowerError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_supplies(text, name=CORE, supply="vdd", switched=("vsw",)):
    """The subcircuit `name` with a supply port of its own for each instance (vdd_INSTANCE), in place of its one
    supply port, and the instance names in port order.

    An instance on a switched rail (one of `switched`) and not on the supply stays as it is, since its current comes
    through the instance that switches the rail.
    """
    lines = joined_lines(text)
    headers = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(name)}\s", line)]
    if len(headers) != 1:
        raise PowerError(f"{len(headers)} definitions of {name}, expected one")
    start = headers[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")]
    if not ends:
        raise PowerError(f"{name} has no .ends")
    ports = lines[start].split()[2:]
    if ports.count(supply) != 1:
        raise PowerError(f"{name} has {ports.count(supply)} ports named {supply}, expected one")

    instances, body = [], []
    for line in lines[start + 1:ends[0]]:
        words = line.split()
        if words[0][0].lower() == "x":
            if supply not in words[1:-1]:
                if not set(switched) & set(words[1:-1]):
                    raise PowerError(f"{words[0]} in {name} does not connect to {supply}")
                body.append(" ".join(words))
                continue
            own = f"{supply}_{words[0].lower()}"
            words = [words[0]] + [own if word == supply else word for word in words[1:-1]] + [words[-1]]
            instances.append(words[0].lower())
        elif supply in words[1:]:
            raise PowerError(f"{words[0]} in {name} connects to {supply} but is not an instance")
        body.append(" ".join(words))
    if not instances:
        raise PowerError(f"{name} holds no instance")

    position = ports.index(supply)
    ports = ports[:position] + [f"{supply}_{instance}" for instance in instances] + ports[position + 1:]
    text = "\n".join([f".subckt {name}_split {' '.join(ports)}", *body, f".ends {name}_split"]) + "\n"
    return text, instances


# POWER DECK
# The loop bench's transistor run, with a source for each block of the core and the cycle counter running as it
# does in closed loop, where the logic counts the ring for its overspeed check.

def replace_once(text, old, new):
    if text.count(old) != 1:
        raise PowerError(f"the transistor deck holds {text.count(old)} copies of '{old.strip()}', expected one")
    return text.replace(old, new)


def power_deck(setup, band, icp, vctrl, stop, core, instances):
    release = loop.release_time()
    deck = loop.transistor_deck(setup, band, icp, vctrl, stop)
    supplies = " ".join(f"vdd_{instance}" for instance in instances)
    deck = replace_once(deck, f"vdda vss {CORE}_locked\n", f"{supplies} vss {CORE}_locked_split\n")
    deck = replace_once(deck, "sign sample vss vdda\n", "sign sample win clr\n")
    sources = "\n".join(f"v_{instance} vdd_{instance} 0 {{vdd}}" for instance in instances)
    counter = f"""vwin winraw vss pwl(0 0 {release:.6g} 0 {release + 50e-12:.6g} {{vdd}})
xwinbuf win winraw vddd vss sg13g2_buf_1
vclr clrraw vss pwl(0 {{vdd}} {release:.6g} {{vdd}} {release + 50e-12:.6g} 0)
xclrbuf clr clrraw vddd vss sg13g2_buf_1"""
    currents = " ".join(f"i(v_{instance})" for instance in instances)
    deck = replace_once(deck, "* CORE\n", f"{core}\n* BLOCK SUPPLIES\n{sources}\n\n* CYCLE COUNTER\n{counter}\n\n* CORE\n")
    return replace_once(deck, "\n.endc", f"\nwrdata power.dat {currents}\n.endc")


def block_powers(data, instances, vdd, start, stop):
    """Mean power of each block's supply over [start, stop], in watts."""
    missing = [instance for instance in instances if instance not in data]
    if missing:
        raise PowerError(f"no current of {', '.join(missing)}")
    return {instance: measure.average_power(data["time"], data[instance], vdd, start, stop) for instance in instances}


def main():
    parser = argparse.ArgumentParser(description="Supply power of each block of the core, locked at 960 MHz")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir")
    parser.add_argument("--schematic-cpdac", action="store_true", help="the pump and DAC from the schematic")
    args = parser.parse_args()
    args.dir = args.dir or str(ROOT / "build/power" / args.corner)
    setup = loop.Setup(args)
    if not args.schematic_cpdac:
        if not EXTRACTED_CPDAC.is_file():
            raise PowerError(f"{EXTRACTED_CPDAC} is missing; run make extract")
        leaves = [path for path in sorted((ROOT / "build/netlist").glob("*.spice")) if path.name != "cpdac.spice"]
        setup.netlist.write_text("".join(path.read_text() for path in [*leaves, EXTRACTED_CPDAC]))

    # PRESETS AS THE LOOP BENCH MAKES THEM
    band, fit = loop.ring_gain(setup)
    vctrl = fit.vctrl_for(loop.F_TARGET)
    up, down = loop.pump_current(setup, vctrl, loop.ICP_NOMINAL_CODE)
    unit = (up + down) / 2 / loop.ICP_NOMINAL_CODE
    icp = max(1, min(63, round(loop.ICP_NOMINAL_CODE * (loop.ICP_UNIT / unit) * (loop.KVCO_NOMINAL / fit.gain(vctrl)))))
    print(f"band = {band}\nvctrl_preset = {vctrl:.4f}\nicp_code = {icp}")

    # TRANSISTOR RUN
    core, instances = split_supplies(loop.locked_core((ROOT / "netlist/synth_core.spice").read_text()), f"{CORE}_locked")
    stop = loop.deck_time(loop.T_START + CYCLES / loop.F_REF)
    loop.compile_logic(setup, "loop_cosim", True)
    _, cpu = loop.run_timed(setup, "power", power_deck(setup, band, icp, vctrl, stop, core, instances))
    data = loop.read_table(setup, "power", instances)
    start = loop.T_START + SKIPPED_CYCLES / loop.F_REF
    powers = block_powers(data, instances, setup.vdd, start, stop)
    for instance, power in powers.items():
        print(f"power_{instance.removeprefix('x')}_uw = {power * 1e6:.4g}")
    print(f"power_total_mw = {sum(powers.values()) * 1e3:.4g}")
    print(f"average_from_ns = {start * 1e9:.4g}\naverage_to_ns = {stop * 1e9:.4g}\ncpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (PowerError, loop.BenchError, measure.MeasureError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
