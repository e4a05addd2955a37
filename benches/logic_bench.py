#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic_bench.py    sequencer bench and reset test in Icarus
# ----------------------------------------------------------------------------
"""Compiles the sequencer and the detector model with each Icarus bench, runs it, and prints its figure.

    python3 benches/logic_bench.py [FOLDER]     (the signoff command bench works in $SIGNOFF_DIR)
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("rtl/sequencer.sv", "model/measureskew.sv")

# bench top level and the figure it prints
BENCHES = (("tb_sequencer", "failures"), ("tb_reset", "unknown_outputs"))


class BenchFailed(Exception):
    pass


def figure(log, name):
    """The count that a finished bench printed as 'name = N'."""
    if not re.search(r"\$finish called", log):
        raise BenchFailed(f"the bench did not reach $finish, so '{name}' is not a result")
    values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
    if len(values) != 1:
        raise BenchFailed(f"the bench printed '{name}' {len(values)} times, where once was expected")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchFailed(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def simulate(top, folder):
    """Compile and run one bench; returns its log."""
    files = [ROOT / "rtl" / f"{top}.sv"] + [ROOT / source for source in SOURCES]
    for path in files:
        if not path.is_file():
            raise BenchFailed(f"{path.relative_to(ROOT)} is missing")
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", top, "-o", str(image)] + [str(path) for path in files],
                              cwd=folder, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchFailed(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / f"{top}.log").write_text(log)
    if ran.returncode != 0:
        raise BenchFailed(f"vvp stopped {top} with exit code {ran.returncode}:\n{log[-2000:]}")
    return log


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    for top, name in BENCHES:
        try:
            value = figure(simulate(top, folder), name)
        except BenchFailed as error:
            print(f"logic_bench: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic_bench: {usage.ru_utime + usage.ru_stime:.2f} s CPU in Icarus")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
