# ----------------------------------------------------------------------------
# test_measurements.py    known answers for the benches' own measurements
# ----------------------------------------------------------------------------
"""Each bench's search or settling code runs unchanged on an ideal stand-in for the detector."""

import io
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
DETECTOR = re.compile(r"(?im)^\.include\s+(harness\.inc|\.\./cells/\S+)\s*$")

sys.path.insert(0, str(BENCHES))
import function_stimulus  # noqa: E402
import skew_search  # noqa: E402


def run_bench(tmp_path, bench, fake, **params):
    """Run a bench with its detector replaced by a stand-in; returns {name: value} and the log."""
    text = (BENCHES / bench).read_text()
    if not DETECTOR.search(text):
        raise AssertionError(f"{bench} no longer includes the detector where the test expects it")
    text = DETECTOR.sub("", text, count=3)
    text = re.sub(r"(?im)^\.ic\s.*xdut\..*$", "", text)
    text = re.sub(r"(?im)^\.include\s+(\S+)", lambda match: f".include {BENCHES / match[1]}", text)
    settings = {"vdd": 1.8, "vccd": 1.8} | params
    extra = f".include {CASES / fake}\n" + "".join(f".param {key}={value}\n" for key, value in settings.items())
    text = re.sub(r"(?m)^\.end\s*$", lambda match: extra + ".end", text, count=1)
    deck = tmp_path / bench
    deck.write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    values = {match[1].lower(): float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log)}
    return values, log


# ----------------------------------------------------------------------------
# Flip-point search
# ----------------------------------------------------------------------------

def stand_in(flips, band=0.0, slope=0.028, saturation=0.3, shift=None, figure_offset=0.0, drift=0.0):
    """An ideal detector for skew_search: flip point per test strobe, moved by band/2 toward the history.

    The figure is a saturating line, positive (lead) below its zero, which sits figure_offset ps past the
    flip point of the decisions.
    """
    calls = []

    def simulate(pattern, ripple=None, aggressors=True):
        calls.append(pattern)
        results = []
        for index, strobe in enumerate(pattern.tests):
            history, skew = pattern.skews[strobe - 1], pattern.skews[strobe]
            flip_point = flips[min(index, len(flips) - 1)] + (band / 2 if history < 0 else -band / 2) + drift * strobe
            if ripple and shift:
                # 100 MHz ripple against 2.5 ns strobes: 90 degrees a strobe from the first test strobe
                flip_point += shift((ripple[2] + 90 * (strobe - pattern.tests[0])) % 360)
            figure = saturation * math.tanh(slope * (flip_point + figure_offset - skew) / saturation)
            results.append((figure, 1.0 if skew < flip_point else -1.0))
        return results

    simulate.calls = calls
    return simulate


@pytest.mark.parametrize("flip_true", [3.7, -6.2, 0.6, -31.0])
def test_offset_finds_a_known_flip_point(flip_true):
    figures = skew_search.offset_bench(stand_in([flip_true, flip_true]), 0, sample=False, log=io.StringIO())
    assert figures["after_lag_ps"] == pytest.approx(flip_true, abs=0.03)
    assert figures["after_lead_ps"] == pytest.approx(flip_true, abs=0.03)
    assert figures["offset_abs_ps"] == pytest.approx(abs(flip_true), abs=0.03)


