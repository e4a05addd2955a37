#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# demo.py    polarity decisions printed as lead or lag
# ----------------------------------------------------------------------------
"""Reads what `signoff sim ... polarity` prints and writes each captured decision as lead or lag, with its skew
and mode. Exits non-zero when a line cannot be read or no decision was printed."""

import re
import sys

LINE = re.compile(r"^polarity (\w+) (.*?): (.*)$")
MODES = {0: "in-phase", 1: "out-of-phase"}


def decisions(text, vccd):
    """(corner, skew_ps, flip, [lead, ...], errors) for each polarity line of signoff's output."""
    found = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        corner, where, figures = match.groups()
        settings = dict(word.split("=") for word in where.split())
        values = dict(word.split("=") for word in figures.replace(",", " ").split())
        captured = [values[f"q{index}"] for index in range(1, 5)]
        leads = [float(value) > vccd[corner] / 2 for value in captured]
        found.append((corner, float(settings["skew_ps"]), int(float(settings["flip"])), leads,
                      int(float(values["errors"]))))
    return found


def main():
    text = sys.stdin.read()
    sys.stdout.write(text)
    try:
        found = decisions(text, {"typical": 1.80, "slow": 1.62, "fast": 1.98})
    except (KeyError, ValueError) as failure:
        print(f"demo: a polarity line could not be read ({failure})", file=sys.stderr)
        return 1
    if not found:
        print("demo: signoff printed no polarity decision", file=sys.stderr)
        return 1
    print()
    print(f"{'corner':8} {'skew':>8}  {'mode':13} decisions on four strobes    expected  wrong")
    for corner, skew, flip, leads, errors in sorted(found, key=lambda item: (item[2], item[1])):
        words = " ".join("lead" if lead else "lag " for lead in leads)
        expected = "lead" if skew < 0 else "lag"
        print(f"{corner:8} {skew:+7.1f}ps  {MODES[flip]:13} {words:28} {expected:8}  {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
