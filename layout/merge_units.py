#!/usr/bin/env python3
"""Merge the parallel units of a flat Magic extraction back into multipliers."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTION = ("ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
CAPACITANCE_TOLERANCE = 0.01


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# READING

def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_instance(number, fields):
    nodes = []
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, _, text = field.partition("=")
            if not key or not text:
                raise NetlistError(f"line {number}: bad parameter {field}")
            params[key.lower()] = text
        elif params:
            raise NetlistError(f"line {number}: node {field} after the parameters")
        else:
            nodes.append(field)
    if len(nodes) < 2:
        raise NetlistError(f"line {number}: instance {fields[0]} without nodes and model")
    model = nodes.pop()
    if len(nodes) < 2:
        raise NetlistError(f"line {number}: instance {fields[0]} with fewer than two nodes")
    if model in MOS_MODELS and len(nodes) != 4:
        raise NetlistError(f"line {number}: {model} needs four nodes, has {len(nodes)}")
    for key, text in params.items():
        if key in JUNCTION or key in ("w", "l", "m"):
            value(text)
    return {"name": fields[0], "nodes": nodes, "model": model, "params": params}


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist {path}")
    return parse_text(path.read_text(), str(path))


def parse_text(text, source="netlist"):
    subckt = None
    ends = False
    transistors, devices, capacitors = [], [], []
    for number, line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if ends:
            raise NetlistError(f"line {number}: text after .ends")
        if head == ".subckt":
            if subckt is not None or len(fields) < 2:
                raise NetlistError(f"line {number}: bad or second .subckt")
            subckt = (fields[1], fields[2:])
        elif subckt is None:
            raise NetlistError(f"line {number}: {fields[0]} outside a .subckt")
        elif head == ".ends":
            ends = True
        elif head.startswith("x"):
            instance = parse_instance(number, fields)
            (transistors if instance["model"] in MOS_MODELS else devices).append(instance)
        elif head.startswith("c"):
            if len(fields) != 4:
                raise NetlistError(f"line {number}: capacitor needs two nodes and a value")
            capacitors.append({"name": fields[0], "nodes": fields[1:3], "value": value(fields[3])})
        else:
            raise NetlistError(f"line {number}: cannot read {line[:60]}")
    if subckt is None or not ends:
        raise NetlistError(f"{source}: no complete .subckt")
    return {"name": subckt[0], "ports": subckt[1], "transistors": transistors, "devices": devices,
            "capacitors": capacitors}


# MERGING

def multiplier(instance):
    return value(instance["params"].get("m", "1"))


def transistor_key(unit):
    drain, gate, source, bulk = unit["nodes"]
    sizes = tuple(sorted((k, value(v) if k in ("w", "l") else v) for k, v in unit["params"].items()
                         if k not in JUNCTION and k != "m"))
    return (unit["model"], sizes, gate, bulk, frozenset((drain, source)))


def merge_transistors(units):
    groups = {}
    for unit in units:
        groups.setdefault(transistor_key(unit), []).append(unit)
    merged = []
    for members in groups.values():
        first = members[0]
        drain = first["nodes"][0]
        count = 0.0
        sums = dict.fromkeys(JUNCTION, 0.0)
        for unit in members:
            weight = multiplier(unit)
            count += weight
            junction = {k: value(unit["params"].get(k, "0")) for k in JUNCTION}
            if unit["nodes"][0] != drain:
                junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}
            for key in JUNCTION:
                sums[key] += weight * junction[key]
        params = {k: v for k, v in first["params"].items() if k not in JUNCTION and k != "m"}
        params.update({k: f"{sums[k] / count:.6g}" for k in JUNCTION})
        # The kit's model adds estimated overlap and fringe capacitance unless told the layout is extracted.
        params["pre_layout"] = "0"
        params["m"] = f"{count:g}"
        merged.append({"name": first["name"], "nodes": list(first["nodes"]), "model": first["model"],
                       "params": params, "units": len(members)})
    return merged


def merge_devices(units):
    groups = {}
    for unit in units:
        params = tuple(sorted((k, v) for k, v in unit["params"].items() if k != "m"))
        groups.setdefault((unit["model"], tuple(unit["nodes"]), params), []).append(unit)
    merged = []
    for members in groups.values():
        first = members[0]
        params = {k: v for k, v in first["params"].items() if k != "m"}
        params["m"] = f"{sum(multiplier(unit) for unit in members):g}"
        merged.append({"name": first["name"], "nodes": list(first["nodes"]), "model": first["model"],
                       "params": params, "units": len(members)})
    return merged


# Magic writes the same coupling capacitors in an order and with a node order that change from run
# to run, so pairs are sorted and summed in a fixed order. Otherwise each build's matrix differs in
# rounding and the benches' figures move in their last digits.
def merge_capacitors(capacitors):
    parts = {}
    for capacitor in capacitors:
        a, b = capacitor["nodes"]
        if a == b:
            continue
        parts.setdefault(tuple(sorted((a, b))), []).append(capacitor["value"])
    kept = [(key, sum(sorted(values))) for key, values in sorted(parts.items())]
    kept = [(key, total) for key, total in kept if total != 0.0]
    return [{"name": f"C{index}", "nodes": list(key), "value": total} for index, (key, total) in enumerate(kept)]


def net_capacitance(capacitors):
    totals = {}
    for capacitor in capacitors:
        a, b = capacitor["nodes"]
        if a == b:
            continue
        for net in (a, b):
            totals[net] = totals.get(net, 0.0) + capacitor["value"]
    return totals


def check_capacitance(before, after):
    for net, total in before.items():
        kept = after.get(net, 0.0)
        if abs(kept - total) > CAPACITANCE_TOLERANCE * abs(total):
            raise NetlistError(f"net {net}: {kept:.4g} F after merging against {total:.4g} F")
    for net in after:
        if net not in before:
            raise NetlistError(f"net {net} appears only after merging")


def check_units(before, after):
    for model in {unit["model"] for unit in before}:
        count = sum(multiplier(u) for u in before if u["model"] == model)
        merged = sum(multiplier(u) for u in after if u["model"] == model)
        if abs(count - merged) > 1e-9:
            raise NetlistError(f"{model}: {merged:g} units after merging against {count:g}")


# WRITING

def instance_line(instance):
    params = " ".join(f"{k}={v}" for k, v in instance["params"].items())
    return f"{instance['name']} {' '.join(instance['nodes'])} {instance['model']} {params}"


def wrap(words, width=100):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return lines


def render(netlist):
    lines = [f"* {netlist['name']}, Magic extraction with parallel units merged"]
    lines += wrap([".subckt", netlist["name"], *netlist["ports"]])
    lines += [instance_line(t) for t in netlist["transistors"]]
    lines += [instance_line(d) for d in netlist["devices"]]
    lines += [f"{c['name']} {c['nodes'][0]} {c['nodes'][1]} {c['value']:.6g}" for c in netlist["capacitors"]]
    lines.append(f".ends {netlist['name']}")
    return "\n".join(lines) + "\n"


def merge(netlist):
    merged = dict(netlist)
    merged["transistors"] = merge_transistors(netlist["transistors"])
    merged["devices"] = merge_devices(netlist["devices"])
    merged["capacitors"] = merge_capacitors(netlist["capacitors"])
    check_units(netlist["transistors"] + netlist["devices"], merged["transistors"] + merged["devices"])
    check_capacitance(net_capacitance(netlist["capacitors"]), net_capacitance(merged["capacitors"]))
    return merged


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("flat", help="flat netlist written by ext2spice")
    parser.add_argument("out", help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        netlist = parse(args.flat)
        merged = merge(netlist)
        text = render(merged)
        check_capacitance(net_capacitance(netlist["capacitors"]),
                          net_capacitance(parse_text(text)["capacitors"]))
    except NetlistError as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"{args.out}: {len(netlist['transistors'])} transistors into {len(merged['transistors'])}, "
          f"{len(netlist['capacitors'])} capacitors into {len(merged['capacitors'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
