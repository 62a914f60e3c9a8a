import pytest

from benches import range_records

TT = "# written by make range-records at tt, revision abc\ncorner,range,compliance_1pct_v\ntt,00,0.25\ntt,11,0.40\n"
COLD = "# written by make range-records at ss_cold, revision abc\ncorner,range,compliance_1pct_v\nss_cold,00,0.22\nss_cold,11,0.37\n"


def test_merge_keeps_every_corner_in_order(tmp_path):
    (tmp_path / "tt.csv").write_text(TT)
    (tmp_path / "ss_cold.csv").write_text(COLD)
    target = tmp_path / "all.csv"
    range_records.merge(target, [tmp_path / "ss_cold.csv", tmp_path / "tt.csv"])
    lines = target.read_text().splitlines()
    assert lines[0].endswith("at ss_cold, revision abc") and lines[1].endswith("at tt, revision abc")
    assert lines[2] == "corner,range,compliance_1pct_v"
    assert lines[3:] == ["ss_cold,00,0.22", "ss_cold,11,0.37", "tt,00,0.25", "tt,11,0.40"]


def test_merge_refuses_a_file_that_is_no_record(tmp_path):
    (tmp_path / "tt.csv").write_text(TT)
    (tmp_path / "bad.csv").write_text("corner,range\n")
    with pytest.raises(ValueError):
        range_records.merge(tmp_path / "all.csv", [tmp_path / "tt.csv", tmp_path / "bad.csv"])


def test_merge_refuses_other_columns(tmp_path):
    (tmp_path / "tt.csv").write_text(TT)
    (tmp_path / "other.csv").write_text("# written by make range-records at ff_hot\ncorner,range\nff_hot,00\n")
    with pytest.raises(ValueError):
        range_records.merge(tmp_path / "all.csv", [tmp_path / "tt.csv", tmp_path / "other.csv"])


def test_merge_needs_a_file(tmp_path):
    with pytest.raises(OSError):
        range_records.merge(tmp_path / "all.csv", [tmp_path / "missing.csv"])
