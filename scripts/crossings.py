#!/usr/bin/env python3

import csv
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
CORNERS = ["ss_cold_rail_high", "ff_hot_low", "ff_passives_wcs", "ss_passives_bcs"]
BENCHES = {                      # bench: the blocks it covers
    "loops": "amp, divider, cmamp",
    "noise": "amp, gainnet",
    "switches": "gainnet",
    "startup": "divider, cmamp, amp",
    "track": "amp, dac, comparator, logic",
    "backend": "dac, comparator, logic",
    "trimdac": "amp (offset trim)",
}
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"

# The tool's verdict line, e.g. "row noise, met on the schematic: 154.9 uV rms (at most 300) at tt"
VERDICT = re.compile(r"^row (\S+), ([^:]+): (.+) \((.+)\) at (\S+)$")

# Known causes, printed after a row's miss
BAND_LIMIT = ("R_f (rsil) and C_f (cmim) set the band limit, so it follows the passives' corner and temperature "
              "far more than the MOS corner. Compare ss_cold_rail_high with ss_passives_bcs, which share the MOS "
              "corner and temperature and differ in the passives and the rail.")
NOTES = {"band_limit_low": BAND_LIMIT, "band_limit_high": BAND_LIMIT}

# Lines of an ngspice log that say why a run stopped
TROUBLE = re.compile(r"error|too small|singular|failed|aborted|not found|cannot", re.IGNORECASE)


# RUNS
def run(bench, corner):
    folder = ROOT / "build" / "signoff" / f"crossings.sim.{bench}" / "spec"
    kept = OUT / f"{bench}.{corner}"
    start = time.monotonic()
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    (OUT / f"{bench}.{corner}.log").write_text(done.stdout + done.stderr)

    # The tool empties its folder on every run, so each run's deck and log are kept here
    if kept.exists():
        shutil.rmtree(kept)
    if (folder / bench / corner).is_dir():
        shutil.copytree(folder / bench / corner, kept, ignore=shutil.ignore_patterns("cosim*"))
    if (folder / "values.csv").exists():
        shutil.copy(folder / "values.csv", OUT / f"{bench}.{corner}.csv")
    return done.returncode, seconds


# RESULTS FROM THE KEPT LOGS
def read(bench, corner):
    log = OUT / f"{bench}.{corner}.log"
    if not log.exists():
        return [], ["the run has no log"]
    printed = log.read_text()
    netlists = {}
    values = OUT / f"{bench}.{corner}.csv"
    if values.exists():
        with open(values, newline="") as handle:
            netlists = {entry["row"]: entry["netlist"] for entry in csv.DictReader(handle)}

    rows = []
    for line in printed.splitlines():
        match = VERDICT.match(line.strip())
        if match and match.group(5) == corner:
            name, status, figure, limit = match.group(1, 2, 3, 4)
            rows.append((name, figure, limit, status, netlists.get(name, "unknown")))
    trouble = []
    if "SIGNOFF" in printed or not all(row[3].startswith(("met", "missed")) for row in rows):
        trouble = reasons(printed, OUT / f"{bench}.{corner}" / "run.log")
    return rows, trouble


def reasons(printed, log):
    lines = [line for line in printed.splitlines() if line.startswith("SIGNOFF") or "void" in line]
    if log.exists():
        lines += [line for line in log.read_text(errors="replace").splitlines() if TROUBLE.search(line)]
    unique = list(dict.fromkeys(line.strip() for line in lines if line.strip()))
    return unique[:4] or ["no reason printed"]


def collect():
    table = []
    problems = []
    netlists = set()
    for bench, blocks in BENCHES.items():
        for corner in CORNERS:
            rows, trouble = read(bench, corner)
            for row, figure, limit, status, netlist in rows:
                table.append((blocks, bench, corner, row, figure, status))
                netlists.add(netlist)
                if status.startswith("missed"):
                    problems.append(f"``{bench}`` at ``{corner}``: row ``{row}`` {status}, "
                                    f"{figure} against {limit}. {NOTES.get(row, '')}".rstrip())
            if trouble:
                if not rows:
                    table.append((blocks, bench, corner, "(run)", "none", "failed"))
                problems.append(f"``{bench}`` at ``{corner}``: the run failed "
                                f"(``build/crossings/{bench}.{corner}.log``): " + " / ".join(trouble))
            elif not rows:
                table.append((blocks, bench, corner, "(none)", "none", "no row at this crossing"))
                problems.append(f"``{bench}`` at ``{corner}``: no row judges the bench at this crossing.")
    return table, problems, netlists


