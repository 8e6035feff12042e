#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of crossings/crossings.toml and writes doc/crossings.rst.

The verdicts are the sign-off tool's own (signoff sim, status column of its table).
"""

import csv
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
CORNERS = ["ss_cold_rail_high", "ff_hot_low", "ff_passives_wcs", "ss_passives_bcs"]
BENCHES = {                      # bench: the blocks it covers
    "loops": "amp, divider, cmamp",
    "noise": "amp, gainnet (band limit, noise)",
    "switches": "gainnet",
    "startup": "divider, cmamp, amp",
    "track": "amp, dac, comparator, logic",
    "backend": "dac, comparator, logic",
    "trimdac": "amp (offset trim)",
}
OUT = ROOT / "build" / "crossings"


def run(bench, corner):
    folder = ROOT / "build" / "signoff" / f"crossings.sim.{bench}"
    log = OUT / f"{bench}.{corner}.log"
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    values = folder / "spec" / "table.md"
    rows = []
    if done.returncode == 0 and values.exists():
        shutil.copy(folder / "spec" / "values.csv", OUT / f"{bench}.{corner}.csv")
        for line in values.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) == 8:
                rows.append((cells[0], f"{cells[2]} {cells[3]}".strip(), cells[7]))
    if not rows:
        rows.append(("run", "no figure", f"failed, see build/crossings/{log.name}"))
    return rows


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    table = []
    for bench, blocks in BENCHES.items():
        for corner in CORNERS:
            print(f"crossings: {bench} at {corner}", flush=True)
            for row, figure, status in run(bench, corner):
                table.append((blocks, bench, corner, row, figure, status))
    lines = [
        "Corner crossings",
        "================",
        "",
        "We ran each block's shortest bench once at the crossings of the specification's ranges that the",
        "sign-off corners leave out, on the schematic. The corners are defined in ``crossings/crossings.toml``",
        "and the runs are made by ``make crossings`` (``scripts/crossings.py``, which writes this file).",
        "The verdict is the sign-off tool's own for the row at that crossing.",
        "",
        "===================  ====================  ==========================================================  ============  =================================",
        "bench                crossing              row                                                         figure        verdict",
        "===================  ====================  ==========================================================  ============  =================================",
    ]
    for blocks, bench, corner, row, figure, status in table:
        lines.append(f"{bench:<19}  {corner:<20}  {row[:58]:<58}  {figure:<12}  {status}")
    lines += ["===================  ====================  ==========================================================  ============  =================================", ""]
    lines += ["Blocks by bench: " + "; ".join(f"``{bench}`` covers {blocks}" for bench, blocks in BENCHES.items()) + ".", ""]
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(lines))
    failed = [entry for entry in table if "met" not in entry[5] or "not met" in entry[5]]
    print(f"crossings: {len(table)} rows, {len(failed)} not met or not run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
