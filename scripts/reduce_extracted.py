"""Generates build/extracted/amp_reduced.spice from build/extracted/amp.spice (signoff extract).

The output is generated and is not committed: run `make extract` after a change of the layout.
Parallel fingers become one instance with ng fingers, devices wholly on the supplies are
dropped, and every capacitor and resistor is kept.
"""

import argparse
import collections
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCE = ROOT / "build" / "extracted" / "amp.spice"
TARGET = ROOT / "build" / "extracted" / "amp_reduced.spice"
SUPPLIES = ("AVDD", "AVSS")
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_[np]mos$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
JUNCTIONS = ("as", "ad", "ps", "pd")
SUMMED = ("w", "ng", *JUNCTIONS)


class ReductionError(ValueError):
    """A line of the extracted netlist that the reduction cannot read."""


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ReductionError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def spice(number, unit=""):
    scale = {"u": 1e-6, "p": 1e-12}.get(unit, 1.0)
    return f"{number / scale:.9g}{unit}"


def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first physical line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise ReductionError(f"line {number}: a continuation with nothing to continue")
            lines[-1][1] += " " + line[1:].strip()
        elif line.strip():
            lines.append([number, line.strip()])
    return lines


def read_mos(number, line):
    """Name, nets (d g s b), model and parameters of a kit transistor, or None for any other line."""
    words = line.split()
    if words[0][0] not in "xXmM":
        return None
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if first < 2 or not MOS_MODEL.match(words[first - 1]):
        return None
    nets, model = words[1:first - 1], words[first - 1]
    if len(nets) != 4:
        raise ReductionError(f"line {number}: {model} with {len(nets)} nets: {line}")
    parameters = {}
    for word in words[first:]:
        key, _, text = word.partition("=")
        if not key or not text:
            raise ReductionError(f"line {number}: parameter {word!r}: {line}")
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ReductionError(f"line {number}: {model} without {key}: {line}")
    try:
        numbers = {key: value(text) for key, text in parameters.items()}
    except ReductionError as error:
        raise ReductionError(f"line {number}: {error}: {line}") from None
    return {"name": words[0], "nets": nets, "model": model, "numbers": numbers, "line": number}


def merge_key(device):
    """Fingers merge when model, gate, bulk, the source and drain pair, l, finger width and other parameters agree."""
    drain, gate, source, bulk = device["nets"]
    numbers = device["numbers"]
    fingers = numbers.get("ng", 1.0)
    others = tuple(sorted((key, f"{number:.6g}") for key, number in numbers.items() if key not in SUMMED))
    return (device["model"].lower(), gate, bulk, tuple(sorted({drain, source})), f"{numbers['w'] / fingers:.6g}", others)


