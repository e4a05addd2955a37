# ----------------------------------------------------------------------------
# test_logic.py    known answers for the logic and flow bench readers
# ----------------------------------------------------------------------------

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
import flow_bench  # noqa: E402
import function_stimulus  # noqa: E402
import logic_bench  # noqa: E402

FINISHED = "/work/rtl/tb_sequencer.sv:266: $finish called at 5017810000 (1fs)\n"


# ----------------------------------------------------------------------------
# Logic bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("count", [0, 3, 141])
def test_logic_figure_reads_the_count(count):
    log = f"vote 1 at strobe 98: lane 0, flip 0, count 32, vote 1\nfailures = {count}\n" + FINISHED
    assert logic_bench.figure(log, "failures") == count


def test_logic_figure_reads_only_its_own_name():
    log = "unknown_outputs = 7\nfailures = 2\n" + FINISHED
    assert logic_bench.figure(log, "unknown_outputs") == 7
    assert logic_bench.figure(log, "failures") == 2


@pytest.mark.parametrize("log", [
    "failures = 0\n",                                   # stopped before $finish
    FINISHED,                                           # no figure
    "failures = 0\nfailures = 0\n" + FINISHED,          # printed twice
    "failures = x\n" + FINISHED,                        # garbled
    "failures = -1\n" + FINISHED,                       # not a count
])
def test_logic_figure_fails_on_a_broken_log(log):
    with pytest.raises(logic_bench.BenchFailed):
        logic_bench.figure(log, "failures")


def test_logic_bench_fails_when_a_source_does_not_compile(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "SOURCES", ("tests/cases/sequencer_garbled.sv", "model/measureskew.sv"))
    assert logic_bench.main(["logic_bench", str(tmp_path)]) != 0
    assert "failures =" not in capsys.readouterr().out


def test_logic_bench_fails_when_a_source_is_missing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "SOURCES", ("rtl/sequencer.sv", "model/no_such_model.sv"))
    assert logic_bench.main(["logic_bench", str(tmp_path)]) != 0
    assert "=" not in capsys.readouterr().out.replace("CPU", "")


# ----------------------------------------------------------------------------
# Flow bench
# ----------------------------------------------------------------------------

def test_flow_figures_of_a_known_run():
    figures = flow_bench.figures(CASES / "flow")
    # 3 DRC and 1 antenna violations, 2 slew violations and an unconstrained endpoint at fast
    assert figures["violations"] == 7
    # the worst of setup and hold, which is hold at slow and setup at fast
    assert figures["slack_slow_ns"] == pytest.approx(0.04)
    assert figures["slack_fast_ns"] == pytest.approx(-0.12)
    assert figures["setup_slow_ns"] == pytest.approx(0.25)
    assert figures["hold_fast_ns"] == pytest.approx(0.30)


def copy_case(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASES / "flow", folder)
    return folder


@pytest.mark.parametrize("line, replacement", [
    ("corner timed\n", ""),                                          # report cut short
    ("worst slack max 0.2500\n", ""),                                # no setup slack
    ("worst slack min 0.0400\n", "worst slack min 0.0400\nworst slack min 0.0100\n"),  # twice
    ("worst slack max 0.2500\n", "worst slack max INF\n"),           # garbled
    ("max_slew_violations 0\n", ""),                                 # no slew count
])
def test_flow_figures_fail_on_a_broken_timing_report(tmp_path, line, replacement):
    folder = copy_case(tmp_path)
    report = folder / "timing_slow.rpt"
    text = report.read_text()
    assert line in text
    report.write_text(text.replace(line, replacement))
    with pytest.raises(flow_bench.FlowFailed):
        flow_bench.figures(folder)


def test_flow_figures_fail_without_a_corner_report(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "timing_fast.rpt").unlink()
    with pytest.raises(flow_bench.FlowFailed):
        flow_bench.figures(folder)


@pytest.mark.parametrize("name, damage", [
    ("5_2_route.json", lambda metrics: metrics.pop("detailedroute__route__drc_errors")),
    ("5_2_route.json", lambda metrics: metrics.update({"detailedroute__route__drc_errors": "none"})),
    ("6_report.json", lambda metrics: metrics.pop("finish__timing__drv__max_slew")),
])
def test_flow_figures_fail_on_a_missing_metric(tmp_path, name, damage):
    folder = copy_case(tmp_path)
    path = folder / flow_bench.STAGES / name
    metrics = json.loads(path.read_text())
    damage(metrics)
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow_bench.FlowFailed):
        flow_bench.figures(folder)


def test_flow_figures_fail_on_garbled_metrics(tmp_path):
    folder = copy_case(tmp_path)
    (folder / flow_bench.STAGES / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(flow_bench.FlowFailed):
        flow_bench.figures(folder)


def test_flow_figures_fail_without_the_route_log(tmp_path):
    folder = copy_case(tmp_path)
    (folder / flow_bench.STAGES / "5_2_route.json").unlink()
    with pytest.raises(flow_bench.FlowFailed):
        flow_bench.figures(folder)


# ----------------------------------------------------------------------------
# Sequencer reads of the function bench
# ----------------------------------------------------------------------------

def sequencer_errors(tmp_path, ready_at=64, valid_at=98, valid_strobes=1, vote=True, count=32, ready_level=1.0):
    """sequencer_errors of the function bench's reads on stand-in waveforms: each output moves 0.2 ns after
    the rising strobe given, with the strobe first rising 3 ns after the release of pd."""
    period, first = function_stimulus.PERIOD, function_stimulus.PD_RELEASE + 3e-9

    def rise(strobe):
        return first + (strobe - 1) * period + 0.2e-9

    def pwl(node, points):
        words = " ".join(f"{time:.4e} {value}" for time, value in points)
        return f"v{node} {node} 0 pwl(0 0 {words})"

    def step(at, value, until=None):
        points = [(rise(at), 0), (rise(at) + 50e-12, value)]
        if until:
            points += [(rise(until), value), (rise(until) + 50e-12, 0)]
        return points

    deck = ["sequencer reads on stand-in waveforms", ".param vdd=1.8 vccd=1.8",
            f"vstrobe strobe 0 pulse(0 1.8 {first - 25e-12:.4e} 50p 50p 1.2n {period:.4e})",
            pwl("ready", step(ready_at, f"{1.8 * ready_level}")),
            pwl("vote_valid", step(valid_at, "1.8", valid_at + valid_strobes)),
            pwl("vote", step(valid_at, "1.8" if vote else "0")),
            pwl("count", step(valid_at, str(count))),
            *function_stimulus.sequencer_checks(),
            f".tran 20p {rise(valid_at + 4):.4e}", ".end"]
    (tmp_path / "reads.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "reads.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"(?m)^sequencer_errors\s*=\s*(\S+)", done.stdout + done.stderr)
    assert len(found) == 1, done.stdout + done.stderr
    return float(found[0])


@pytest.mark.parametrize("change, errors", [
    ({}, 0),
    ({"ready_at": 65}, 1),
    ({"ready_at": 63}, 1),
    ({"ready_level": 0.5}, 1),
    ({"valid_at": 99}, 4),
    ({"valid_strobes": 2}, 1),
    ({"vote": False, "count": 16}, 2),
    ({"count": 31}, 1),
])
def test_function_bench_counts_a_wrong_ready_or_vote(tmp_path, change, errors):
    assert sequencer_errors(tmp_path, **change) == errors
