# ----------------------------------------------------------------------------
# test_model.py    known answers for the model bench's own measurements
# ----------------------------------------------------------------------------

import io
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from skew_search import HISTORY_PS, PERIOD, RunFailed  # noqa: E402

# ----------------------------------------------------------------------------
# The model alone
# ----------------------------------------------------------------------------

QUIET = {
    "DQ_RISE_DELAY_PS": 180.0,
    "DQ_FALL_DELAY_PS": 174.5,
    "DQS_RISE_DELAY_PS": 177.0,
    "CORE_FLIP_IN_PHASE_AFTER_LEAD_PS": -0.4,
    "CORE_FLIP_IN_PHASE_AFTER_LAG_PS": 1.3,
    "CORE_FLIP_OUT_PHASE_AFTER_LEAD_PS": 2.2,
    "CORE_FLIP_OUT_PHASE_AFTER_LAG_PS": 0.7,
    "NOISE_SIGMA_PS": 0.0,
    "WAKEUP_NS": 20.0,
    "LATENCY_PS": 900.0,
}


@pytest.fixture(scope="module")
def quiet_model(tmp_path_factory):
    return model_bench.Model(tmp_path_factory.mktemp("quiet"), QUIET)


@pytest.mark.parametrize("flip, history, expected", [
    # pin skew at the flip = core flip less (DQ delay - DQS delay)
    (0, HISTORY_PS, 1.3 - 3.0),
    (0, -HISTORY_PS, -0.4 - 3.0),
    (1, HISTORY_PS, 0.7 + 2.5),
    (1, -HISTORY_PS, 2.2 + 2.5),
])
def test_model_flips_where_its_parameters_say(quiet_model, flip, history, expected):
    assert model_bench.model_flip(quiet_model, flip, history) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("flip, lag, lead, worst", [
    (0, -1.7, -3.4, -3.4),     # after a lead the larger magnitude
    (1, 3.2, 4.7, 4.7),
])
def test_model_offset_takes_the_history_of_larger_magnitude(tmp_path, flip, lag, lead, worst):
    figures = model_bench.model_offset(tmp_path, flip, QUIET)
    assert figures["model_after_lag_ps"] == pytest.approx(lag, abs=0.05)
    assert figures["model_after_lead_ps"] == pytest.approx(lead, abs=0.05)
    assert figures["model_offset_ps"] == pytest.approx(worst, abs=0.05)


def test_model_offset_after_a_lag_of_larger_magnitude(tmp_path):
    parameters = QUIET | {"CORE_FLIP_IN_PHASE_AFTER_LEAD_PS": 3.5, "CORE_FLIP_IN_PHASE_AFTER_LAG_PS": 7.0}
    figures = model_bench.model_offset(tmp_path, 0, parameters)
    assert figures["model_after_lag_ps"] == pytest.approx(4.0, abs=0.05)
    assert figures["model_after_lead_ps"] == pytest.approx(0.5, abs=0.05)
    assert figures["model_offset_ps"] == pytest.approx(4.0, abs=0.05)


def test_model_noise_shows_its_sigma(tmp_path):
    figures = model_bench.model_offset(tmp_path, 0, QUIET | {"NOISE_SIGMA_PS": 1.5}, seed=7)
    assert figures["model_after_lag_ps"] == pytest.approx(-1.7, abs=0.05)
    assert figures["model_noise_sigma_ps"] == pytest.approx(1.5, rel=0.2)


def test_wrong_decision_rate_follows_the_noise(tmp_path):
    # flip point -1.7 ps after a lag and -3.4 ps after a lead, 1 ps of noise: far from both nothing is wrong,
    # and at -1 ps, above both, about three in four decisions are lag although the DQ edge leads
    model = model_bench.Model(tmp_path, QUIET | {"NOISE_SIGMA_PS": 1.0}, seed=3)
    rates = dict(model_bench.decision_rate(model, 0))
    assert rates[-8.0] == 0 and rates[8.0] == 0 and rates[3.0] == 0
    assert rates[-1.0] == pytest.approx(0.75, abs=0.12)
    assert rates[-6.0] < 0.02


def test_model_flip_outside_its_window_says_so(tmp_path):
    model = model_bench.Model(tmp_path, QUIET | {"CORE_FLIP_IN_PHASE_AFTER_LAG_PS": 80.0})
    with pytest.raises(model_bench.WindowEdge):
        model_bench.model_flip(model, 0, HISTORY_PS)


# ----------------------------------------------------------------------------
# Model output parsing
# ----------------------------------------------------------------------------