def merge(fingers):
    """One device for a group of parallel fingers, each junction added on the side that it sits on.

    The drain is the net on which most fingers have their drain, and the first finger decides a tie.
    """
    ends = collections.Counter(finger["nets"][0] for finger in fingers)
    first = fingers[0]["nets"]
    drain = max(ends, key=lambda net: (ends[net], net == first[0]))
    source = first[2] if first[0] == drain else first[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    for finger in fingers:
        numbers = finger["numbers"]
        same = finger["nets"][0] == drain
        totals["w"] += numbers["w"]
        totals["ng"] += numbers.get("ng", 1.0)
        totals["ad"] += numbers.get("ad" if same else "as", 0.0)
        totals["as"] += numbers.get("as" if same else "ad", 0.0)
        totals["pd"] += numbers.get("pd" if same else "ps", 0.0)
        totals["ps"] += numbers.get("ps" if same else "pd", 0.0)
    numbers = dict(fingers[0]["numbers"], **totals)
    return {"nets": [drain, first[1], source, first[3]], "model": fingers[0]["model"], "numbers": numbers,
            "count": len(fingers)}


def reduce_netlist(text, supplies=SUPPLIES):
    """The reduced netlist, and the counts of transistors before, after and dropped."""
    rails = {net.lower() for net in supplies}
    lines = logical_lines(text)
    kept, groups, alone = [], collections.defaultdict(list), []
    found = dropped = 0
    for number, line in lines:
        device = read_mos(number, line)
        if device is None:
            kept.append(line)
            continue
        found += 1
        if all(net.lower() in rails for net in device["nets"]):
            dropped += 1
            continue
        # A finger with as=0 has its junctions computed by the kit's model card, which a merged
        # device with summed junctions would not do, so it stays on its own.
        if device["numbers"].get("as", 0.0) <= 1e-50:
            alone.append(device)
        else:
            groups[merge_key(device)].append(device)
            kept.append(None)

    merged = [merge(fingers) for fingers in groups.values()]
    merged += [dict(device, count=1) for device in alone]
    names = name_devices(merged)
    body = [device_line(name, device) for name, device in sorted(zip(names, merged))]

    # Transistors are written where the first one stood, everything else in its own place.
    output, placed = [], False
    for line in kept:
        if line is None:
            if not placed:
                output += body
                placed = True
        elif not placed and line.lower().startswith(".ends"):
            output += body
            placed = True
            output.append(line)
        else:
            output.append(line)
    if not placed:
        output += body

    taken = collections.Counter(line.split()[0].lower() for line in output if line[0].isalpha())
    twice = sorted(name for name, count in taken.items() if count > 1)
    if twice:
        raise ReductionError(f"instance names used twice: {', '.join(twice[:5])}")
    return "\n".join(output) + "\n", {"found": found, "written": len(merged), "dropped": dropped}


def name_devices(devices):
    """Names after the gate and the source and drain nets, numbered by size where two devices would share one."""
    bases = []
    for device in devices:
        drain, gate, source, _ = (net.lower() for net in device["nets"])
        bases.append("xm_" + "_".join([gate, *sorted({drain, source})]))
    def size(index):
        numbers = devices[index]["numbers"]
        return (bases[index], devices[index]["model"].lower(), devices[index]["nets"][3].lower(), numbers["w"],
                numbers["l"], numbers.get("ng", 1.0), device_line("", devices[index]))

    order = sorted(range(len(devices)), key=size)
    names, seen = [None] * len(devices), collections.Counter(bases)
    counters = collections.Counter()
    for index in order:
        base = bases[index]
        counters[base] += 1
        names[index] = base if seen[base] == 1 else f"{base}_{counters[base]}"
    return names


def device_line(name, device):
    numbers = device["numbers"]
    words = [name, *device["nets"], device["model"], f"w={spice(numbers['w'], 'u')}", f"l={spice(numbers['l'], 'u')}"]
    if numbers.get("ng", 1.0) != 1.0:
        words.append(f"ng={numbers['ng']:.0f}")
    for key in JUNCTIONS:
        if key in numbers:
            words.append(f"{key}={spice(numbers[key], 'p' if key.startswith('a') else 'u')}")
    words += [f"{key}={spice(number)}" for key, number in numbers.items() if key not in ("w", "l", "ng", *JUNCTIONS)]
    return " ".join(words)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="reduce_extracted.py")
    parser.add_argument("source", nargs="?", type=pathlib.Path, default=SOURCE)
    parser.add_argument("target", nargs="?", type=pathlib.Path, default=TARGET)
    args = parser.parse_args(argv)
    if not args.source.exists():
        print(f"{args.source} is missing (signoff extract signoff/amp.toml amp)", file=sys.stderr)
        return 1
    try:
        text, counts = reduce_netlist(args.source.read_text())
    except ReductionError as error:
        print(f"{args.source}: {error}", file=sys.stderr)
        return 1
    heading = f"* Generated by scripts/reduce_extracted.py from {args.source.name}; do not edit.\n"
    args.target.write_text(heading + text)
    print(f"{args.target}: {counts['found']} transistors to {counts['written']}, {counts['dropped']} on the supplies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