# DOCUMENT
def corner_table():
    corners = {corner["name"]: corner for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]}
    lines = [
        "=====================  ===  ========  =====  ========  ========",
        "crossing               MOS  AVDD (V)  T (C)  passives  rail (V)",
        "=====================  ===  ========  =====  ========  ========",
    ]
    for name in CORNERS:
        corner = corners[name]
        passives = "/".join(dict.fromkeys(corner.get(key, "typ") for key in ("res", "cap", "hbt")))
        rail = corner.get("params", {}).get("vrail", "")
        lines.append(f"{name:<21}  {corner['process']:<3}  {corner['vdd']:<8}  {corner['temp']:<5}  "
                     f"{passives:<8}  {rail}")
    lines.append(lines[0])
    return lines


def result_table(table):
    header = ("block", "bench", "crossing", "row", "figure", "verdict")
    cells = [header] + table
    widths = [max(len(line[column]) for line in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{text:<{width}}" for text, width in zip(header, widths)).rstrip(), rule]
    for line in table:
        lines.append("  ".join(f"{text:<{width}}" for text, width in zip(line, widths)).rstrip())
    lines.append(rule)
    return lines


def write(table, problems, netlists):
    sources = " and ".join(sorted(netlists)) or "no"
    lines = [
        "Corner crossings",
        "================",
        "",
        "The sign-off corners pair slow MOS with the 3.0 V rail and fast MOS with 1.32 V, and move",
        "the passives with the transistors. The crossings below are the combinations of the",
        "specification's ranges that those corners leave out.",
        "",
    ]
    lines += corner_table()
    lines += [
        "",
        "Each block's shortest bench was run once at every crossing by ``make crossings``, which runs",
        "``scripts/crossings.py``. The script calls ``signoff sim crossings/crossings.toml BENCH",
        "--corner CROSSING --samples 0`` for each bench and crossing, one run at a time, and writes",
        "this file from the runs' logs in ``build/crossings``. The devices are nominal, with no",
        f"mismatch sample, and every figure is from the {sources} netlists, as the tool reports them.",
        "Each verdict is the sign-off tool's own for that row at that crossing. None of these runs",
        "is a sign-off.",
        "",
    ]
    lines += result_table(table)
    lines += [
        "",
        "The rows ``backend_codes``, ``backend_strobe`` and ``trim_dac_monotonic_crossings`` are",
        "defined in ``crossings/crossings.toml``. The back end has no bench in the sign-off",
        "configuration, and its deck sets its inputs for an ideal 1.5625 mV LSB without trim, so its",
        "code error is held to the 8 LSB of the untrimmed conversion row. The sign-off trim DAC row is",
        "taken at tt with mismatch samples, so the crossings hold the nominal DAC to the same bar.",
        "The noise figure is an estimate from ``.noise`` referred to the shunt, as in the sign-off row.",
        "",
        "Misses and failed runs",
        "----------------------",
        "",
    ]
    if problems:
        lines += [f"- {problem}" for problem in problems]
    else:
        lines.append("Every row was met at every crossing.")
    lines.append("")
    DOC.write_text("\n".join(lines))


# MAIN
# With --doc, only this file is written again, from the logs of the last runs
def main():
    OUT.mkdir(parents=True, exist_ok=True)
    if "--doc" not in sys.argv[1:]:
        start = time.monotonic()
        for bench in BENCHES:
            for corner in CORNERS:
                print(f"crossings: {bench} at {corner}", flush=True)
                code, seconds = run(bench, corner)
                print(f"crossings: {bench} at {corner} took {seconds:.0f} s, exit {code}", flush=True)
        print(f"crossings: {len(BENCHES) * len(CORNERS)} runs in {(time.monotonic() - start) / 60:.1f} min")
    table, problems, netlists = collect()
    write(table, problems, netlists)
    print(f"crossings: {len(table)} rows, {len(problems)} misses or failed runs, written to {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
