import csv
import pathlib

import pytest

from crossings.record import RecordError, main, read_log, records

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "crossings"


def test_rows_of_a_log_with_a_met_and_a_missed_row():
    code, rows = read_log((CASES / "baylof" / "ff_hot_low.log").read_text())
    assert code == 0
    assert [(row, status) for row, status, _ in rows] == [
        ("reference_loop_gain", "met on the schematic"), ("iout_trimmed", "missed on the schematic")]
    assert rows[1][2].startswith("5.912 uA")


def test_failed_run_is_recorded_as_failed():
    found = records(CASES)
    assert ("baylof", "ss_hot_low", "", "run failed", "exit 1") in found
    assert len(found) == 3


def test_record_file(tmp_path):
    output = tmp_path / "record.csv"
    main(CASES, output)
    with open(output) as handle:
        rows = list(csv.DictReader(handle))
    assert [row["status"] for row in rows] == ["met on the schematic", "missed on the schematic", "run failed"]
    assert rows[0]["corner"] == "ff_hot_low" and rows[0]["configuration"] == "baylof"


@pytest.mark.parametrize("text", [
    "row reference_loop_gain, met on the schematic: -7.56 dB\n",                      # no exit line
    "row reference_loop_gain met on the schematic -7.56 dB\nexit 0\n",                # garbled row line
    "exit 0\nrow reference_loop_gain, met on the schematic: -7.56 dB\n",              # exit line not last
    "",
])
def test_garbled_log_fails(text):
    with pytest.raises(RecordError):
        read_log(text)


def test_run_that_judged_nothing_fails(tmp_path):
    (tmp_path / "baylof").mkdir()
    (tmp_path / "baylof" / "tt.log").write_text("stability tt: loop_gain_db=-7.5\nexit 0\n")
    with pytest.raises(RecordError):
        records(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(RecordError):
        records(tmp_path)
