#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# skew_search.py    flip-point searches on the whole detector
# ----------------------------------------------------------------------------
"""Flip-point searches for the offset and ripple benches.

Each search starts from the state that a warm-up transient writes, so that it reads the detector in periodic
steady state. A search transient holds a history strobe at a large skew of known sign ahead of each test strobe,
and reads two figures of each test strobe: the latch master difference once its clock has switched, which is
continuous and carries the sign of the decision, and the settled slave output, which is the decision itself.
A secant step finds a bracket and regula falsi (Illinois variant) closes it; the flip point is the zero of the
first figure inside a bracket whose ends were decided lead and lag.

    python3 benches/skew_search.py offset     (the signoff command bench; reads SIGNOFF_* from the environment)
    python3 benches/skew_search.py ripple
"""

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import check_op

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Timing of the stimulus
# ----------------------------------------------------------------------------

PERIOD = 2.5e-9
RAMP = 375e-12                 # 0 to 100 %, so 300 ps from 10 to 90 %
FIRST_RISE = 2.5e-9            # ramp start of the first rising DQS edge
HISTORY_PS = 60.0              # history strobes sit this far past any flip point searched
WARMUP_STROBES = 16            # strobes of the warm-up transient whose end state starts each search transient
RIPPLE_WARMUP_STROBES = 6      # the same for the ripple bench, whose quiet and rippled searches warm up alike
SNAPSHOT_LEAD = PERIOD / 4     # a transient from that state starts this long before its first rising ramp
SAMPLE_WARMUP_STROBES = 3      # the same for a mismatch sample, whose residue is common to all samples
SETTLE_PAIRS = 6               # history and test pairs of the settling run
WINDOW_PS = 50.0               # searched skews lie within this much of zero
TOLERANCE_PS = 0.05            # bracket width at which a search ends
SAMPLE_COARSE = 4              # a mismatch sample first tries this many skews one strobe after another
SAMPLE_SPAN_PS = 12.0          # 12 ps apart, centred on zero, to find where its flip point lies
SAMPLE_TRIALS = 2              # then this many skews of each history a transient, each behind its history strobe
SAMPLE_TOLERANCE_PS = 2.1      # its search ends on a bracket this wide, and the zero is interpolated inside
SAMPLE_FULL = bool(os.environ.get("SKEW_SEARCH_SAMPLE_FULL"))       # a sample searched as a nominal run, for make accuracy
SAMPLE_STEP_PS = 2.0           # its second row of trials stands this far apart about the expected zero
SAMPLE_MIN_SLOPE = 5e-3        # V/ps: a figure with less slope than this is taken as saturated
RIPPLE_TOLERANCE_PS = 0.2      # bracket width at which a search of the ripple bench ends
MAX_RUNS = 16                  # transients for one search, the two window ends included
READ_AFTER = 1.60e-9           # slave output read this long after the latch clock crosses, once it holds
STOP_AFTER = 2.20e-9           # transient ends this long after the last DQS edge read
MAX_STEP_PS = float(os.environ.get("SKEW_SEARCH_STEP_PS", "25"))   # transient step cap
RELTOL = os.environ.get("SKEW_SEARCH_RELTOL", "")                     # overrides the configuration's, for make accuracy
CLOCK_WINDOW = 0.4e-9          # the latch clock reaches its high level within this after crossing
CLOCK_SWITCHED = 0.95          # the master is read once the clock has reached this share of its high level


def crossing(strobe, first_rise=FIRST_RISE):
    """50 % crossing of rising DQS edge number strobe (0 is the first)."""
    return first_rise + strobe * PERIOD + RAMP / 2


@dataclasses.dataclass
class Pattern:
    """Per-strobe skews of one transient, and which strobes are test strobes.

    A warm-up transient starts from the operating point with every pin at its low level (the DQ pin high
    out-of-phase), has no test strobe, and writes its state SNAPSHOT_LEAD ahead of where its next rising
    ramp would start. A search transient starts from that state. A transient with warm strobes starts from
    the operating point too, tests after those strobes, and writes its state at its end, as a warm-up does.
    """

    flip: int
    skews: list            # ps, one for each strobe
    tests: list            # indices of the test strobes
    warmup: bool = False
    warm: int = 0          # leading strobes that warm up, in a transient that then tests

    @property
    def snapshot(self):
        return not (self.warmup or self.warm)

    @property
    def first_rise(self):
        return SNAPSHOT_LEAD if self.snapshot else FIRST_RISE

    def crossing(self, strobe):
        return crossing(strobe, self.first_rise)

    @property
    def state_time(self):
        return self.first_rise + len(self.skews) * PERIOD - SNAPSHOT_LEAD

    @property
    def stop(self):
        return self.state_time if self.warmup else self.crossing(len(self.skews) - 1) + STOP_AFTER


