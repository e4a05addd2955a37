#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# results.py    results and run-time tables from one sign-off run
# ----------------------------------------------------------------------------
"""Writes the results table and the run-time table of README.md and doc/datasheet.md from the run folders that
`signoff run` leaves, so that the documents cannot drift from the run that they name.

    python3 doc/results.py RUN_LABEL build/signoff/measureskew build/signoff/skew_core

RUN_LABEL names the run in the text (for example "the clean-clone run of commit abc1234 on 2026-12-21"). The
tables go between the marker lines `<!-- results: NAME -->` and `<!-- end of results -->` of each document.
"""

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DOCUMENTS = [ROOT / "README.md", ROOT / "doc" / "datasheet.md"]
CORNERS = ("typical", "slow", "fast")
# What each row simulated. signoff's values.csv says "schematic" for a detector run in which some blocks are
# schematics, and both configurations simulate skew_core from its extracted layout, so the words are set here.
SOURCES = {"logic_bench": "RTL and model", "logic_reset": "RTL", "flow_violations": "routed netlist",
           "flow_slack_slow": "routed netlist", "flow_slack_fast": "routed netlist",
           "model": "model against extracted core"}
DETECTOR = "extracted core"


def source(row, netlist):
    if netlist not in ("schematic", "layout", "extracted", "configured"):
        raise Missing(f"values.csv names an unknown netlist {netlist!r} for row {row}")
    return SOURCES.get(row, DETECTOR)


class Missing(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def limits(configuration):
    """The [[spec]] rows of a configuration's limits file, in order."""
    text = (ROOT / configuration).read_text()
    include = tomllib.loads(text).get("include")
    if not include:
        raise Missing(f"{configuration} includes no limits file")
    return tomllib.loads((ROOT / include).read_text())["spec"]


def values(run):
    """{row: [(where, value, netlist)]} from a run folder's spec/values.csv."""
    table = Path(run) / "spec" / "values.csv"
    if not table.is_file():
        raise Missing(f"{table} is missing, so the run named has no figures to write")
    rows = defaultdict(list)
    with table.open() as handle:
        for record in csv.DictReader(handle):
            if set(record) < {"row", "where", "value", "netlist"}:
                raise Missing(f"{table} lacks the columns row, where, value and netlist")
            if record["value"] in ("", None):
                continue
            rows[record["row"]].append((record["where"], float(record["value"]), record["netlist"]))
    return rows


def pending():
    """Keys of the open items."""
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {line.split()[0] for line in lines if line.strip() and not line.startswith("#")}


# ----------------------------------------------------------------------------
# Results table
# ----------------------------------------------------------------------------

def sentence(text):
    return text[:1].upper() + text[1:]


def number(value):
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.1f}"


def result_rows(name, spec_rows, figures, open_items):
    lines = ["| Row | Limit | Worst | Where | Range | Status |", "|---|---|---|---|---|---|"]
    for spec in spec_rows:
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        bound = f"at most {spec['max']:g}{unit}" if "max" in spec else f"at least {spec['min']:g}{unit}"
        found = figures.get(spec["name"], [])
        key = f"{name}:spec:{spec['name']}"
        if not found:
            status = "not measured, on the open items" if key in open_items else "not measured"
            lines.append(f"| {sentence(spec['about'])} | {bound} | | | | {status} |")
            continue
        worst = (max if "max" in spec else min)(found, key=lambda item: item[1])
        least, greatest = min(item[1] for item in found), max(item[1] for item in found)
        held = worst[1] <= spec["max"] if "max" in spec else worst[1] >= spec["min"]
        kinds = ", ".join(sorted({source(spec["name"], item[2]) for item in found}))
        status = "met" if held else "missed"
        if spec.get("stretch"):
            status += ", stretch"
        elif not held and key in open_items:
            status += ", on the open items"
        spread = number(least) if least == greatest else f"{number(least)} to {number(greatest)}"
        lines.append(f"| {sentence(spec['about'])} | {bound} | {number(worst[1])}{unit} | {worst[0]} | {spread} | "
                     f"{status} ({kinds}) |")
    return lines


