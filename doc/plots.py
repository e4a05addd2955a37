#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py    datasheet plots from one sign-off run
# ----------------------------------------------------------------------------
"""Draws the datasheet's plots from the run folder of `signoff run signoff/measureskew.toml`:

    doc/decision_rate.png   share of wrong decisions against skew at each corner, from the model with its noise
    doc/wakeup.png          supply current, vref, strobe and the captured decision after power-down release
    doc/offset_samples.png  flip point of each mismatch sample, both modes

    python3 doc/plots.py build/signoff/measureskew

It exits non-zero when a file that a plot needs is missing or cannot be read.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typical", "slow", "fast")
MODES = {0: "in-phase", 1: "out-of-phase"}
SIZE = (6.4, 3.6)


class Missing(Exception):
    pass


def folders(run, bench):
    found = sorted((Path(run) / "spec" / bench).glob("*/"))
    if not found:
        raise Missing(f"{Path(run) / 'spec' / bench} holds no run")
    return found


def figures(log):
    """name = number lines of a bench log."""
    if not log.is_file():
        raise Missing(f"{log} is missing")
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log.read_text())}


def table(path, columns):
    """Rows of a whitespace-separated numeric file, at least columns wide."""
    if not path.is_file():
        raise Missing(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        words = line.replace(",", " ").split()
        if not words or not re.match(r"^[-+0-9.]", words[0]):
            continue
        values = [float(word) for word in words]
        if len(values) < columns:
            raise Missing(f"{path} has a row of {len(values)} columns, not {columns}")
        rows.append(values)
    if not rows:
        raise Missing(f"{path} has no rows")
    return rows


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def decision_rate(run, target):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]), sharey=True)
    for folder in folders(run, "model"):
        corner = folder.name.split("_")[0]
        flip = int(float(re.search(r"flip_([0-9.]+)", folder.name)[1]))
        rows = table(folder / "model" / "decision_rate.csv", 2)
        axes[flip].semilogy([row[0] for row in rows], [max(row[1], 1e-4) for row in rows], marker=".", label=corner)
    for flip, axis in enumerate(axes):
        axis.set_title(MODES[flip])
        axis.set_xlabel("skew (ps)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
    axes[0].set_ylabel("wrong decisions (share, none drawn at 1e-4)")
    figure.suptitle("Wrong-decision rate against skew (model with its noise)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def wakeup(run, target):
    chosen = [folder for folder in folders(run, "wakeup") if folder.name.startswith("slow") and "-5" in folder.name]
    if not chosen:
        raise Missing("no wakeup run at the slow corner and -5 ps")
    rows = table(chosen[0] / "wakeup.csv", 8)
    time = [row[0] * 1e9 for row in rows]
    figure, axes = plt.subplots(3, 1, figsize=(SIZE[0], SIZE[1] * 1.6), sharex=True)
    axes[0].plot(time, [row[1] * 1e3 for row in rows])
    axes[0].set_ylabel("vdda current (mA)")
    axes[1].plot(time, [row[3] for row in rows])
    axes[1].set_ylabel("vref (V)")
    axes[2].plot(time, [row[5] for row in rows], label="strobe", linewidth=0.6)
    axes[2].plot(time, [row[7] for row in rows], label="captured lead")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time from the start of the run (ns), pd falls at 1 ns")
    axes[2].legend(loc="upper right")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.suptitle("Wake-up at the slow corner, -5 ps, out-of-phase (extracted core)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def offset_samples(run, target):
    samples = {0: [], 1: []}
    for folder in folders(run, "offset"):
        if "_sample_" not in folder.name:
            continue
        flip = int(float(re.search(r"flip_([0-9.]+)", folder.name)[1]))
        found = figures(folder / "command.log")
        if "offset_ps" not in found:
            raise Missing(f"{folder} printed no offset_ps")
        # a sample whose search failed prints a failing offset and no hysteresis, and is left out here
        if "hysteresis_ps" in found:
            samples[flip].append(found["offset_ps"])
    if not samples[0] or not samples[1]:
        raise Missing("the run holds no mismatch samples of one mode")
    figure, axis = plt.subplots(figsize=SIZE)
    for flip, values in samples.items():
        axis.plot(sorted(values), [(index + 0.5) / len(values) for index in range(len(values))], marker="o",
                  linestyle="", label=f"{MODES[flip]}, {len(values)} samples")
    axis.set_xlabel("flip point (ps)")
    axis.set_ylabel("cumulative share")
    axis.grid(True, alpha=0.3)
    axis.legend()
    axis.set_title("Offset of the mismatch samples at typical (extracted core)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv):
    if len(argv) != 2:
        print("usage: plots.py RUN_FOLDER", file=sys.stderr)
        return 2
    run = Path(argv[1])
    try:
        decision_rate(run, ROOT / "doc" / "decision_rate.png")
        wakeup(run, ROOT / "doc" / "wakeup.png")
        offset_samples(run, ROOT / "doc" / "offset_samples.png")
    except (Missing, OSError, ValueError, TypeError) as failure:
        print(f"plots: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
