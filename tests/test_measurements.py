# ----------------------------------------------------------------------------
# test_measurements.py    known answers for the benches' own measurements
# ----------------------------------------------------------------------------
"""Each bench's search or settling code runs unchanged on an ideal stand-in for the detector."""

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

@pytest.mark.parametrize("flip_true", [3.7, -6.2, 0.6])
def test_offset_finds_a_known_flip_point(tmp_path, flip_true):
    values, log = run_bench(tmp_path, "offset.sp", "fake_flip.inc", flip_true=flip_true)
    assert values["offset_ps"] == pytest.approx(flip_true, abs=0.05), log
    assert values["offset_abs_ps"] == pytest.approx(abs(flip_true), abs=0.05), log


def test_offset_fails_without_the_capture_output(tmp_path):
    values, log = run_bench(tmp_path, "offset.sp", "fake_no_capture.inc", flip_true=1.0)
    assert re.search(r"(?i)error.*capq|capq.*(no such|not available)", log), log


# ----------------------------------------------------------------------------
# Ripple: the worst shift over the phases, whichever phase holds it
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("shift_a, shift_b, worst", [(0.8, -1.3, 1.3), (-1.3, 0.8, 1.3), (1.7, 0.4, 1.7)])
def test_ripple_takes_the_largest_shift(tmp_path, shift_a, shift_b, worst):
    values, log = run_bench(tmp_path, "ripple.sp", "fake_ripple.inc", flip_true=-2.1, phase_a=90, phase_b=270,
                            shift_a=shift_a, shift_b=shift_b)
    assert values["quiet"] == pytest.approx(-2.1, abs=0.05), log
    assert values["shift_ps"] == pytest.approx(worst, abs=0.06), log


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


# ----------------------------------------------------------------------------
# Start-up: the slower of current and vref, over the three cases
# ----------------------------------------------------------------------------

def test_startup_takes_the_slowest_case_and_quantity(tmp_path):
    # vref lags a 100 ns ramp by 20 ns, so it needs 20 ns * ln(62.6 mV / 1 mV) after the ramp
    values, log = run_bench(tmp_path, "startup.sp", "fake_startup.inc")
    assert values["bias_ns"] == pytest.approx(20 * 4.137, abs=1.5), log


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


def test_function_stimulus_puts_each_step_on_its_lane():
    text = function_stimulus.generate()
    dqs = parse_pwl(text, "vdqs")
    lanes = [parse_pwl(text, f"vdq{lane}") for lane in range(8)]
    selects = [parse_pwl(text, f"vsel{bit}") for bit in range(3)]
    flip_pin = parse_pwl(text, "vflip")
    for index, (flip, lane, skew) in enumerate(function_stimulus.steps()):
        strobe = function_stimulus.schedule()[1][index][-1]
        edge = function_stimulus.FIRST_EDGE + strobe * function_stimulus.PERIOD
        start = edge - function_stimulus.PERIOD / 4
        assert crossing(dqs, start) == pytest.approx((edge, True))
        time, rising = crossing(lanes[lane], start)
        assert time - edge == pytest.approx(skew * 1e-12, abs=1e-15)
        assert rising == (flip == 0)
        other = (lane + 1) % 8
        assert crossing(lanes[other], start)[1] == (flip == 1)
        level = lambda points: [high for time, high in points if time <= edge][-1]
        assert [level(pins) for pins in selects] == [bool(lane >> bit & 1) for bit in range(3)]
        assert level(flip_pin) == bool(flip)


def test_function_reads_expect_lead_for_negative_skew():
    text = function_stimulus.generate()
    terms = re.findall(r"abs\((\d)-floor\((q(\d\d)_\d)/vccd", text)
    assert len(terms) == 2 * len(function_stimulus.steps())
    for expected, _, step in terms:
        assert int(expected) == int(function_stimulus.steps()[int(step)][2] < 0)


def test_function_stimulus_is_committed_as_generated():
    assert (BENCHES / "function_stimulus.inc").read_text() == function_stimulus.generate()