def characteristic_rows(spec_rows, figures):
    """Least, typical-corner and greatest figure of each row over its corners and conditions, with its source."""
    lines = ["| Characteristic | Least | Typical | Greatest | Limit | Source |", "|---|---|---|---|---|---|"]
    for spec in spec_rows:
        found = figures.get(spec["name"], [])
        if not found:
            continue
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        bound = f"{'at most' if 'max' in spec else 'at least'} {spec.get('max', spec.get('min')):g}{unit}"
        typical = [value for where, value, _ in found if where.startswith("typical")]
        worst = max if "max" in spec else min
        middle = number(worst(typical)) if typical else ""
        kinds = ", ".join(sorted({source(spec["name"], item[2]) for item in found}))
        if spec.get("stretch"):
            bound += " (stretch)"
        lines.append(f"| {sentence(spec['about'])} | {number(min(item[1] for item in found))} | {middle} | "
                     f"{number(max(item[1] for item in found))} | {bound} | {kinds} |")
    return lines


# ----------------------------------------------------------------------------
# Figures of each corner, from the benches' own logs
# ----------------------------------------------------------------------------

# (bench, figure, label) of the datasheet's corner table; a corner with several runs lists them in folder order
CORNER_FIGURES = [
    ("function", "latency_ps", "Latency, DQS pin to a settled `lead` (ps)"),
    ("offset", "after_lag_ps", "Flip point after a lag, in-phase and out-of-phase (ps)"),
    ("offset", "after_lead_ps", "Flip point after a lead, in-phase and out-of-phase (ps)"),
    ("offset", "hysteresis_ps", "After a lead less after a lag, in-phase and out-of-phase (ps)"),
    ("offset", "settle_ps", "Move of the flip point over 25 ns after the warm-up, in-phase and out-of-phase (ps)"),
    ("ripple", "shift_ps", "Offset shift under ripple, in-phase and out-of-phase (ps)"),
    ("wakeup", "valid_ns", "Power-down release to only correct decisions, -5 and +5 ps (ns)"),
    ("startup", "bias_ns", "Bias start-up (ns)"),
    ("noise", "jitter_ps", "Timing noise estimate (ps rms)"),
    ("model", "model_offset_ps", "Model offset, in-phase and out-of-phase (ps)"),
    ("model", "transistor_offset_ps", "Transistor offset found by the model bench, in-phase and out-of-phase (ps)"),
    ("model", "offset_error_ps", "Model against transistors, in-phase and out-of-phase (ps)"),
]


def logged(folder):
    """name = number lines of one simulation's log (a deck's run.log or a command's command.log)."""
    found = {}
    for name in ("run.log", "command.log"):
        log = folder / name
        if log.is_file():
            for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log.read_text()):
                found[match[1]] = float(match[2])
    return found


def corner_rows(run):
    lines = ["| Figure | Typical | Slow | Fast |", "|---|---|---|---|"]
    for bench, figure, label in CORNER_FIGURES:
        cells = []
        for corner in CORNERS:
            folders = sorted(folder for folder in (Path(run) / "spec" / bench).glob(f"{corner}*/")
                             if "_sample_" not in folder.name)
            found = [logged(folder).get(figure) for folder in folders]
            if not found or None in found:
                raise Missing(f"{bench} printed no {figure} at the {corner} corner in {run}")
            cells.append(", ".join(number(value) for value in found))
        lines.append(f"| {label} | {' | '.join(cells)} |")
    return lines