@pytest.mark.parametrize("flip_true", [3.7, -6.2, 0.6, -31.0])
def test_offset_sample_finds_a_known_flip_point(flip_true):
    figures = skew_search.offset_bench(stand_in([flip_true]), 1, sample=True, log=io.StringIO())
    assert figures["offset_ps"] == pytest.approx(flip_true, abs=0.03)
    assert figures["hysteresis_ps"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("centre, worst", [(4.6, 5.45), (-4.6, -5.45)])
def test_offset_sample_puts_a_history_strobe_before_every_test(centre, worst):
    # the decision remembers the strobe before it: after a lead the flip point sits 0.85 ps lower
    simulate = stand_in([centre], band=-1.7)
    figures = skew_search.offset_bench(simulate, 0, sample=True, log=io.StringIO())
    assert figures["after_lag_ps"] == pytest.approx(centre + 0.85, abs=0.05)
    assert figures["after_lead_ps"] == pytest.approx(centre - 0.85, abs=0.05)
    assert figures["hysteresis_ps"] == pytest.approx(-1.7, abs=0.1)
    assert figures["offset_ps"] == pytest.approx(worst, abs=0.05)
    # after one coarse row behind the warm-up strobes, every test strobe follows a history strobe of its own
    coarse, *paired = simulate.calls
    assert coarse.warm == skew_search.SAMPLE_WARMUP_STROBES and len(coarse.tests) == skew_search.SAMPLE_COARSE
    assert paired and not any(trial.warm or trial.warmup for trial in paired)
    for trial in paired:
        assert all(abs(trial.skews[strobe - 1]) == skew_search.HISTORY_PS for strobe in trial.tests)


def test_sample_row_never_tries_a_skew_again():
    # both trials of the first paired row read lead, and the secant's zero lies just past the upper one, as in
    # out-of-phase sample 6 of the clean-clone run of commit a5b36bd
    search = skew_search.Search(start=-9.6471, tolerance=skew_search.SAMPLE_TOLERANCE_PS)
    search.take(-10.6471, 0.07983, True)
    search.take(-8.6471, 0.01697, True)
    row = search.spread(skew_search.SAMPLE_TRIALS)
    assert min(row) >= -8.6471 + skew_search.SAMPLE_STEP_PS / 2 - 1e-9


def test_offset_sample_that_decides_both_ways_after_one_history_fails_and_says_why():
    # within each transient the flip point sits 3 ps low for the first half of the tests and 3 ps high for
    # the second, so after one history the second row of trials reads lag at -1 ps and lead at +1 ps
    def simulate(pattern, ripple=None, aggressors=True):
        count = len(pattern.tests)
        results = []
        for index, strobe in enumerate(pattern.tests):
            flip_point = -3.0 if index < count / 2 else 3.0
            skew = pattern.skews[strobe]
            results.append((0.3 * math.tanh(0.1 * (flip_point - skew)), 1.0 if skew < flip_point else -1.0))
        return results

    log = io.StringIO()
    figures = skew_search.offset_bench(simulate, 0, sample=True, log=log)
    assert figures["offset_abs_ps"] > 4.0
    assert "not monotonic" in log.getvalue() and "history" in log.getvalue()


@pytest.mark.parametrize("drift", [0.05, -0.12])
def test_offset_reports_how_far_the_flip_point_still_moves(drift):
    # the settling run's six test strobes lie ten strobes apart from first to last
    figures = skew_search.offset_bench(stand_in([1.0, 1.0], drift=drift), 0, sample=False, log=io.StringIO())
    assert figures["settle_ps"] == pytest.approx(10 * drift, abs=0.01)


@pytest.mark.parametrize("figure_offset, runs", [(0.04, 9), (-0.04, 9), (0.6, 14), (-0.6, 14)])
def test_offset_follows_the_decisions_where_the_figure_disagrees(figure_offset, runs):
    # the figure's zero sits off the flip point, as the latch's kickback leaves it at the slow corner:
    # 0.04 ps on the schematic, up to 0.6 ps on the extracted core
    figures = skew_search.offset_bench(stand_in([-2.9, -2.9], figure_offset=figure_offset), 1, sample=False,
                                       log=io.StringIO())
    assert figures["after_lag_ps"] == pytest.approx(-2.9, abs=skew_search.TOLERANCE_PS)
    assert figures["runs"] <= runs


@pytest.mark.parametrize("centre, worst", [(0.5, 1.35), (-0.5, -1.35)])
def test_offset_takes_the_history_of_larger_magnitude(centre, worst):
    # after a leading strobe the flip point sits 0.85 ps lower, after a lagging one 0.85 ps higher
    simulate = stand_in([centre, centre], band=-1.7)
    figures = skew_search.offset_bench(simulate, 0, sample=False, log=io.StringIO())
    assert figures["after_lag_ps"] == pytest.approx(centre + 0.85, abs=0.03)
    assert figures["after_lead_ps"] == pytest.approx(centre - 0.85, abs=0.03)
    assert figures["hysteresis_ps"] == pytest.approx(-1.7, abs=0.05)
    assert figures["offset_ps"] == pytest.approx(worst, abs=0.03)


@pytest.mark.parametrize("flip_true", [57.0, -80.0])
def test_offset_outside_its_window_fails_and_says_why(flip_true):
    log = io.StringIO()
    figures = skew_search.offset_bench(stand_in([flip_true, flip_true]), 0, sample=False, log=log)
    assert figures["offset_abs_ps"] > 3.0
    assert "window" in log.getvalue()


@pytest.mark.parametrize("start, strip", [(-1.75, 0.36), (1.5, -0.36), (-1.75, 0.9)])
def test_search_steps_across_the_strip_before_it_has_a_bracket(start, strip):
    # Both first runs decide alike and the figure's zero lies strip ps short of the flip point on their
    # side, so a secant step alone lands again and again between the two (ripple, slow, out of phase).
    flip_point, slope = 0.06, -0.0065
    search = skew_search.Search(start=start, slope=slope)
    for _ in range(skew_search.MAX_RUNS):
        skew = search.next()
        # plus a few uV that vary from run to run, as a transient's figure does
        figure = slope * (skew - flip_point + strip) + 3e-6 * math.sin(1e4 * skew)
        search.take(skew, figure, skew < flip_point)
        if search.done:
            break
    assert search.done
    low, high = search.bracket()
    assert low[0] < flip_point < high[0]


def test_search_fails_on_decisions_that_are_not_monotonic():
    # a lag at +1 ps and a lead at +2 ps: the decisions cross the wrong way
    search = skew_search.Search()
    search.take(1.0, -0.01, False)
    with pytest.raises(skew_search.RunFailed, match="not monotonic"):
        search.take(2.0, 0.01, True)


# ----------------------------------------------------------------------------
# Ripple: the worst shift over the phases, whichever phase holds it
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("shift_a, shift_b, worst", [(0.3, -0.35, 0.35), (-0.35, 0.3, 0.35), (0.8, -1.3, 1.3),
                                                     (-1.3, 0.8, 1.3), (1.7, 0.4, 1.7)])
def test_ripple_takes_the_largest_shift(shift_a, shift_b, worst):
    # shifts under 0.4 ps come from the linear estimate, larger ones from a full search
    shifts = {45.0: shift_a, 270.0: shift_b}
    simulate = stand_in([-2.1], shift=lambda degrees: shifts.get(degrees, 0.2))
    figures = skew_search.ripple_bench(simulate, 1, 50, 100, log=io.StringIO())
    assert figures["quiet_ps"] == pytest.approx(-2.1, abs=0.03)
    assert figures["shift_ps"] == pytest.approx(worst, abs=0.05)


def ripple_phase(text, time):
    """Phase in degrees of the ripple source of a deck at a time, and whether it fades in."""
    source = re.search(r"(?m)^bvdda vdda 0 v=\{vdd\} \+ \S+ \* sin\((\S+) \* time \+ (\S+)\)(.*)$", text)
    omega, phase = float(source[1]), float(source[2])
    return math.degrees(omega * time + phase) % 360, "min(1, max(0, (time - 0.5n) / 2n))" in source[3]


def test_sample_transient_writes_its_state_after_its_coarse_row():
    warm = skew_search.Pattern(1, [60.0] * 4 + [-18.0, -6.0, 6.0, 18.0], [4, 5, 6, 7], warm=3)
    text = skew_search.deck(warm, NETLIST, "header.spice", "capture.spice")
    state_time = skew_search.FIRST_RISE + 8 * skew_search.PERIOD - skew_search.SNAPSHOT_LEAD
    assert warm.crossing(7) < state_time < warm.stop
    assert f"stop when time = {state_time * 1e12:.1f}p" in text
    assert text.index("wrnodev state.ic") < text.index("resume") < text.index("meas tran master_0")
    assert " uic" not in text and "meas tran master_3" in text
    later = skew_search.pattern(1, [60.0, -60.0], [2.0, 2.0])
    assert re.search(r"(?m)^\.tran \S+ \S+ uic$", skew_search.deck(later, NETLIST, "header.spice", "capture.spice",
                                                                 state="state.ic"))


def test_ripple_warm_up_fades_in_and_the_search_continues_its_phase():
    simulate = stand_in([0.0, 0.0])
    skew_search.ripple_bench(simulate, 0, 50, 100, log=io.StringIO())
    warmups = [pattern for pattern in simulate.calls if pattern.warmup]
    assert len(warmups) == 1 + len(skew_search.RIPPLE_WARMUPS)
    warmup = skew_search.Pattern(0, [60.0] * skew_search.RIPPLE_WARMUP_STROBES, [], warmup=True)
    trial = skew_search.pattern(0, [60.0, 60.0], [0.0, 0.0])
    reference = trial.crossing(trial.tests[0])
    warm_text = skew_search.deck(warmup, NETLIST, "header.spice", "capture.spice",
                                 ripple=(50, 100, 45.0, warmup.state_time + reference))
    search_text = skew_search.deck(trial, NETLIST, "header.spice", "capture.spice", ripple=(50, 100, 45.0, reference),
                                   state="state.ic")
    assert ripple_phase(warm_text, 0.0)[1] and not ripple_phase(search_text, 0.0)[1]
    assert ripple_phase(search_text, reference)[0] == pytest.approx(45.0)
    assert ripple_phase(warm_text, warmup.state_time)[0] == pytest.approx(ripple_phase(search_text, 0.0)[0])
    assert 'wrnodev state.ic' in warm_text and '.include "state.ic"' in search_text


# ----------------------------------------------------------------------------
# Search stimulus and logs
# ----------------------------------------------------------------------------

NETLIST = CASES / "skew_core_schematic.spice"


def crossings(points, level):
    """Rising and falling crossings of a PWL list of (time, level) pairs, levels given as strings or numbers."""
    value = lambda word: {"{vdd}": 1.8, "{vdd/2}": 0.9}.get(word, word)
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        v0, v1 = float(value(v0)), float(value(v1))
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (t1 - t0) * (level - v0) / (v1 - v0), v1 > v0))
    return found


