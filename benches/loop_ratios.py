#!/usr/bin/env python3
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """Figures in the order printed, and every other line that says why a run stopped."""
    figures, remarks = {}, []
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = found.group(2)
        elif "failed" in line or "Error" in line or line.startswith("check_sample_timing:"):
            remarks.append(line.strip())
    return figures, remarks


def table(runs):
    names = []
    for figures, _ in runs.values():
        names += [name for name in figures if name not in names]
    lines = ["| figure | " + " | ".join(runs) + " |", "|---|" + "---|" * len(runs)]
    for name in names:
        lines.append(f"| `{name}` | " + " | ".join(figures.get(name, "none") for figures, _ in runs.values()) + " |")
    return lines


def main(folders):
    runs = {}
    for folder in map(Path, folders):
        path = folder.with_name(folder.name + ".figures")
        runs[folder.name] = read_figures(path) if path.is_file() else ({}, [f"{path} is missing"])
    print("Extracted cpdac, schematic others.\n")
    print("\n".join(table(runs)))
    for name, (_, remarks) in runs.items():
        for remark in remarks:
            print(f"\n{name}: {remark}")


if __name__ == "__main__":
    main(sys.argv[1:])