def pwl(name, node, points):
    """A PWL source from (time, level) pairs."""
    words = " ".join(f"{time * 1e12:.4f}p {level}" for time, level in points)
    return f"{name} {node} 0 pwl({words})"


def pin_points(skews, inverted, first_rise, vdd="{vdd}"):
    """Rising edge at crossing(k) + skew_k and falling edge half a period later, or the reverse when inverted.

    Both edges of a period move with that period's skew, so the duty cycle stays 50 %. The pin rests at its
    low level until the first edge.
    """
    high, low = (0, vdd) if inverted else (vdd, 0)
    points = [(0.0, low)]
    for strobe, skew in enumerate(skews):
        shift = skew * 1e-12
        rise = first_rise + strobe * PERIOD + shift
        fall = rise + PERIOD / 2
        points += [(rise, low), (rise + RAMP, high), (fall, high), (fall + RAMP, low)]
    return points


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def core_node(netlist_text, path):
    """Name of a node inside skew_core: xcore.xlat.mp on the schematic, xcore.xlat_mp once extracted flat."""
    core = re.search(r"(?ims)^\.subckt\s+skew_core\b.*?^\.ends", netlist_text)
    flat = bool(core) and not re.search(r"(?im)^x\S*\s.*\bcml_latch\s*$", core[0])
    head, _, rest = path.partition(".")
    return f"xdut.xcore.{head}_{rest}" if flat and rest else f"xdut.xcore.{path}"


CAPTURE_CELL = "sky130_fd_sc_hd__dfxtp_1"


