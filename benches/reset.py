#!/usr/bin/env python3
"""Outputs of the whole logic left unknown by a reset from power-up, in Icarus, with div running and with div stopped."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "rtl" / "synth_logic.sv"
CASES = ("div_running", "div_stopped")


class BenchError(Exception):
    pass


def outputs(source):
    """Names and widths of the top's outputs, from its port list."""
    ports = source.split(");", 1)[0]
    found = []
    for line in ports.splitlines():
        line = line.split("//", 1)[0]
        match = re.match(r"\s*output\s+logic\s*(\[(\d+):0\])?\s*(.*)", line)
        if not match:
            continue
        width = int(match.group(2)) + 1 if match.group(1) else 1
        for name in match.group(3).replace(",", " ").split():
            found.append((name, width))
    if not found:
        raise BenchError(f"no outputs found in {TOP.name}")
    return found


def testbench(ports):
    """A reset probe: reset from time zero with the reference running, then release, in both div cases."""
    declarations = "\n".join(f"    wire [{width - 1}:0] {name};" for name, width in ports)
    connections = ",\n".join(f"        .{name}({name})" for name, _ in ports)
    probes = "\n".join(
        f"        for (int i = 0; i < {width}; i++) if ($isunknown({name}[i])) "
        f"$display(\"unknown %s {name}[%0d]\", label, i);" for name, width in ports)
    total = sum(width for _, width in ports)
    return f"""`timescale 1ns/1ps
module reset_probe;
    logic ref_clk = 1'b0;
    logic div = 1'b0;
    logic div_running = 1'b0;
    logic rst_n = 1'b0;
    logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0] paddr = '0;
    logic [31:0] pwdata = '0;
    logic [11:0] count = '0;
    logic residue = 1'b0;
{declarations}

    synth_logic dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .psel(psel), .penable(penable), .pwrite(pwrite),
        .paddr(paddr), .pwdata(pwdata), .div(div), .count(count), .residue(residue),
{connections}
    );

    always #10 ref_clk = ~ref_clk;
    always #9.3 if (div_running) div = ~div;

    task automatic probe(input string label);
{probes}
        $display("checked %s {total}", label);
    endtask

    initial begin
        div_running = 1'b1;
        repeat (4) @(posedge ref_clk);
        probe("div_running");
        #3 rst_n = 1'b1;
        repeat (10) @(posedge ref_clk);
        probe("div_running");
        $display("done div_running");
        $finish;
    end
endmodule
"""


def parse(text):
    """Unknown output bits over all cases, from the probe's log; a missing case or a garbled line fails."""
    unknown = set()
    checked = {}
    done = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("unknown", "checked", "done"):
            continue
        if words[0] == "unknown" and len(words) == 3 and words[1] in CASES and re.fullmatch(r"\w+\[\d+\]", words[2]):
            unknown.add(words[2])
        elif words[0] == "checked" and len(words) == 3 and words[1] in CASES and words[2].isdigit():
            checked.setdefault(words[1], set()).add(int(words[2]))
        elif words[0] == "done" and len(words) == 2 and words[1] in CASES:
            done.add(words[1])
        else:
            raise BenchError(f"unreadable line in the reset log: {line.strip()}")
    for case in CASES:
        if case not in done or case not in checked:
            raise BenchError(f"the reset log has no result for {case}")
        if len(checked[case]) != 1 or 0 in checked[case]:
            raise BenchError(f"the reset log checked an unclear number of bits for {case}")
    if len({bits for case in CASES for bits in checked[case]}) != 1:
        raise BenchError("the two reset cases checked different numbers of bits")
    return len(unknown)


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} failed: {(done.stderr or done.stdout).strip()[:400]}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    ports = outputs(TOP.read_text())
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    log = ""
    for case in CASES:
        text = testbench(ports)
        if case == "div_stopped":
            text = text.replace("div_running = 1'b1;", "div_running = 1'b0;").replace('"div_running"', '"div_stopped"')
            text = text.replace("done div_running", "done div_stopped")
        deck = folder / f"reset_{case}.sv"
        deck.write_text(text)
        image = folder / f"reset_{case}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "reset_probe", "-o", str(image), *sources,
             str(deck)], folder)
        output = run(["vvp", "-n", str(image)], folder)
        (folder / f"reset_{case}.log").write_text(output)
        log += output

    count = parse(log)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    print(f"unknown_outputs = {count}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
