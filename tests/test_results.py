# ----------------------------------------------------------------------------
# test_results.py    known answers for the documents' results tables
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import results  # noqa: E402

SPEC = [{"name": "offset", "figure": "offset.offset_abs_ps", "max": 3.0, "unit": "ps", "about": "skew offset"},
        {"name": "slack", "figure": "flow.slack_ns", "min": 0, "unit": "ns", "about": "slack"}]


def write_values(run, lines):
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_its_largest_and_of_a_min_row_its_smallest(tmp_path, order):
    lines = ["offset,typical flip=0,0.87,ps,extracted", "offset,slow flip=1,3.4,ps,extracted",
             "slack,typical,0.09,ns,schematic", "slack,typical,-0.2,ns,schematic"][::order]
    write_values(tmp_path, lines)
    rows = results.result_rows("measureskew", SPEC, results.values(tmp_path), {"measureskew:spec:offset"})
    assert "| 3.4 ps | slow flip=1 | 0.87 to 3.4 | missed, on the open items (extracted core) |" in rows[2]
    write_values(tmp_path, ["offset,typical flip=0,0.87,ps,netlist of another kind"])
    with pytest.raises(results.Missing):
        results.result_rows("measureskew", SPEC, results.values(tmp_path), set())
    assert "| -0.2 ns | typical |" in rows[3] and "missed" in rows[3]


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(results.Missing):
        results.values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,value\noffset,0.8\n")
    with pytest.raises(results.Missing):
        results.values(tmp_path)


def test_run_time_is_the_span_of_each_simulation_folder(tmp_path):
    run = tmp_path / "measureskew"
    for name, start, end in (("typical", 1000.0, 1300.0), ("slow", 1000.0, 1060.0)):
        folder = run / "spec" / "polarity" / name
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("deck\n")
        (folder / "run.log").write_text("log\n")
        os.utime(folder / "run.sp", (start, start))
        os.utime(folder / "run.log", (end, end))
        os.utime(folder, (end, end))
    rows = results.time_rows([run])
    assert rows[2] == "| `polarity` | 2 | 300 | 60 |  |  | 6.0 |"
    with pytest.raises(results.Missing):
        results.time_rows([tmp_path / "empty"])


def test_sample_spread_counts_only_samples_with_a_figure(tmp_path):
    run = tmp_path / "measureskew"
    for flip in (0, 1):
        for index, (offset, hysteresis) in enumerate(((1.0, -0.2), (3.0, 0.4), (500.0, None)), start=1):
            folder = run / "spec" / "offset" / f"typical_flip_{flip}_sample_{index}"
            folder.mkdir(parents=True)
            text = f"offset_ps = {offset}\n" + (f"hysteresis_ps = {hysteresis}\n" if hysteresis is not None else "")
            (folder / "command.log").write_text(text)
    rows = results.sample_rows(run)
    assert rows[2] == "| in-phase | 2 of 3 | 1.41 | 1, 3 | -0.2, 0.4 |"
