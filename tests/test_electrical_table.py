import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "doc"))

import electrical_table as table  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases" / "datasheet"


@pytest.fixture(scope="module")
def baylof():
    return table.configuration("baylof")


def summary(baylof, name="values.csv"):
    specs, corners = baylof
    return table.summarise(table.read_values(CASES / name, specs, corners), corners)


def test_minimum_typical_maximum_in_both_orders(baylof):
    rows = summary(baylof)
    low_first = rows[("iout_trimmed", "vout=0.4")]
    high_first = rows[("iout_trimmed", "vout=1.0")]
    assert (low_first["min"], low_first["typ"], low_first["max"]) == (8.0, 10.0, 13.0)
    assert (high_first["min"], high_first["typ"], high_first["max"]) == (8.5, 10.2, 13.5)


def test_negative_values_keep_their_order(baylof):
    gain = summary(baylof)[("reference_loop_gain", "")]
    assert (gain["min"], gain["typ"], gain["max"]) == (-9.0, -7.5, -4.0)


def test_typical_is_the_mean_at_tt_only(baylof):
    spur = summary(baylof)[("refresh_spur", "ramp=10u")]
    assert spur["typ"] == pytest.approx(0.12)
    assert (spur["min"], spur["max"]) == (0.03, 0.14)


def test_missing_corner(baylof):
    rows = summary(baylof)
    reduction = rows[("noise_reduction", "")]
    assert reduction["corners"] == ["tt", "ff_hot"]
    assert (reduction["min"], reduction["typ"], reduction["max"]) == (7.5, 7.5, 7.9)
    trip = rows[("bias_ok_trip", "")]
    assert trip["typ"] is None
    assert trip["corners"] == ["ss_cold", "ff_hot"]
    assert trip["samples"] == 2
    assert (trip["min"], trip["max"]) == (0.78, 0.95)


def test_statistic_is_kept(baylof):
    mismatch = summary(baylof)[("output_mismatch", "")]
    assert mismatch["statistic"] == "sigma of 50 samples"
    assert (mismatch["min"], mismatch["typ"], mismatch["max"]) == (0.08, 0.11, 0.15)


@pytest.mark.parametrize("name", ["garbled_value.csv", "garbled_line.csv", "unknown_row.csv", "unknown_corner.csv",
                                  "no_header.csv", "empty.csv", "absent.csv"])
def test_bad_file_fails(baylof, name):
    with pytest.raises(table.TableError):
        summary(baylof, name)


def test_source_from_the_cells_of_each_run():
    benches = CASES / "benches"
    assert table.source("whole", {"schematic"}, benches) == "extracted core"
    assert table.source("reference", {"schematic"}, benches) == "schematic"
    assert table.source("noise", {"layout"}, benches) == "extracted, estimate"
    assert table.source("model", {"schematic"}, benches) == "model"
    assert table.source("logic", {"configured"}, benches) == "model"
    assert table.source("flow", {"configured"}, benches) == "routed layout"
    with pytest.raises(table.TableError):
        table.source("whole", {"configured"}, benches)
    with pytest.raises(table.TableError):
        table.source("missing", {"schematic"}, benches)


def test_verdicts():
    verdict, status = table.verdicts(CASES / "report.json")
    assert verdict == "OPEN"
    assert status == {"iout_trimmed": "met", "reference_loop_gain": "not met", "model_agreement": "pending",
                      "noise_integrated_stretch": "met (stretch)"}
    with pytest.raises(table.TableError):
        table.verdicts(CASES / "values.csv")


def test_limits():
    assert table.limit_text({"name": "a", "min": 9.5, "max": 10.5}) == "9.5 to 10.5"
    assert table.limit_text({"name": "b", "max": -3}) == "at most -3"
    assert table.limit_text({"name": "c", "min": 0}) == "at least 0"


def test_where_with_conditions_before_or_after_the_statistic():
    corners = ["tt", "ss_cold", "ff_hot"]
    assert table.parse_where("tt range=0, sigma of 50 samples", corners)[:3] == ("tt", "range=0", "sigma of 50 samples")
    assert table.parse_where("ss_cold, sigma of 50 samples", corners)[:3] == ("ss_cold", "", "sigma of 50 samples")
    assert table.parse_where("ff_hot clock_level=1", corners)[:3] == ("ff_hot", "clock_level=1", "")
    with pytest.raises(table.TableError):
        table.parse_where("tt range=0,, sigma", corners)