@pytest.mark.parametrize("flip", [0, 1])
@pytest.mark.parametrize("warmup", [False, True])
def test_search_stimulus_puts_each_skew_on_its_strobe(flip, warmup):
    skews = [60.0, -3.25, -60.0, 7.5]
    trial = skew_search.Pattern(flip, skews, [1, 3], warmup=warmup)
    dqs = [time for time, rising in crossings(skew_search.pin_points([0.0] * 4, False, trial.first_rise), 0.9) if rising]
    dq = crossings(skew_search.pin_points(skews, bool(flip), trial.first_rise), 0.9)
    compared = [time for time, rising in dq if rising != bool(flip)]
    assert len(dqs) == 4 and len(compared) == 4
    for strobe, skew in enumerate(skews):
        assert dqs[strobe] == pytest.approx(trial.crossing(strobe))
        assert compared[strobe] - dqs[strobe] == pytest.approx(skew * 1e-12, abs=1e-16)


def test_warm_up_state_is_taken_where_a_search_transient_starts():
    # the pins of a search transient start flat, a quarter period ahead of the first rising ramp
    warmup = skew_search.Pattern(1, [60.0] * 4, [], warmup=True)
    points = skew_search.pin_points(warmup.skews, True, warmup.first_rise)
    last_edge = max(time for time, level in points)
    assert last_edge < warmup.state_time < skew_search.FIRST_RISE + 4 * skew_search.PERIOD
    assert skew_search.FIRST_RISE + 4 * skew_search.PERIOD - warmup.state_time == pytest.approx(skew_search.SNAPSHOT_LEAD)
    assert points[0] == (0.0, "{vdd}") and points[-1][1] == "{vdd}"
    search = skew_search.pattern(1, [60.0], [0.0])
    assert search.crossing(0) == pytest.approx(skew_search.SNAPSHOT_LEAD + skew_search.RAMP / 2)