def test_decisions_are_read_in_strobe_order():
    text = "strobe 1 2.0000 0\nstrobe 0 60.0000 1\n"
    assert model_bench.read_decisions(text, [60.0, 2.0]) == [True, False]


@pytest.mark.parametrize("text", [
    "strobe 0 60.0000 1\n",                           # a strobe missing
    "strobe 0 60.0000 1\nstrobe 1 2.0000 x\n",        # no valid decision
    "",
])
def test_garbled_model_output_fails(text):
    with pytest.raises(RunFailed):
        model_bench.read_decisions(text, [60.0, 2.0])


# ----------------------------------------------------------------------------
# Block runs, on logs and tables written for the test
# ----------------------------------------------------------------------------

STAND_IN = CASES / "model_empty.spice"


def conversion_log(flip, dq_rise_ps, dq_fall_ps, dqs_ps, flip_lag_ps, flip_lead_ps, slope_mv_ps, master_mv_ps,
                   centre=0.0, span=model_bench.FIRST_SPAN_PS, saturation_mv=None):
    """An ngspice log of the conversion run for an ideal path with the given figures.

    With saturation_mv the master figure is a tanh of that height, as a fast latch gives.
    """
    _, tests, pattern = model_bench.conversion_deck(flip, STAND_IN, STAND_IN, STAND_IN, centre, span)
    lines = []
    for index, (strobe, history, skew) in enumerate(tests):
        cross = pattern.crossing(strobe)
        dq_cross = cross + skew * 1e-12
        rising_at = dq_cross + (PERIOD / 2 if flip else 0.0)
        falling_at = dq_cross + (0.0 if flip else PERIOD / 2)
        flip_ps = flip_lag_ps if history > 0 else flip_lead_ps
        # the latch input crosses zero 0.3 ps before the master does
        lines += [f"dq_rise_{index} = {rising_at + dq_rise_ps * 1e-12:.9e}",
                  f"dq_fall_{index} = {falling_at + dq_fall_ps * 1e-12:.9e}",
                  f"dqs_rise_{index} = {cross + dqs_ps * 1e-12:.9e}",
                  f"clock_{index} = {cross + 350e-12:.9e}",
                  f"latch_{index} = {-slope_mv_ps * 1e-3 * (skew - flip_ps + 0.3):.9e}",
                  f"master_{index} = {master(master_mv_ps * (flip_ps - skew), saturation_mv) * 1e-3:.9e}"]
    return "\n".join(lines) + "\n"


def master(linear_mv, saturation_mv):
    return linear_mv if saturation_mv is None else saturation_mv * math.tanh(linear_mv / saturation_mv)


@pytest.mark.parametrize("flip", [0, 1])
def test_conversion_figures_of_a_known_path(monkeypatch, tmp_path, flip):
    log = conversion_log(flip, 178.0, 172.0, 176.5, flip_lag_ps=1.2, flip_lead_ps=-0.5, slope_mv_ps=5.0,
                         master_mv_ps=30.0)
    monkeypatch.setattr(model_bench, "run_spice", lambda place, text: log)
    figures = model_bench.conversion(flip, tmp_path, STAND_IN, STAND_IN, STAND_IN, io.StringIO())
    front_end = (172.0 if flip else 178.0) - 176.5
    assert figures["dq_rise_delay_ps"] == pytest.approx(178.0, abs=0.01)
    assert figures["dq_fall_delay_ps"] == pytest.approx(172.0, abs=0.01)
    assert figures["dqs_rise_delay_ps"] == pytest.approx(176.5, abs=0.01)
    assert figures["front_end_skew_ps"] == pytest.approx(front_end, abs=0.01)
    assert figures["block_flip_after_lag_ps"] == pytest.approx(1.2, abs=0.01)
    assert figures["block_flip_after_lead_ps"] == pytest.approx(-0.5, abs=0.01)
    assert figures["converter_flip_after_lag_ps"] == pytest.approx(1.2 + front_end, abs=0.01)
    assert figures["core_flip_after_lag_ps"] == pytest.approx(1.2 + front_end, abs=0.01)
    assert figures["core_flip_after_lead_ps"] == pytest.approx(-0.5 + front_end, abs=0.01)
    assert figures["amplifier_zero_after_lag_ps"] == pytest.approx(0.9 + front_end, abs=0.01)
    assert figures["conversion_slope_mv_ps"] == pytest.approx(5.0, rel=0.01)
    assert figures["latch_offset_after_lag_mv"] == pytest.approx(-1.5, abs=0.01)
    assert figures["latch_offset_after_lead_mv"] == pytest.approx(-1.5, abs=0.01)
    assert figures["master_slope_mv_ps"] == pytest.approx(-30.0, rel=0.01)


