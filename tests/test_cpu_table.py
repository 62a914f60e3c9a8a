import pathlib
import shutil

import pytest

from measure import cpu_table

CASE = pathlib.Path(__file__).parent / "cases" / "cpu_table"


def test_runs_add_analyses_and_take_commands_once():
    table = cpu_table.runs(CASE)
    assert table["baylof/spec/settle/ss_cold_ramp_1m"] == pytest.approx(1500.5)
    assert table["baylof/spec/dc/tt"] == pytest.approx(7.0)
    assert table["baylof/spec/mismatch/tt_sample_1"] == pytest.approx(6.5)
    assert len(table) == 4


def test_report_orders_runs_and_benches_longest_first():
    table = {"a/spec/short/tt": 90.0, "a/spec/long/tt": 1200.0, "a/spec/short/ff": 100.0}
    lines = cpu_table.report(table)
    assert lines[0] == "run a/spec/long/tt 20.0 min"
    assert lines[1] == "run a/spec/short/ff 1.7 min"
    assert lines[3] == "bench long 20.0 min"
    assert lines[4] == "bench short 3.2 min"
    assert lines[5] == "total 23.2 min in 3 runs, longest run 20.0 min"
    assert lines[6].startswith("note: the longest run")
    reversed_order = cpu_table.report({"a/spec/short/tt": 1200.0, "a/spec/long/tt": 90.0})
    assert reversed_order[0] == "run a/spec/short/tt 20.0 min"


def test_garbled_time_fails(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    (tmp_path / "case" / "baylof" / "spec" / "dc" / "tt" / "run.log").write_text("Total analysis time (seconds) = abc\n")
    with pytest.raises(cpu_table.CpuTableError):
        cpu_table.runs(tmp_path / "case")


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_table.CpuTableError):
        cpu_table.runs(tmp_path / "missing")
    with pytest.raises(cpu_table.CpuTableError):
        cpu_table.runs(tmp_path)
