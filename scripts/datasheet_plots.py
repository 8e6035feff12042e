"""Draws the datasheet's plots (doc/datasheet_*.png) from the run folders of a sign-off run.

Usage: python3 scripts/datasheet_plots.py [SIGNOFF_FOLDER]   (default build/signoff/kirshunt)
A plot whose runs are missing is not drawn, and the script says so and exits non-zero.
"""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
TIMESTEP = "Timestep too small"


def log_text(folder):
    log = folder / "command.log"
    return log.read_text(errors="replace") if log.exists() else None


def save(figure, name):
    path = ROOT / "doc" / f"datasheet_{name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


# TRANSFER AFTER TRIM
def transfer(spec):
    text = log_text(spec / "transfer" / "tt")
    found = re.findall(r"transfer: (\S+) mA gives code (\d+), ideal (\d+)", text or "")
    if not found or "error_lsb = " not in text:
        return "the transfer run at tt gave no complete record"
    current = np.array([float(value) for value, _, _ in found])
    codes = np.array([int(value) for _, value, _ in found])
    ideal = np.array([int(value) for _, _, value in found])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(current, codes, "o-", ms=3)
    upper.set_ylabel("code")
    upper.grid(alpha=0.3)
    lower.stem(current, codes - ideal)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("shunt current (mA)")
    lower.set_ylim(-2, 2)
    lower.grid(alpha=0.3)
    upper.set_title("Trimmed transfer at tt, extracted amplifier")
    save(figure, "transfer")


# OFFSET AFTER TRIM
def offset(spec):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    stopped, drawn = 0, 0
    for position, corner in enumerate(["tt", "ss_cold", "ff_hot"]):
        for folder in sorted((spec / "trim").glob(f"{corner}_*")):
            text = log_text(folder) or ""
            vdd = float(re.search(r"vdd_([0-9.]+)", folder.name).group(1))
            x = position + {1.08: -0.2, 1.2: 0.0, 1.32: 0.2}[vdd]
            value = re.search(r"trim: signed offset (\S+) uV", text)
            if value:
                axes.plot(x, float(value.group(1)), "o", ms=3, color=COLOURS[corner])
                drawn += 1
            elif TIMESTEP in text:
                axes.plot(x, 0, "x", ms=4, color="grey")
                stopped += 1
    if not drawn:
        plt.close(figure)
        return "no trim run gave an offset"
    axes.axhline(200, color="k", lw=0.8)
    axes.axhline(-200, color="k", lw=0.8)
    axes.set_xticks([0, 1, 2], ["tt", "ss_cold", "ff_hot"])
    axes.set_ylabel("offset at the shunt (uV)")
    axes.set_title(f"Offset after trim, 1.08 / 1.2 / 1.32 V, 10 samples ({stopped} stopped runs as x)")
    axes.grid(alpha=0.3)
    save(figure, "offset")


# NOISE DENSITY
def noise(spec):
    figure, axes = plt.subplots(figsize=(6, 3.5))
    drawn = 0
    for corner in CORNERS:
        path = spec / "noise" / corner / "noise_density.txt"
        if path.exists():
            data = np.loadtxt(path)
            axes.loglog(data[:, 0], data[:, 1] * 1e9, label=corner, color=COLOURS[corner])
            drawn += 1
    if drawn != len(CORNERS):
        plt.close(figure)
        return f"noise densities found at {drawn} of {len(CORNERS)} corners"
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/rtHz)")
    axes.set_title("Noise at the shunt, tracking, extracted amplifier")
    axes.grid(alpha=0.3, which="both")
    axes.legend()
    save(figure, "noise")


# LOOP GAINS
def loops(spec):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    drawn = 0
    for corner in CORNERS:
        for name, style in (("loop_track1_dm1.txt", "-"), ("loop_track1_dm0.txt", ":")):
            path = spec / "loops" / corner / name
            if not path.exists():
                continue
            data = np.loadtxt(path)
            label = f"{corner}, {'differential' if 'dm1' in name else 'common mode'}"
            gain.semilogx(data[:, 0], data[:, 1], style, color=COLOURS[corner], label=label)
            phase.semilogx(data[:, 2], data[:, 3], style, color=COLOURS[corner])
            drawn += 1
    if drawn != 2 * len(CORNERS):
        plt.close(figure)
        return f"loop gains found for {drawn} of {2 * len(CORNERS)} loops"
    gain.axhline(0, color="k", lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-40, 80)
    gain.legend(fontsize=6, ncol=2)
    gain.grid(alpha=0.3)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3)
    gain.set_title("Amplifier loops while tracking, extracted amplifier")
    save(figure, "loops")


def main():
    spec = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "kirshunt") / "spec"
    missing = [f"{plot.__name__}: {reason}" for plot in (transfer, offset, noise, loops) if (reason := plot(spec))]
    for line in missing:
        print(f"not drawn, {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
