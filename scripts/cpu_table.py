"""Seconds by bench from the run folders of a sign-off run, as a table for the README.

A command bench prints the ngspice CPU it spent; a deck prints none, so its wall time is taken
from the run folder (start of the command file to the end of the log), which is its CPU within
a few per cent on an unloaded core.
"""

import argparse
import pathlib
import re
import sys

CPU = re.compile(r"(\d+) (?:ngspice )?runs, ([\d.]+) s of ngspice CPU")


def run_seconds(folder):
    """(seconds, how) for one run folder, or None where the run left no log."""
    for log in ("command.log", "run.log"):
        path = folder / log
        if not path.exists():
            continue
        found = CPU.findall(path.read_text(errors="replace"))
        if found:
            return sum(float(seconds) for _, seconds in found), "CPU"
        start = folder / f"{log}.cmd"
        if start.exists():
            return path.stat().st_mtime - start.stat().st_mtime, "wall"
    return None


def table(root):
    rows = []
    for bench in sorted(path for path in root.iterdir() if path.is_dir()):
        times, kinds, missing = [], set(), 0
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            found = run_seconds(folder)
            if found is None:
                missing += 1
                continue
            times.append(found[0])
            kinds.add(found[1])
        if times:
            rows.append((bench.name, len(times), sum(times) / len(times), sum(times), "/".join(sorted(kinds)), missing))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cpu_table")
    parser.add_argument("root", nargs="?", default="build/signoff/kirshunt/spec")
    args = parser.parse_args(argv)
    root = pathlib.Path(args.root)
    if not root.is_dir():
        print(f"cpu_table: {root} holds no sign-off run", file=sys.stderr)
        return 1
    rows = table(root)
    if not rows:
        print(f"cpu_table: no run in {root} left a log", file=sys.stderr)
        return 1
    print("| bench | runs | s each | s in all | measured as |")
    print("|---|---|---|---|---|")
    for name, runs, each, total, kind, missing in sorted(rows, key=lambda row: -row[3]):
        note = f", {missing} without a log" if missing else ""
        print(f"| {name} | {runs} | {each:.0f} | {total:.0f} | {kind}{note} |")
    print(f"| all | {sum(row[1] for row in rows)} | | {sum(row[3] for row in rows):.0f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
