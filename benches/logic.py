#!/usr/bin/env python3
"""Logic bench: the whole logic in Icarus, driven by cocotb, with the model as its analog half.

The model runs on the plan's parameters (CornerParams.plan()), because no transistor corner bears on the logic.
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb/cocotb"))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import run as cocotb_run  # noqa: E402
from model.params import CornerParams  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR, else build/logicbench/run)")
    parser.add_argument("--rtl", help="folder of RTL sources in place of rtl/")
    parser.add_argument("cases", nargs="*", help="run only these cases")
    args = parser.parse_args()
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build/logicbench/run").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    started = measure.cpu_seconds()
    try:
        misses = cocotb_run.known_misses()
        params = folder / "params.json"
        CornerParams.plan().save(params)
        verdicts = cocotb_run.run(folder / "sim", rtl=args.rtl, params=params, cases=args.cases or None)
    except (cocotb_run.RunError, RuntimeError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

    unknown = sorted(set(misses) - set(cocotb_run.case_names()))
    if unknown:
        print(f"logic bench failed: known misses name no case: {', '.join(unknown)}", file=sys.stderr)
        sys.exit(1)
    failures = [name for name, passed in verdicts.items() if not passed and name not in misses]
    listed = [name for name, passed in verdicts.items() if not passed and name in misses]
    print(f"failures = {len(failures)}")
    print(f"known_misses = {len(listed)}")
    for name, passed in verdicts.items():
        print(f"case_{name} = {passed}")
    print(f"cpu_s = {measure.cpu_seconds() - started:.0f}")
    for name in failures:
        print(f"failed: {name} (see {folder / 'sim/test.log'})", file=sys.stderr)


if __name__ == "__main__":
    main()