def test_core_nodes_follow_the_extracted_names():
    schematic = "\n".join([".subckt skew_core a b", "xlat dp dn clkp clkn qp qn ib7 pd vdda vssa cml_latch", ".ends"])
    extracted = "\n".join([".subckt skew_core a b", "X0 xlat_mp xlat_mn vssa vssa sky130_fd_pr__nfet_01v8", ".ends"])
    assert skew_search.core_node(schematic, "xlat.mp") == "xdut.xcore.xlat.mp"
    assert skew_search.core_node(extracted, "xlat.mp") == "xdut.xcore.xlat_mp"
    assert skew_search.core_node(extracted, "clkp") == "xdut.xcore.clkp"


def test_search_log_without_a_measure_fails():
    with pytest.raises(skew_search.RunFailed, match="master_1"):
        skew_search.parse("clock_0 = 5.39e-09\nmaster_0 = 1e-3\nslave_0 = 0.4\n", ["master_0", "master_1"])


@pytest.mark.parametrize("line", ["Warning: source stepping failed", "Transient op started"])
def test_failed_operating_point_voids_a_run(tmp_path, line):
    with pytest.raises(skew_search.RunFailed, match="operating point"):
        skew_search.check_log(f"Note: Starting dynamic gmin stepping\n{line}\n")
    log = tmp_path / "run.log"
    log.write_text(f"Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n{line}\n")
    done = subprocess.run([sys.executable, str(BENCHES / "check_op.py"), str(log)], capture_output=True, text=True)
    assert done.returncode == 1 and "operating point failed" in done.stderr


