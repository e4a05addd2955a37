#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_op.py    fails a bench run whose operating point failed
# ----------------------------------------------------------------------------
"""Run after each run of a deck (signoff's post). ngspice goes on into the transient from an unsolved
state when gmin and source stepping both fail, and such a run's decisions are numerical noise."""

import os
import re
import sys
from pathlib import Path

FAILED = re.compile(r"source stepping failed|Transient op started|Transient op failed")


def failure(text):
    """The first line of a log that shows a failed operating point, or None."""
    for line in text.splitlines():
        if FAILED.search(line):
            return line.strip()
    return None


def main(argv):
    log = Path(argv[1] if len(argv) > 1 else Path(os.environ["SIGNOFF_DIR"]) / "run.log")
    if not log.is_file():
        print(f"check_op: there is no log at {log}", file=sys.stderr)
        return 1
    if line := failure(log.read_text(errors="replace")):
        print(f"check_op: the operating point failed ({line}), so the run is void", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
