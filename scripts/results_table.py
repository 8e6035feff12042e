"""Writes the results table of a sign-off run as reStructuredText, a row a specification row.

Usage: python3 scripts/results_table.py [SIGNOFF_FOLDER]   (default build/signoff/kirshunt)
Each cell is the worst value at that corner over its runs, with the count of runs that gave a
figure where there are several, and the count of runs that stopped on a too small timestep.
"""
import csv
import json
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def rows():
    found = []
    for name in ("signoff/kirshunt.limits.toml", "signoff/kirshunt.toml"):
        found += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    return found


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def stopped_runs(spec, bench, corner):
    count = 0
    for folder in (spec / bench).glob(f"{corner}*"):
        if folder.name != corner and not folder.name.startswith(corner + "_"):
            continue
        for log in ("command.log", "run.log"):
            path = folder / log
            if path.exists() and "Timestep too small" in path.read_text(errors="replace"):
                count += 1
                break
    return count


def cell(values, row, stopped):
    if not values:
        text = "no figure"
    else:
        worst = min(values) if "min" in row and "max" not in row else max(values, key=abs) if "max" in row and "min" in row else max(values)
        text = f"{worst:.4g}"
        if len(values) > 1:
            text += f" (worst of {len(values)})"
    if stopped:
        text += f", {stopped} stopped"
    return text


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "kirshunt")
    spec = folder / "spec"
    report = json.loads((folder / "report.json").read_text())
    status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    values = {}
    netlist = {}
    with open(spec / "values.csv") as table:
        for line in csv.DictReader(table):
            corner = line["where"].split()[0]
            values.setdefault((line["row"], corner), []).append(float(line["value"]))
            netlist[line["row"]] = line["netlist"]

    header = ["row", "limit"] + CORNERS + ["status"]
    lines = []
    for row in rows():
        bench = row["figure"].split(".")[0]
        cells = [cell(values.get((row["name"], corner), []), row, stopped_runs(spec, bench, corner))
                 if corner in row.get("corners", CORNERS) else "" for corner in CORNERS]
        state = status.get(row["name"], "not judged")
        if row.get("stretch"):
            state = "stretch, " + state
        lines.append([row["name"], limit(row)] + cells + [f"{state}, {netlist.get(row['name'], 'no figure')}"])

    widths = [max(len(str(entry[column])) for entry in [header] + lines) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    print(rule)
    print("  ".join(name.ljust(width) for name, width in zip(header, widths)))
    print(rule)
    for entry in lines:
        print("  ".join(str(value).ljust(width) for value, width in zip(entry, widths)))
    print(rule)


if __name__ == "__main__":
    main()