def sample_rows(run):
    """Spread of the mismatch samples of each mode."""
    lines = ["| Mode | Samples with a figure | Offset sigma (ps) | Offset, least and greatest (ps) | "
             "After a lead less after a lag, least and greatest (ps) |", "|---|---|---|---|---|"]
    for flip, mode in ((0, "in-phase"), (1, "out-of-phase")):
        folders = sorted((Path(run) / "spec" / "offset").glob(f"typical_flip_{flip}*_sample_*/"))
        if not folders:
            raise Missing(f"{run} holds no mismatch sample of the {mode} mode")
        figures = [logged(folder) for folder in folders]
        offsets = [found["offset_ps"] for found in figures if "hysteresis_ps" in found]
        hysteresis = [found["hysteresis_ps"] for found in figures if "hysteresis_ps" in found]
        if len(offsets) < 2:
            raise Missing(f"fewer than two {mode} samples gave a figure in {run}")
        mean = sum(offsets) / len(offsets)
        sigma = (sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1)) ** 0.5
        lines.append(f"| {mode} | {len(offsets)} of {len(folders)} | {number(sigma)} | {number(min(offsets))}, "
                     f"{number(max(offsets))} | {number(min(hysteresis))}, {number(max(hysteresis))} |")
    return lines


# ----------------------------------------------------------------------------
# Run times
# ----------------------------------------------------------------------------

def run_folders(run):
    """Each folder that holds one simulation of a bench, with the bench's name and its corner."""
    for marker in sorted(Path(run).rglob("*")):
        if marker.name not in ("run.sp", "command.log.cmd") or marker.parent.parent.parent.name != "spec":
            continue
        folder = marker.parent
        parts = folder.relative_to(run).parts
        bench = folder.parent.name + (" (fault)" if "faults" in parts or "fault" in parts else "")
        corner = folder.name.split("_")[0]
        yield bench, corner, "_sample_" in folder.name, folder


def seconds(folder):
    """Wall time of one simulation from the first to the last file time in its folder; each runs one thread."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    times.append(folder.stat().st_mtime)
    return max(times) - min(times)


def time_rows(runs):
    table = defaultdict(lambda: defaultdict(float))
    counts = defaultdict(int)
    for run in runs:
        for bench, corner, sample, folder in run_folders(run):
            column = "samples" if sample else corner
            table[bench][column] += seconds(folder)
            counts[bench] += 1
    if not table:
        raise Missing("no simulation folder was found under the runs named")
    lines = ["| Bench | Simulations | Typical (s) | Slow (s) | Fast (s) | Samples (s) | CPU minutes |",
             "|---|---|---|---|---|---|---|"]
    total = 0.0
    for bench in sorted(table):
        cells = [f"{table[bench][column]:.0f}" if column in table[bench] else "" for column in (*CORNERS, "samples")]
        minutes = sum(table[bench].values()) / 60
        total += minutes
        lines.append(f"| `{bench}` | {counts[bench]} | {' | '.join(cells)} | {minutes:.1f} |")
    lines.append(f"| all | {sum(counts.values())} | | | | | {total:.1f} |")
    return lines


# ----------------------------------------------------------------------------
# Documents
# ----------------------------------------------------------------------------

def replace(text, name, lines):
    pattern = re.compile(rf"(<!-- results: {name} -->\n).*?(<!-- end of results -->)", re.S)
    if not pattern.search(text):
        return text, False
    return pattern.sub(lambda match: match[1] + "\n".join(lines) + "\n" + match[2], text), True


def main(argv):
    if len(argv) < 3:
        print("usage: results.py RUN_LABEL RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    label, runs = argv[1], [Path(folder) for folder in argv[2:]]
    try:
        open_items = pending()
        blocks = {"run": [f"The figures below come from {label}."]}
        rows, characteristics = [], []
        for run in runs:
            spec_rows, figures = limits(f"signoff/{run.name}.toml"), values(run)
            rows += result_rows(run.name, spec_rows, figures, open_items)[0 if not rows else 2:]
            characteristics += characteristic_rows(spec_rows, figures)[0 if not characteristics else 2:]
        blocks["rows"] = rows
        blocks["characteristics"] = characteristics
        blocks["corners"] = corner_rows(runs[0])
        blocks["samples"] = sample_rows(runs[0])
        blocks["times"] = time_rows(runs)
    except (Missing, OSError, KeyError, ValueError) as failure:
        print(f"results: {failure}", file=sys.stderr)
        return 1
    for document in DOCUMENTS:
        text, written = document.read_text(), False
        for name, lines in blocks.items():
            text, done = replace(text, name, lines)
            written |= done
        if written:
            document.write_text(text)
            print(f"results: wrote {document.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
