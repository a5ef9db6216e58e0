#!/usr/bin/env python3
"""Build the logic top in Icarus and run the cocotb cases around the model."""

import argparse
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TOP = "synth_logic"


class RunError(Exception):
    pass


def verdicts(results_xml, cases):
    """Pass (1) or fail (0) of each case in the cocotb results file; a case with no entry has no verdict."""
    path = Path(results_xml)
    if not path.is_file():
        raise RunError(f"{path} is missing: the simulation ended before writing its results")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise RunError(f"{path} is not readable: {error}") from None
    found = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise RunError(f"{path} has a test case without a name")
        bad = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        found[name] = None if skipped else int(not bad)
    missing = [name for name in cases if found.get(name) is None]
    if missing:
        raise RunError(f"no verdict for {', '.join(missing)}")
    return {name: found[name] for name in cases}


def known_misses(path=HERE / "known_misses.txt"):
    """Case names listed as known misses, each with its reason."""
    misses = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        if not reason.strip():
            raise RunError(f"{path}:{number}: known miss {name} gives no reason")
        misses[name] = reason.strip()
    return misses


def case_names(module="test_logic"):
    """The cases of a test module, in file order."""
    text = (HERE / f"{module}.py").read_text()
    names = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("@cocotb.test") and index + 1 < len(lines):
            following = lines[index + 1].split()
            if len(following) > 2 and following[0] == "async" and following[1] == "def":
                names.append(following[2].split("(")[0])
    return names


def run(build, rtl=None, params=None, cases=None, module="test_logic", environment=None):
    """Build and run; returns the verdict of every case that was asked for."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RunError("Icarus Verilog is not installed")
    from cocotb_tools.runner import get_runner

    sources = sorted((Path(rtl) if rtl else ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in sources):
        raise RunError(f"no {TOP}.sv among the RTL sources")
    build = Path(build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, timescale=("1ps", "1ps"), always=True,
                 log_file=build / "build.log")
    names = cases or case_names(module)
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for folder in (str(ROOT), str(HERE)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    environment = dict(environment or {})
    if params:
        environment["LOGIC_PARAMS"] = str(Path(params).resolve())
    results = build / "results.xml"
    results.unlink(missing_ok=True)
    runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build, test_dir=build, testcase=names,
                results_xml=str(results), extra_env=environment, seed=1, log_file=build / "test.log",
                timescale=("1ps", "1ps"))
    return verdicts(results, names)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build/logicbench/sim"))
    parser.add_argument("--rtl", help="folder of RTL sources in place of rtl/")
    parser.add_argument("--params", help="corner parameters as JSON; the plan's values without it")
    parser.add_argument("cases", nargs="*")
    args = parser.parse_args()
    try:
        results = run(args.build, args.rtl, args.params, args.cases or None)
    except RunError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, passed in results.items():
        print(f"case_{name} = {passed}")


if __name__ == "__main__":
    main()