def test_solved_operating_point_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Source stepping completed\n")
    assert subprocess.run([sys.executable, str(BENCHES / "check_op.py"), str(log)]).returncode == 0
    skew_search.check_log(log.read_text())


def fake_ngspice(op_log):
    """Stands in for ngspice: a warm-up from the nodeset fails its operating point, an .op deck logs op_log."""
    def run(place, text):
        (place / "run.sp").write_text(text)
        if "wrnodev op.ic" in text:
            if "completed" in op_log:
                (place / "op.ic").write_text(".ic v(vdda) = 1.8\n")
            return op_log
        if ".nodeset" in text:
            return "Warning: source stepping failed\nNote: Transient op started\n"
        (place / "state.ic").write_text(".ic v(vdda) = 1.8\n")
        return "Note: Starting transient\n"
    return run


def test_warm_up_whose_operating_point_fails_starts_from_a_separate_op(tmp_path, monkeypatch):
    monkeypatch.setattr(skew_search, "kit_cell", lambda name: "")
    monkeypatch.setattr(skew_search.Simulator, "run", staticmethod(fake_ngspice("Note: Source stepping completed\n")))
    simulate = skew_search.Simulator(tmp_path, NETLIST, "header.spice", io.StringIO())
    assert simulate(skew_search.Pattern(1, [60.0] * 4, [], warmup=True)) == []
    warm = (tmp_path / "run001" / "run.sp").read_text()
    assert f'.include "{tmp_path / "run001" / "op" / "op.ic"}"' in warm and ".nodeset" not in warm
    assert simulate.state == tmp_path / "run001" / "state.ic"


def test_warm_up_fails_when_the_separate_op_fails_too(tmp_path, monkeypatch):
    monkeypatch.setattr(skew_search, "kit_cell", lambda name: "")
    monkeypatch.setattr(skew_search.Simulator, "run", staticmethod(fake_ngspice("Warning: source stepping failed\n")))
    simulate = skew_search.Simulator(tmp_path, NETLIST, "header.spice", io.StringIO())
    with pytest.raises(skew_search.RunFailed, match="operating point failed"):
        simulate(skew_search.Pattern(1, [60.0] * 4, [], warmup=True))


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(BENCHES / "check_op.py"), str(tmp_path / "run.log")], capture_output=True, text=True)
    assert done.returncode == 1


# ----------------------------------------------------------------------------
# Wake-up: first strobe after which every decision is right
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("skew_ps", [5, -5])
def test_wakeup_counts_from_the_first_lasting_good_decision(tmp_path, skew_ps):
    # reads fall 3.5 ns after each rise at 2.5 + 2.5 n ns, so 62 ns first reaches the strobe of 60 ns
    values, log = run_bench(tmp_path, "wakeup.sp", "fake_wakeup.inc", skew_ps=skew_ps, good_from="62n", bad_at="1")
    assert values["valid_ns"] == pytest.approx(60 - 1.05, abs=0.01), log


def test_wakeup_restarts_after_a_late_wrong_decision(tmp_path):
    # a wrong read at 101 ns belongs to the strobe of 97.5 ns, so the count starts at 100 ns
    values, log = run_bench(tmp_path, "wakeup.sp", "fake_wakeup.inc", skew_ps=5, good_from="62n", bad_at="101n")
    assert values["valid_ns"] == pytest.approx(100 - 1.05, abs=0.01), log


def test_wakeup_with_a_wrong_last_decision_fails_and_says_why(tmp_path):
    # the read at 156 ns belongs to the last strobe of the run (152.5 ns), so no decision lasts
    values, log = run_bench(tmp_path, "wakeup.sp", "fake_wakeup.inc", skew_ps=5, good_from="62n", bad_at="156n")
    assert values["valid_ns"] > 150, log
    assert "no lasting valid decision" in log, log


# ----------------------------------------------------------------------------
# Start-up: the slower of current and vref, over the three cases
# ----------------------------------------------------------------------------

def test_startup_takes_the_slowest_case_and_quantity(tmp_path):
    # vref lags a 100 ns ramp by 20 ns, so it needs 20 ns * ln(62.6 mV / 1 mV) after the ramp
    values, log = run_bench(tmp_path, "startup.sp", "fake_startup.inc")
    assert values["bias_ns"] == pytest.approx(20 * 4.137, abs=1.5), log