def kit_cell(name):
    """The subcircuit of one standard cell, taken from the kit's SPICE for the capture load of harness.inc."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", library.read_text())
    if not found:
        raise RunFailed(f"{name} is not in {library}")
    return found[0] + "\n"


def deck(pattern, netlist, header, capture, ripple=None, aggressors=True, state=None, solve_only=False):
    """One transient of the detector.

    ripple is None or (mvpp, mhz, degrees, reference): the ripple has that phase at the reference time of
    this transient. A transient from the operating point fades the ripple in over 2 ns from 0.5 ns, so the
    operating point is solved at vdd itself; one from a warm-up state continues the warm-up's ripple.
    solve_only writes an operating-point deck in place of the transient, which saves its node voltages in
    op.ic; a warm-up with that file as its state starts from them.
    """
    netlist_text = Path(netlist).read_text()
    master_p, master_n = core_node(netlist_text, "xlat.mp"), core_node(netlist_text, "xlat.mn")
    clock_p, clock_n = core_node(netlist_text, "clkp"), core_node(netlist_text, "clkn")
    core = [] if re.search(r"(?im)^\.subckt\s+skew_core\b", netlist_text) else [f'.include "{ROOT}/cells/skew_core.spice"']
    lines = [
        "skew search warm-up" if pattern.warmup else "skew search transient",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{capture}"',
        *core,
        f'.include "{ROOT}/cells/measureskew.spice"',
        f'.include "{ROOT}/benches/harness.inc"',
        "vssa vssa 0 0",
    ]

    # supply
    if ripple:
        mvpp, mhz, degrees, reference = ripple
        phase = math.radians(degrees) - 2 * math.pi * mhz * 1e6 * reference
        fade = "" if pattern.snapshot else " * min(1, max(0, (time - 0.5n) / 2n))"
        lines.append(f"bvdda vdda 0 v={{vdd}} + {mvpp * 0.5e-3:g} * sin({2 * math.pi * mhz * 1e6:.6e} * time + {phase:.6f})"
                     + fade)
    else:
        lines.append("vdda vdda 0 {vdd}")

    # pins: DQS, lane 7 at the pattern's skews, the idle lanes at rest or with the opposite data
    flip, first_rise = pattern.flip, pattern.first_rise
    lines.append(pwl("vdqs", "s_dqs", pin_points([0.0] * len(pattern.skews), False, first_rise)))
    lines.append(pwl("vdq7", "s_dq7", pin_points(pattern.skews, bool(flip), first_rise)))
    for lane in range(7):
        if aggressors:
            lines.append(pwl(f"vdq{lane}", f"s_dq{lane}", pin_points(pattern.skews, not flip, first_rise)))
        else:
            lines.append(f"vdq{lane} s_dq{lane} 0 0")
    lines += ["vsel0 sel0 0 {vdd}", "vsel1 sel1 0 {vdd}", "vsel2 sel2 0 {vdd}", f"vflip flip 0 {{{flip}*vdd}}", "vpd pd 0 0"]
    if state:
        lines.append(f'.include "{state}"')
    else:
        # The latch is bistable and gmin stepping alone often fails on it, so the operating point is
        # pointed at one decision.
        lines.append(f".nodeset v({master_p})={{vdd}} v({master_n})={{vdd-0.45}} v(xdut.qp)={{vdd}} v(xdut.qn)={{vdd-0.45}}")
    if RELTOL:
        # at reltol 1e-5 the pin breakpoints closer than 0.1 ps stopped the warm-up with a time step too small
        lines.append(f".option reltol={RELTOL} minbreak=1e-13")

    if solve_only:
        lines += [".control", "op", "wrnodev op.ic", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    if pattern.warmup:
        lines += [f".tran {MAX_STEP_PS:g}p {pattern.stop * 1e12 + 100:.1f}p", f".save v({master_p})", ".control",
                  f"stop when time = {pattern.state_time * 1e12:.1f}p", "run", "wrnodev state.ic", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    # The state holds every node voltage, so the transient starts from it as it stands (uic) and no operating
    # point is solved, which saves about a fifth of each run.
    start = [f"stop when time = {pattern.state_time * 1e12:.1f}p", "run", "wrnodev state.ic", "resume"] \
        if pattern.warm else ["run"]
    lines += [f".tran {MAX_STEP_PS:g}p {pattern.stop * 1e12:.1f}p" + (" uic" if state else ""),
              f".save v({master_p}) v({master_n}) v({clock_p}) v({clock_n}) v(xdut.qp) v(xdut.qn)",
              ".control", *start,
              f"let master = v({master_p}) - v({master_n})",
              f"let clock = v({clock_p}) - v({clock_n})",
              "let slave = v(xdut.qp) - v(xdut.qn)"]
    for index, strobe in enumerate(pattern.tests):
        begin = pattern.crossing(strobe) - PERIOD / 4
        lines += [f"meas tran clock_{index} when clock=0 rise=1 from={begin * 1e12:.1f}p",
                  f"let top_{index} = clock_{index} + {CLOCK_WINDOW:.4e}",
                  f"meas tran high_{index} max clock from=$&clock_{index} to=$&top_{index}",
                  f"let switched_{index} = {CLOCK_SWITCHED} * high_{index}",
                  f"meas tran late_{index} when clock=$&switched_{index} rise=1 from=$&clock_{index}",
                  f"let read_{index} = clock_{index} + {READ_AFTER:.4e}",
                  f"meas tran master_{index} find master at=$&late_{index}",
                  f"meas tran slave_{index} find slave at=$&read_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

class RunFailed(Exception):
    pass


class NotMonotonic(RunFailed):
    """One history gave lead at a skew above one that it gave lag, or both decisions at one skew."""


ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector")


def parse(text, names):
    """The values of the named measures in an ngspice log; any missing one fails."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if not found:
            raise RunFailed(f"the measure {name} is missing from the ngspice log")
        values[name] = float(found[-1])
    return values


def check_log(text):
    """A run whose operating point failed starts its transient from an unsolved state, so it fails."""
    if line := check_op.failure(text):
        raise RunFailed(f"the operating point failed ({line}), so the run's decisions are numerical noise")
    if match := ERROR.search(text):
        raise RunFailed(f"ngspice: {match.group(0).strip()}")


