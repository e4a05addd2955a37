#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# function_stimulus.py    pin waveforms and reads of the function bench
# ----------------------------------------------------------------------------
"""Writes the stimulus of the function benches: lanes 0 and 7 (function_stimulus.inc, in CI) and every lane
(function_lanes_stimulus.inc, make lanes), each in both modes at +20 and -20 ps. In CI the first lane is held
from release through the sequencer's ready and its first vote, which the bench checks."""

import functools
import sys
from pathlib import Path

PERIOD = 2.5e-9
EDGE = 375e-12                 # 0 to 100 %, so 300 ps from 10 to 90 %
FIRST_EDGE = 5e-9              # 50 % crossing of the first DQS rise
PD_RELEASE = 2e-9
WARMUP_STROBES = 24            # 60 ns from release before the first lane
LANE_SETTLE = 11               # after a sel change the newly selected lane settles within 1 ps (slow corner)
STROBES_PER_STEP = 3           # one to settle after flip or skew moves, two read
READ_STROBES = 2
READ_AFTER = 1.0e-9            # capture flop output, read one period and this on
SKEWS_PS = (20.0, -20.0)
LANES = 8
CI_LANES = (0, 7)              # the two ends of the multiplexer, one in each group of four
VOTE_STEP = (0, 0, -20.0)      # in CI, run again after the first lane's steps and held until the vote
VOTE_HOLD = 98                 # strobes to the end of the vote step: decisions 63 to 94 and two to spare
WAKE_STROBES = 64              # sequencer: ready on this strobe after release
VOTE_STROBE = 98               # and vote_valid on this one, for the decisions of strobes 63 to 94
FILES = {CI_LANES: "function_stimulus.inc", tuple(range(LANES)): "function_lanes_stimulus.inc"}


def steps(lanes=CI_LANES):
    """(flip, lane, skew_ps) in the order the bench visits them, lane by lane, with the vote step in CI."""
    plan = [(flip, lane, skew) for lane in lanes for flip in (0, 1) for skew in SKEWS_PS]
    if lanes == CI_LANES:
        plan.insert(2 * len(SKEWS_PS), VOTE_STEP)
    return plan


@functools.lru_cache(maxsize=None)
def schedule(lanes=CI_LANES):
    """The step that each strobe runs, and the strobes read for each step."""
    plan, steps_of, reads = steps(lanes), [], []
    for index, (flip, lane, skew) in enumerate(plan):
        if index == 0:
            steps_of += [0] * WARMUP_STROBES
        if index == 0 or lane != plan[index - 1][1]:
            steps_of += [index] * LANE_SETTLE
        if lanes == CI_LANES and index == 2 * len(SKEWS_PS):
            steps_of += [index] * (VOTE_HOLD - STROBES_PER_STEP - len(steps_of))
        first = len(steps_of)
        steps_of += [index] * STROBES_PER_STEP
        reads.append(list(range(first + STROBES_PER_STEP - READ_STROBES, first + STROBES_PER_STEP)))
    return steps_of, reads


def strobe_step(strobe, lanes=CI_LANES):
    """Index of the step that strobe n belongs to (the strobes after the last run the last step)."""
    steps_of = schedule(lanes)[0]
    return steps_of[min(strobe, len(steps_of) - 1)]


def first_strobe(index, lanes=CI_LANES):
    """The first strobe of step index, after any lane settling."""
    return schedule(lanes)[1][index][0] - (STROBES_PER_STEP - READ_STROBES)


def number(seconds):
    return f"{seconds * 1e12:.3f}p"


def level(high):
    return "{vdd}" if high else "0"


def pwl(name, node, points):
    """A PWL source from (time, high) pairs, each edge a linear ramp centred on its time."""
    words = [f"0 {level(points[0][1])}"]
    previous = points[0][1]
    for time, high in points[1:]:
        if high != previous:
            words.append(f"{number(time - EDGE / 2)} {level(previous)} {number(time + EDGE / 2)} {level(high)}")
            previous = high
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {word}" for word in words]
    lines.append("+ )")
    return lines


def sequencer_checks():
    """Reads of the sequencer at the falling strobe after strobe n of the detector, counted from release: ready
    from strobe 64 on, and vote_valid for strobe 98 alone, with the vote and count of the vote step."""
    lead = VOTE_STEP[2] < 0
    expected = {f"ready_{WAKE_STROBES - 1}": ("ready", False), f"ready_{WAKE_STROBES}": ("ready", True),
                f"valid_{VOTE_STROBE - 1}": ("vote_valid", False), f"valid_{VOTE_STROBE}": ("vote_valid", True),
                f"valid_{VOTE_STROBE + 1}": ("vote_valid", False), f"vote_{VOTE_STROBE}": ("vote", lead)}
    lines, terms = [], []
    for name, (node, high) in expected.items():
        strobe = name.rsplit("_", 1)[1]
        lines.append(f".meas tran {name} find v({node}) when v(strobe)='vdd/2' fall={strobe} td={number(PD_RELEASE)}")
        terms.append(f"({name} < 0.75*vdd ? 1 : 0)" if high else f"({name} > 0.25*vdd ? 1 : 0)")
    lines.append(f".meas tran count_{VOTE_STROBE} find v(count) when v(strobe)='vdd/2' fall={VOTE_STROBE} "
                 f"td={number(PD_RELEASE)}")
    terms.append(f"(abs(count_{VOTE_STROBE}-{32 if lead else 0}) > 0.5 ? 1 : 0)")
    lines.append(".meas tran sequencer_errors param='" + " + ".join(terms) + "'")
    return lines