def test_startup_of_a_dead_bias_fails(tmp_path):
    values, log = run_bench(tmp_path, "startup.sp", "fake_startup_dead.inc")
    assert values["bias_ns"] > 150, log
    assert "bias_ok low" in log and "below the band" in log, log


# ----------------------------------------------------------------------------
# Function stimulus: edges, selects and expected decisions
# ----------------------------------------------------------------------------

def crossing(points, after):
    """The 50 % crossing of the first edge of a PWL (time, high) list after the given time."""
    for (first, low), (second, high) in zip(points, points[1:]):
        if first >= after and low != high:
            return (first + second) / 2, high
    raise AssertionError(f"no edge after {after}")


def parse_pwl(text, name):
    body = re.search(rf"(?ms)^{name} \S+ 0 pwl\((.*?)^\+ \)", text)[1]
    words = re.sub(r"(?m)^\+", " ", body).split()
    return [(float(time[:-1]) * 1e-12 if time.endswith("p") else float(time), value == "{vdd}") for time, value in zip(words[::2], words[1::2])]


LANE_SETS = list(function_stimulus.FILES)


@pytest.mark.parametrize("lanes", LANE_SETS)
def test_function_stimulus_puts_each_step_on_its_lane(lanes):
    text = function_stimulus.generate(lanes)
    dqs = parse_pwl(text, "vdqs")
    pins = [parse_pwl(text, f"vdq{lane}") for lane in range(8)]
    selects = [parse_pwl(text, f"vsel{bit}") for bit in range(3)]
    flip_pin = parse_pwl(text, "vflip")
    for index, (flip, lane, skew) in enumerate(function_stimulus.steps(lanes)):
        strobe = function_stimulus.schedule(lanes)[1][index][-1]
        edge = function_stimulus.FIRST_EDGE + strobe * function_stimulus.PERIOD
        start = edge - function_stimulus.PERIOD / 4
        assert crossing(dqs, start) == pytest.approx((edge, True))
        time, rising = crossing(pins[lane], start)
        assert time - edge == pytest.approx(skew * 1e-12, abs=1e-15)
        assert rising == (flip == 0)
        other = (lane + 1) % 8
        assert crossing(pins[other], start)[1] == (flip == 1)
        level = lambda points: [high for time, high in points if time <= edge][-1]
        assert [level(pins) for pins in selects] == [bool(lane >> bit & 1) for bit in range(3)]
        assert level(flip_pin) == bool(flip)


@pytest.mark.parametrize("lanes", LANE_SETS)
def test_function_reads_expect_lead_for_negative_skew(lanes):
    text = function_stimulus.generate(lanes)
    terms = re.findall(r"abs\((\d)-floor\((q(\d\d)_\d)/vccd", text)
    assert len(terms) == 2 * len(function_stimulus.steps(lanes))
    for expected, _, step in terms:
        assert int(expected) == int(function_stimulus.steps(lanes)[int(step)][2] < 0)


@pytest.mark.parametrize("lanes", LANE_SETS)
def test_function_stimulus_is_committed_as_generated(lanes):
    assert (BENCHES / function_stimulus.FILES[lanes]).read_text() == function_stimulus.generate(lanes)


# ----------------------------------------------------------------------------
# Demonstration: captured levels read as lead or lag
# ----------------------------------------------------------------------------

import demo  # noqa: E402


def test_demo_reads_each_captured_level_as_lead_or_lag():
    text = ("polarity slow flip=1.0 skew_ps=-5.0: q1=1.61, q2=1.6, q3=0.02, q4=1.62, errors=1\n"
            "polarity slow flip=0.0 skew_ps=20.0: q1=1e-5, q2=2e-5, q3=0.9, q4=0.7, errors=0\n")
    found = demo.decisions(text, {"slow": 1.62})
    assert found == [("slow", -5.0, 1, [True, True, False, True], 1), ("slow", 20.0, 0, [False, False, True, False], 0)]


def test_demo_fails_on_a_garbled_line():
    with pytest.raises(KeyError):
        demo.decisions("polarity typical flip=1.0 skew_ps=5.0: q1=0.1, errors=0\n", {"typical": 1.8})
    done = subprocess.run([sys.executable, str(BENCHES / "demo.py")], input="nothing here\n", capture_output=True,
                          text=True)
    assert done.returncode != 0