class Simulator:
    """Runs one transient in its own folder under the bench's run folder and returns its figures."""

    def __init__(self, folder, netlist, header, log):
        self.folder, self.netlist, self.header, self.log = Path(folder), netlist, header, log
        self.count = 0
        self.state = None
        self.folder.mkdir(parents=True, exist_ok=True)
        self.capture = self.folder / "capture.spice"
        self.capture.write_text(kit_cell(CAPTURE_CELL))

    @staticmethod
    def run(place, text):
        (place / "run.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (place / "run.log").write_text(log)
        if done.returncode != 0:
            raise RunFailed(f"ngspice exited with {done.returncode} in {place}")
        return log

    def __call__(self, pattern, ripple=None, aggressors=True):
        self.count += 1
        place = self.folder / f"run{self.count:03d}"
        place.mkdir(parents=True, exist_ok=True)
        if pattern.snapshot and not self.state:
            raise RunFailed("a transient from a warm-up state came before any warm-up")
        state = self.state if pattern.snapshot else None
        text = self.run(place, deck(pattern, self.netlist, self.header, self.capture, ripple, aggressors, state))

        # The transient's own operating point can fail where a plain .op converges in source stepping (the
        # extracted core at the slow corner), so the warm-up is then run again from that solution.
        if not pattern.snapshot and check_op.failure(text):
            solved = place / "op"
            solved.mkdir(exist_ok=True)
            check_log(self.run(solved, deck(pattern, self.netlist, self.header, self.capture, ripple, aggressors,
                                            solve_only=True)))
            if not (solved / "op.ic").is_file():
                raise RunFailed(f"the operating point in {solved} wrote no node voltages")
            text = self.run(place, deck(pattern, self.netlist, self.header, self.capture, ripple, aggressors,
                                        solved / "op.ic"))
            print(f"run {self.count}: the transient's operating point failed, so the warm-up starts from the "
                  f"solution of a separate .op", file=self.log, flush=True)
        check_log(text)
        if not pattern.snapshot:
            if not (place / "state.ic").is_file():
                raise RunFailed(f"the warm-up in {place} wrote no state")
            self.state = place / "state.ic"
            strobes = pattern.warm or len(pattern.skews)
            print(f"run {self.count}: warm-up, flip={pattern.flip}, {strobes} strobes at {pattern.skews[0]:+g} ps",
                  file=self.log, flush=True)
        if pattern.warmup:
            return []
        names = [f"{kind}_{index}" for index in range(len(pattern.tests)) for kind in ("clock", "master", "slave")]
        values = parse(text, names)
        results = [(values[f"master_{index}"], values[f"slave_{index}"]) for index in range(len(pattern.tests))]
        print(f"run {self.count}: flip={pattern.flip} skews={pattern.skews} ->"
              + "".join(f" ({master * 1e3:+.2f} mV, {'lead' if slave > 0 else 'lag'})" for master, slave in results),
              file=self.log, flush=True)
        return results


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

class WindowEdge(Exception):
    pass


FIRST_STEP_PS = 6.0            # second trial skew, from zero toward the flip point
STRIP_STEP_PS = 0.25           # first step across the strip where the figure and the decision disagree


@dataclasses.dataclass
class Search:
    """A secant search that turns into a regula falsi bracket once both decisions have been seen.

    The figure is the latch's master difference once its clock has fully switched: positive for lead,
    negative for lag, and close to linear over several ps either side of the flip point.
    """

    points: list = dataclasses.field(default_factory=list)     # (skew, figure, lead)
    done: bool = False
    tolerance: float = TOLERANCE_PS
    start: float = 0.0             # first trial skew
    slope: float = 0.0             # figure per ps near the flip point, where already known (negative)

    def bracket(self):
        leads = [point for point in self.points if point[2]]
        lags = [point for point in self.points if not point[2]]
        if not leads or not lags:
            return None
        low, high = max(leads), min(lags)
        if low[0] >= high[0]:
            raise NotMonotonic(f"the decisions are not monotonic in skew: lead at {low[0]:+.4f} ps, lag at {high[0]:+.4f} ps")
        return low, high

    def next(self):
        if not self.points:
            return self.start
        bracket = self.bracket()
        if bracket is None:
            skew, figure, lead = self.points[-1]
            streak = 0
            for point in reversed(self.points):
                if self.agrees(point):
                    break
                streak += 1
            if abs(skew) >= WINDOW_PS and (skew > 0) == lead:
                raise WindowEdge(f"the decision at {skew:+.2f} ps, the window's edge, was {'lead' if lead else 'lag'}")
            if streak:
                # The figure has crossed its zero but the decision has not: the run lies in the strip where
                # the latch's kickback moves the figure past the flip point. Step across it on the
                # decision's side, twice as far each time.
                guess = skew + (1 if lead else -1) * STRIP_STEP_PS * 2 ** (streak - 1)
                return min(max(guess, -WINDOW_PS), WINDOW_PS)
            if len(self.points) == 1 and self.slope < 0:
                guess = skew - figure / self.slope + (0.4 if lead else -0.4) * TOLERANCE_PS
            elif len(self.points) == 1:
                guess = skew + (FIRST_STEP_PS if lead else -FIRST_STEP_PS)
            else:
                (skew0, figure0, _), (skew1, figure1, _) = self.points[-2], self.points[-1]
                slope = (figure1 - figure0) / (skew1 - skew0) if skew1 != skew0 else 0.0
                # the figure falls with skew; overshoot the estimate so the next run decides the other way
                guess = skew1 - figure1 / slope if slope < 0 else skew1 + (2 * FIRST_STEP_PS if lead else -2 * FIRST_STEP_PS)
                guess += 0.25 if lead else -0.25
            return min(max(guess, -WINDOW_PS), WINDOW_PS)
        (low, f_low, _), (high, f_high, _) = bracket
        # Close to the flip point the figure can still carry the latch's kickback, so its zero may sit a
        # little past the flip point. A run whose figure disagrees with its decision lies in that strip:
        # the next trial steps across it, and a bracket of a few tolerances is halved. A wider strip (up to
        # 0.6 ps at the slow corner on the extracted core) shows a second disagreeing run, and from then on
        # the bracket is halved on the decisions alone.
        skew, figure, lead = self.points[-1]
        disagreeing = [point for point in self.points if not self.agrees(point)]
        if len(disagreeing) > 1:
            return (low + high) / 2
        if not self.agrees(self.points[-1]):
            slope = self.slope or self.measured_slope() or -1e-3
            step = 0.9 * self.tolerance if abs(figure / slope) < self.tolerance else 2 * abs(figure / slope)
            guess = skew + step if lead else skew - step
            return guess if low < guess < high else (low + high) / 2
        if high - low < 4 * self.tolerance:
            return (low + high) / 2
        f_low, f_high = self.weights(bracket)
        root = low + (high - low) * f_low / (f_low - f_high)
        # land just past the root, on the side that has not moved last
        last_lead = self.points[-1][2]
        guess = root + (0.4 if last_lead else -0.4) * TOLERANCE_PS
        margin = 0.1 * TOLERANCE_PS
        return min(max(guess, low + margin), high - margin)

    def weights(self, bracket):
        """Illinois step: an end that has stood while the other moved twice counts half as much each time."""
        (low, f_low, _), (high, f_high, _) = bracket
        f_low, f_high = max(f_low, 1e-6), min(f_high, -1e-6)
        moves = [point[2] for point in self.points if low <= point[0] <= high]
        run = 0
        for lead in reversed(moves):
            if lead != moves[-1]:
                break
            run += 1
        if run >= 2:
            if moves[-1]:
                f_high /= 2 ** (run - 1)
            else:
                f_low /= 2 ** (run - 1)
        return f_low, f_high

    @staticmethod
    def agrees(point):
        return (point[1] > 0) == point[2]

    def take(self, skew, figure, lead):
        self.points.append((skew, figure, lead))
        bracket = self.bracket()
        self.done = bracket is not None and bracket[1][0] - bracket[0][0] < self.tolerance


    def spread(self, count, spacing=SAMPLE_STEP_PS):
        """count trial skews for one run: a first row spacing apart about start, then a row SAMPLE_STEP_PS
        apart about the expected zero."""
        centre = (count - 1) / 2
        if not self.points:
            return [min(max(self.start + (index - centre) * spacing, -WINDOW_PS), WINDOW_PS) for index in range(count)]
        bracket = self.bracket()
        if bracket is None:
            skew, _, lead = max(self.points) if self.points[0][2] else min(self.points)
            if abs(skew) >= WINDOW_PS:
                raise WindowEdge(f"the decision at {skew:+.2f} ps, the window's edge, was {'lead' if lead else 'lag'}")
            sign = 1 if lead else -1
            # a row about the secant's zero where the figure still has slope, so that the next run brackets it
            near = sorted(self.points, key=lambda point: sign * point[0])[-2:]
            if len(near) == 2 and near[0][0] != near[1][0]:
                (skew0, figure0, _), (skew1, figure1, _) = near
                slope = (figure1 - figure0) / (skew1 - skew0)
                if slope < -SAMPLE_MIN_SLOPE:
                    root = skew1 - figure1 / slope
                    # never a skew tried already: the nearest trial lies half a step past the last decision
                    centre = root if sign * (root - skew) > SAMPLE_STEP_PS else skew + sign * SAMPLE_STEP_PS
                    return [min(max(centre + (index - (count - 1) / 2) * SAMPLE_STEP_PS, -WINDOW_PS), WINDOW_PS)
                            for index in range(count)]
            # else one trial just past the last decision and the rest a span apart beyond it
            steps = [SAMPLE_STEP_PS] + [SAMPLE_SPAN_PS * index for index in range(1, count)]
            return [min(max(skew + sign * step, -WINDOW_PS), WINDOW_PS) for step in steps]
        (low, f_low, _), (high, f_high, _) = bracket
        root = low + (high - low) * max(f_low, 1e-6) / (max(f_low, 1e-6) - min(f_high, -1e-6))
        margin = 0.01 * (high - low)
        return [min(max(root + (index - centre) * SAMPLE_STEP_PS, low + margin), high - margin) for index in range(count)]

    def measured_slope(self):
        """Figure per ps between the closest points either side whose figures agree with their decisions."""
        leads = [point for point in self.points if point[2] and self.agrees(point)]
        lags = [point for point in self.points if not point[2] and self.agrees(point)]
        if not leads or not lags:
            return 0.0
        (low, f_low, _), (high, f_high, _) = max(leads), min(lags)
        return (f_high - f_low) / (high - low)

    @property
    def flip_ps(self):
        """Zero of the figure between the two decided ends of the final bracket, or its middle where an
        end's figure disagrees with its decision."""
        bracket = self.bracket()
        (low, f_low, _), (high, f_high, _) = bracket
        if not all(self.agrees(end) for end in bracket):
            return (low + high) / 2
        return low + (high - low) * f_low / (f_low - f_high)


def pattern(flip, histories, trials):
    """A history strobe ahead of each test strobe, from the warm-up state."""
    skews, tests = [], []
    for history, skew in zip(histories, trials):
        skews += [history, skew]
        tests.append(len(skews) - 1)
    return Pattern(flip, skews, tests)


def warm_up(simulate, flip, histories, ripple=None, aggressors=True, strobes=WARMUP_STROBES):
    """The warm-up transient ahead of a search, at the first history skew.

    The attenuators answer their first step from the operating point with a tail of a few mV that decays
    over about 10 ns, which moves the out-of-phase flip point by several ps, so each search starts from the
    state at the end of the warm-up. A rippled warm-up carries the ripple with the phase that the search
    transients continue.
    """
    warmup = Pattern(flip, [histories[0]] * strobes, [], warmup=True)
    warm_ripple = None
    if ripple:
        mvpp, mhz, degrees = ripple
        warm_ripple = (mvpp, mhz, degrees, warmup.state_time + crossing(1, SNAPSHOT_LEAD))
    simulate(warmup, warm_ripple, aggressors)


def search_ripple(ripple, trial):
    """The ripple of a search transient: the given phase at its first test strobe."""
    return None if ripple is None else (*ripple, trial.crossing(trial.tests[0]))


def settling(simulate, flip, flip_ps, slope, aggressors=False):
    """How far the flip point moves from the first to the last of SETTLE_PAIRS test strobes at one skew.

    A slow node that the warm-up leaves off its switching average moves the flip point over the next
    tens of ns; this shows how far.
    """
    trials = [round(flip_ps, 4)] * SETTLE_PAIRS
    results = simulate(pattern(flip, [HISTORY_PS] * SETTLE_PAIRS, trials), None, aggressors)
    first, last = results[0][0], results[-1][0]
    return -(last - first) / slope if slope < 0 else float("nan")


def search(simulate, flip, histories, ripple=None, aggressors=True, seeds=None, trials=0, warmup=WARMUP_STROBES,
           tolerance=TOLERANCE_PS):
    """Flip points of the test strobes of one pattern; histories holds the history skew before each test.

    seeds gives each search a (start, slope) from an earlier search. With trials, each search tries that
    many skews a transient, each behind its own history strobe, and ends on a bracket of SAMPLE_TOLERANCE_PS.
    Returns one flip point in ps for each search, the searches themselves and the number of runs; raises
    WindowEdge if a search left its window, and NotMonotonic if one history decided against the order of
    the skews.
    """
    if trials:
        start, runs = locate(simulate, flip, histories[0], aggressors, warmup)
        searches = [Search(start=start, tolerance=SAMPLE_TOLERANCE_PS) for _ in histories]
    else:
        warm_up(simulate, flip, histories, ripple, aggressors, warmup)
        runs = 1
        searches = [Search(start=start, slope=slope, tolerance=tolerance)
                    for start, slope in (seeds or [(0.0, 0.0)] * len(histories))]
    while not all(each.done for each in searches):
        if runs == MAX_RUNS:
            raise RunFailed(f"the search did not close within {MAX_RUNS} runs")
        if trials:
            # the open searches take turns, trial by trial, so each history strobe precedes one test
            open_searches = [(each, history) for each, history in zip(searches, histories) if not each.done]
            rows = [[round(skew, 4) for skew in each.spread(trials)] for each, _ in open_searches]
            owners = [each for _ in range(trials) for each, _ in open_searches]
            trial = [row[index] for index in range(trials) for row in rows]
            transient = pattern(flip, [history for _ in range(trials) for _, history in open_searches], trial)
        else:
            trial = [round(each.next(), 4) if not each.done else each.bracket()[0][0] for each in searches]
            owners = searches
            transient = pattern(flip, histories, trial)
        results = simulate(transient, search_ripple(ripple, transient), aggressors)
        runs += 1
        for each, skew, (figure, slave) in zip(owners, trial, results):
            if not each.done:
                each.take(skew, figure, slave > 0)
    return [each.flip_ps for each in searches], searches, runs


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def environment():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = os.environ["SIGNOFF_HEADER"]
    return folder, netlist, header


def locate(simulate, flip, history, aggressors, warmup):
    """Where a mismatch sample's flip point lies, from rows of SAMPLE_COARSE skews one strobe after another.

    Far from the flip point a decision does not depend on the one before it, so these trials need no history
    strobe of their own. They only place the first paired row, and bracket no search. The first row follows
    the warm-up strobes in the same transient, which writes at its end the state that the later ones start
    from, so the attenuators' tail from the operating point has decayed for 20 ns before any paired test.
    """
    coarse = Search(tolerance=float("inf"))
    runs = 0
    while not coarse.done:
        if runs == MAX_RUNS:
            raise RunFailed(f"the search did not close within {MAX_RUNS} runs")
        row = [round(skew, 4) for skew in coarse.spread(SAMPLE_COARSE, SAMPLE_SPAN_PS)]
        warm = 0 if runs else warmup
        skews = [history] * warm + [history, *row]
        results = simulate(Pattern(flip, skews, list(range(warm + 1, len(skews))), warm=warm), None, aggressors)
        runs += 1
        for skew, (figure, slave) in zip(row, results):
            coarse.take(skew, figure, slave > 0)
    # an end whose figure disagrees with its decision lies in the strip next to the flip point, so the zero of
    # the figures is kept a little inside the bracket
    (low, f_low, _), (high, f_high, _) = coarse.bracket()
    root = low + (high - low) * f_low / (f_low - f_high) if f_low != f_high else (low + high) / 2
    return min(max(root, low + SAMPLE_STEP_PS / 4), high - SAMPLE_STEP_PS / 4), runs


def offset_bench(simulate, flip, sample, log=sys.stdout):
    """Flip point after a lagging and after a leading strobe; the one of larger magnitude is the offset.

    A mismatch sample searches both from a shorter warm-up, several history and test pairs a transient, and
    ends on a wider bracket, inside which the zero of the latch figure is interpolated.
    """
    histories = [HISTORY_PS, -HISTORY_PS]
    try:
        if sample:
            flips, searches, runs = search(simulate, flip, histories, aggressors=False,
                                           trials=0 if SAMPLE_FULL else SAMPLE_TRIALS, warmup=SAMPLE_WARMUP_STROBES)
        else:
            flips, searches, runs = search(simulate, flip, histories, aggressors=False)
    except WindowEdge as edge:
        print(f"offset: {edge}, so the flip point lies outside +-{WINDOW_PS:g} ps", file=log)
        return {"offset_ps": 10 * WINDOW_PS, "offset_abs_ps": 10 * WINDOW_PS}
    except NotMonotonic as crossed:
        print(f"offset: {crossed} after one history, so the detector has no single flip point there", file=log)
        return {"offset_ps": 10 * WINDOW_PS, "offset_abs_ps": 10 * WINDOW_PS}
    figures = {"after_lag_ps": flips[0], "after_lead_ps": flips[1], "hysteresis_ps": flips[1] - flips[0]}
    if not sample:
        figures["settle_ps"] = settling(simulate, flip, flips[0], searches[0].measured_slope())
        runs += 1
    worst = max(flips, key=abs)
    figures |= {"offset_ps": worst, "offset_abs_ps": abs(worst), "runs": runs}
    return figures


RIPPLE_WARMUPS = (0.0, 45.0)           # the first test strobe's phase after each rippled warm-up
RIPPLE_TESTS = 4                       # test strobes a transient, one after another, 90 degrees apart
RIPPLE_PROBE_PS = 0.5                  # the tests sit this far past the quiet flip point, on its lag side
RIPPLE_LINEAR_PS = 0.4                 # a larger estimated shift is searched in full, if it is
RIPPLE_RANK = 0.7                      # also at least this share of the largest estimate


def ripple_bench(simulate, flip, mvpp, mhz, log=sys.stdout):
    """Largest move of the flip point over eight ripple phases against the same strobes without ripple.

    The quiet flip point comes from a full search. Four test strobes then follow one another 90 degrees
    apart on a 100 MHz ripple, each RIPPLE_PROBE_PS past that flip point so that every decision, and the
    history of the next strobe, is lag. The move of the latch figure of each against the same strobe
    without ripple, over the quiet slope, is the shift at that phase. Two rippled warm-ups, 45 degrees
    apart, give the eight phases. The phases whose estimated shift passes RIPPLE_LINEAR_PS and comes near the
    largest are searched in full.
    """
    histories = [HISTORY_PS, HISTORY_PS]
    try:
        quiet, searches, runs = search(simulate, flip, histories, warmup=RIPPLE_WARMUP_STROBES,
                                       tolerance=RIPPLE_TOLERANCE_PS)
        flip_ps, slope = quiet[0], searches[0].measured_slope()
        if slope >= 0:
            raise RunFailed("the quiet search gave no slope of the latch figure")
        probe = round(flip_ps + RIPPLE_PROBE_PS, 4)
        tests = Pattern(flip, [HISTORY_PS] + [probe] * RIPPLE_TESTS, list(range(1, RIPPLE_TESTS + 1)))
        base = [figure for figure, _ in simulate(tests, None, True)]
        runs += 1
        shifts = {}
        for degrees in RIPPLE_WARMUPS:
            warm_up(simulate, flip, [HISTORY_PS], (mvpp, mhz, degrees), True, RIPPLE_WARMUP_STROBES)
            rippled = simulate(tests, search_ripple((mvpp, mhz, degrees), tests), True)
            runs += 2
            for index, ((figure, _), reference) in enumerate(zip(rippled, base)):
                shifts[(degrees + 90 * index) % 360] = -(figure - reference) / slope
        # the linear estimate ranks the phases; those near the largest, past RIPPLE_LINEAR_PS, are searched
        largest = max(abs(shift) for shift in shifts.values())
        for phase, estimate in sorted(shifts.items()):
            if abs(estimate) > max(RIPPLE_LINEAR_PS, RIPPLE_RANK * largest):
                searched, more = ripple_search(simulate, flip, mvpp, mhz, phase, flip_ps, slope)
                print(f"ripple phase {phase:5.1f} degrees: linear estimate {estimate:+.3f} ps, searched "
                      f"{searched - flip_ps:+.3f} ps", file=log)
                shifts[phase] = searched - flip_ps
                runs += more
    except WindowEdge as edge:
        print(f"ripple: {edge}, so the flip point lies outside +-{WINDOW_PS:g} ps", file=log)
        return {"shift_ps": 10 * WINDOW_PS}
    for degrees in sorted(shifts):
        print(f"ripple phase {degrees:5.1f} degrees: shift {shifts[degrees]:+.3f} ps", file=log)
    return {"quiet_ps": flip_ps, "shift_ps": max(abs(shift) for shift in shifts.values()), "runs": runs}


def ripple_search(simulate, flip, mvpp, mhz, degrees, start, slope):
    """The flip point with ripple at one phase, by a full search from the quiet one."""
    flips, _, runs = search(simulate, flip, [HISTORY_PS], ripple=(mvpp, mhz, degrees), seeds=[(start, slope)],
                            warmup=RIPPLE_WARMUP_STROBES, tolerance=RIPPLE_TOLERANCE_PS)
    return flips[0], runs


def main(argv):
    if len(argv) != 2 or argv[1] not in ("offset", "ripple"):
        print("usage: skew_search.py offset|ripple", file=sys.stderr)
        return 2
    folder, netlist, header = environment()
    log = sys.stdout
    simulate = Simulator(folder, netlist, header, log)
    flip = int(float(os.environ.get("SIGNOFF_FLIP", "0")))
    try:
        if argv[1] == "offset":
            figures = offset_bench(simulate, flip, bool(os.environ.get("SIGNOFF_SEED")), log)
        else:
            figures = ripple_bench(simulate, flip, float(os.environ.get("SIGNOFF_RIPPLE_MVPP", "50")),
                                   float(os.environ.get("SIGNOFF_RIPPLE_MHZ", "100")), log)
    except RunFailed as failure:
        print(f"search failed: {failure}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