def generate(lanes=CI_LANES):
    plan = steps(lanes)
    steps_of, reads = schedule(lanes)
    strobes = len(steps_of)
    edges = 2 * strobes + 2
    lines = [f"* {FILES[lanes]}    generated by benches/function_stimulus.py, do not edit", ""]

    # dqs: rises on even edges
    dqs = [(0.0, False)] + [(FIRST_EDGE + edge * PERIOD / 2, edge % 2 == 0) for edge in range(edges)]
    lines += ["* DQS"] + pwl("vdqs", "s_dqs", dqs) + [""]

    # lanes: a falling DQS edge opens the next step, so flip and sel move half a period before its strobe
    for lane in range(LANES):
        flip, selected, skew = plan[0]
        points = [(0.0, bool(flip) if lane == selected else not flip)]
        for edge in range(edges):
            flip, selected, skew = plan[strobe_step((edge + 1) // 2, lanes)]
            dqs_high = edge % 2 == 0
            data = dqs_high != bool(flip)
            points.append((FIRST_EDGE + edge * PERIOD / 2 + skew * 1e-12, data if lane == selected else not data))
        lines += [f"* lane {lane}"] + pwl(f"vdq{lane}", f"s_dq{lane}", points) + [""]

    # static controls
    for bit in range(3):
        points = [(0.0, bool(plan[0][1] >> bit & 1))]
        points += [(FIRST_EDGE + (2 * strobe - 1) * PERIOD / 2, bool(plan[strobe_step(strobe, lanes)][1] >> bit & 1)) for strobe in range(1, strobes)]
        lines += [f"* sel{bit}"] + pwl(f"vsel{bit}", f"sel{bit}", points) + [""]
    points = [(0.0, bool(plan[0][0]))] + [(FIRST_EDGE + (2 * strobe - 1) * PERIOD / 2, bool(plan[strobe_step(strobe, lanes)][0])) for strobe in range(1, strobes)]
    lines += ["* flip"] + pwl("vflip", "flip", points) + [""]
    lines += [f"vpd pd 0 pwl(0 {{vdd}} {number(PD_RELEASE)} {{vdd}} {number(PD_RELEASE + 100e-12)} 0)", ""]

    # reads: the last strobes of each step, expected lead high for a negative skew
    terms = []
    for index, (flip, lane, skew) in enumerate(plan):
        for read, strobe in enumerate(reads[index]):
            name = f"q{index:02d}_{read}"
            when = FIRST_EDGE + (strobe + 1) * PERIOD + READ_AFTER
            lines.append(f".meas tran {name} find v(capq) at={number(when)}")
            terms.append(f"abs({int(skew < 0)}-floor({name}/vccd+0.5))")
    lines.append("")
    for start in range(0, len(terms), 16):
        lines.append(f".meas tran errors{start // 16} param='{' + '.join(terms[start:start + 16])}'")
    parts = [f"errors{part}" for part in range((len(terms) + 15) // 16)]
    if lanes == CI_LANES:
        lines += [""] + sequencer_checks()
        parts.append("sequencer_errors")
    lines.append(".meas tran errors param='" + " + ".join(parts) + "'")

    # timing on the first lane: latency on its first strobe at -20 ps, and the front-end match in both modes
    lead_step, flip_step = plan.index((0, lanes[0], -20.0)), plan.index((1, lanes[0], 20.0))
    lead_edge = FIRST_EDGE + first_strobe(lead_step, lanes) * PERIOD
    flip_edge = FIRST_EDGE + first_strobe(flip_step, lanes) * PERIOD
    lines += ["",
              f".meas tran dqs_cross when v(dqs)='vdd/2' rise={first_strobe(lead_step, lanes) + 1}",
              f".meas tran lead_cross when v(lead)='vdd/2' rise=1 from={number(lead_edge)}",
              ".meas tran latency_ps param='(lead_cross-dqs_cross)*1e12'",
              f".meas tran dq_conv when v(dq_diff)=0 rise=1 from={number(lead_edge - 0.5e-9)}",
              f".meas tran dqs_conv when v(dqs_diff)=0 rise=1 from={number(lead_edge - 0.5e-9)}",
              ".meas tran frontend_match_ps param='(dq_conv-dqs_conv)*1e12+20'",
              f".meas tran dq_conv_flip when v(dq_diff)=0 fall=1 from={number(flip_edge - 0.5e-9)}",
              f".meas tran dqs_conv_flip when v(dqs_diff)=0 rise=1 from={number(flip_edge - 0.5e-9)}",
              ".meas tran frontend_match_flip_ps param='(dq_conv_flip-dqs_conv_flip)*1e12-20'"]
    stop = FIRST_EDGE + (strobes + 1) * PERIOD + READ_AFTER + 0.5e-9
    lines += ["", f".tran 25p {number(stop)}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for lanes, name in FILES.items():
        Path(__file__).with_name(name).write_text(generate(lanes))