def test_conversion_centres_its_test_strobes(monkeypatch, tmp_path):
    # a DQS path 11.5 ps fast: the test strobes move with it and the figures stay exact
    log = conversion_log(1, 169.0, 171.0, 158.0, flip_lag_ps=-12.6, flip_lead_ps=-13.1, slope_mv_ps=4.0,
                         master_mv_ps=35.0, centre=-13.0)
    monkeypatch.setattr(model_bench, "run_spice", lambda place, text: log)
    figures = model_bench.conversion(1, tmp_path, STAND_IN, STAND_IN, STAND_IN, io.StringIO(), centre=-13.0)
    assert [skew for _, _, skew in model_bench.conversion_pattern(-13.0, 1.5)[1]] == [-14.5, -11.5, -13.0]
    assert figures["block_flip_after_lag_ps"] == pytest.approx(-12.6, abs=0.01)
    assert figures["block_flip_after_lead_ps"] == pytest.approx(-13.1, abs=0.01)
    assert figures["core_flip_after_lag_ps"] == pytest.approx(-12.6 + 13.0, abs=0.01)


@pytest.mark.parametrize("centre, runs", [(0.4, 2), (3.3, 3), (0.9, 1)])
def test_conversions_close_in_on_a_saturating_master(monkeypatch, tmp_path, centre, runs):
    # 120 mV/ps that saturates at 300 mV: 1.5 ps off the flip point the figure is already bent
    calls = []

    def conversion(flip, place, netlist, header, state, log, centre, span):
        calls.append((centre, span))
        log_text = conversion_log(flip, 170.0, 172.0, 170.0, flip_lag_ps=0.9, flip_lead_ps=0.3, slope_mv_ps=5.0,
                                  master_mv_ps=120.0 if centre != 0.9 else 20.0, centre=centre, span=span,
                                  saturation_mv=300.0)
        monkeypatch.setattr(model_bench, "run_spice", lambda place, text: log_text)
        return real(flip, place, netlist, header, state, log, centre, span)

    real = model_bench.conversion
    monkeypatch.setattr(model_bench, "conversion", conversion)
    figures = model_bench.conversions(0, tmp_path, STAND_IN, STAND_IN, STAND_IN, centre, io.StringIO())
    assert figures["conversion_runs"] == runs == len(calls)
    assert figures["master_largest_mv"] <= model_bench.MASTER_LINEAR_MV
    assert figures["block_flip_after_lag_ps"] == pytest.approx(0.9, abs=0.05)
    assert figures["block_flip_after_lead_ps"] == pytest.approx(0.3, abs=0.1)


def test_conversion_with_a_measure_missing_fails(monkeypatch, tmp_path):
    log = conversion_log(0, 178.0, 172.0, 176.5, 1.2, -0.5, 5.0, 30.0)
    log = "\n".join(line for line in log.splitlines() if not line.startswith("master_1 "))
    monkeypatch.setattr(model_bench, "run_spice", lambda place, text: log)
    with pytest.raises(RunFailed):
        model_bench.conversion(0, tmp_path, STAND_IN, STAND_IN, STAND_IN, io.StringIO())


def test_conversion_without_a_slope_fails(monkeypatch, tmp_path):
    log = conversion_log(0, 178.0, 172.0, 176.5, 1.2, -0.5, 0.0, 30.0)
    monkeypatch.setattr(model_bench, "run_spice", lambda place, text: log)
    with pytest.raises(RunFailed):
        model_bench.conversion(0, tmp_path, STAND_IN, STAND_IN, STAND_IN, io.StringIO())


def test_noise_over_the_slope(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench, "run_spice", lambda place, text: "latch_noise_v = 4.0e-03\n")
    figures = model_bench.noise(0, tmp_path, STAND_IN, STAND_IN, slope_mv_ps=5.0)
    assert figures["noise_mv"] == pytest.approx(4.0)
    assert figures["noise_sigma_ps"] == pytest.approx(0.8)


@pytest.mark.parametrize("log", ["", "latch_noise_v = nan\n", "latch_noise_v = 0\n"])
def test_noise_that_cannot_be_read_fails(monkeypatch, tmp_path, log):
    monkeypatch.setattr(model_bench, "run_spice", lambda place, text: log)
    with pytest.raises((RunFailed, ValueError)):
        model_bench.noise(0, tmp_path, STAND_IN, STAND_IN, slope_mv_ps=5.0)


def test_wakeup_figures_of_a_known_run(monkeypatch, tmp_path):
    log = ("line_settle = 1.2e-08\nvref_settle = 3.1e-08\nmux_settle = 8.1e-08\n"
           "line_end = 4.8e-05\nvref_end = 3.15e-01\nmux_end = 3.1e-01\nmux_band = 1.6e-03\n")
    monkeypatch.setattr(model_bench, "run_spice", lambda place, text: log)
    figures = model_bench.wakeup(tmp_path, STAND_IN, STAND_IN, io.StringIO())
    assert figures["bias_settle_ns"] == pytest.approx(11.0, abs=0.01)
    assert figures["vref_settle_ns"] == pytest.approx(30.0, abs=0.01)
    assert figures["attn_settle_ns"] == pytest.approx(80.0, abs=0.01)
    assert figures["wakeup_ns"] == pytest.approx(80.0, abs=0.01)


@pytest.mark.parametrize("log", [
    "line_settle = 1.2e-08\nvref_settle = 3.1e-08\nline_end = 4.8e-05\nmux_end = 3.1e-01\n",      # no mux_settle
    "line_settle = 1.2e-08\nvref_settle = 3.1e-08\nmux_settle = 8.1e-08\nline_end = 2e-09\nmux_end = 0.3\n",
    "line_settle = 1.2e-08\nvref_settle = 1.95e-07\nmux_settle = 8.1e-08\nline_end = 4.8e-05\nmux_end = 0.3\n",
    "line_settle = 1.2e-08\nvref_settle = garbled\nmux_settle = 8.1e-08\nline_end = 4.8e-05\nmux_end = 0.3\n",
])
def test_wakeup_that_cannot_be_read_fails(monkeypatch, tmp_path, log):
    # a missing measure, a bias that never started, vref still moving at the end, a garbled number
    monkeypatch.setattr(model_bench, "run_spice", lambda place, text: log)
    with pytest.raises(RunFailed):
        model_bench.wakeup(tmp_path, STAND_IN, STAND_IN, io.StringIO())


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

BLOCKS = {"dq_rise_delay_ps": 170.0, "dq_fall_delay_ps": 172.0, "dqs_rise_delay_ps": 170.0,
          "core_flip_after_lead_ps": 0.4, "core_flip_after_lag_ps": 0.8, "noise_sigma_ps": 1.0, "wakeup_ns": 80.0,
          "master_slope_mv_ps": -30.0}


@pytest.mark.parametrize("model_out, transistors_out", [(True, False), (False, True), (True, True)])
def test_bench_fails_a_search_that_left_its_window(monkeypatch, tmp_path, model_out, transistors_out):
    def model_offset(folder, flip, parameters):
        if model_out:
            raise model_bench.WindowEdge("the model decided lead at every skew")
        return {"model_after_lag_ps": 0.8, "model_after_lead_ps": 0.4, "model_offset_ps": 0.8}

    def transistor_offset(simulate, flip, seeds):
        if transistors_out:
            raise model_bench.skew_search.WindowEdge("the decision at +50.00 ps, the window's edge, was lead")
        return {"transistor_after_lag_ps": 0.8, "transistor_after_lead_ps": 0.4, "transistor_offset_ps": 0.8}

    monkeypatch.setattr(model_bench, "block_runs", lambda *args, **kwargs: dict(BLOCKS))
    monkeypatch.setattr(model_bench, "model_offset", model_offset)
    monkeypatch.setattr(model_bench, "transistor_offset", transistor_offset)
    monkeypatch.setattr(model_bench.skew_search, "Simulator", lambda *args: None)
    log = io.StringIO()
    figures = model_bench.bench(tmp_path, STAND_IN, STAND_IN, 0, log)
    assert figures["offset_error_ps"] > 1.0
    assert "window" in log.getvalue()


def test_bench_compares_like_with_like(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench, "block_runs", lambda *args, **kwargs: dict(BLOCKS))
    monkeypatch.setattr(model_bench, "model_offset", lambda folder, flip, parameters: {
        "model_after_lag_ps": 0.8, "model_after_lead_ps": -1.3, "model_offset_ps": -1.3})
    monkeypatch.setattr(model_bench, "transistor_offset", lambda simulate, flip, seeds: {
        "transistor_after_lag_ps": 1.1, "transistor_after_lead_ps": -1.0, "transistor_offset_ps": -1.0})
    monkeypatch.setattr(model_bench.skew_search, "Simulator", lambda *args: None)
    figures = model_bench.bench(tmp_path, STAND_IN, STAND_IN, 0, io.StringIO())
    assert figures["offset_error_ps"] == pytest.approx(0.3)
    assert figures["after_lag_error_ps"] == pytest.approx(0.3)
    assert figures["after_lead_error_ps"] == pytest.approx(0.3)
