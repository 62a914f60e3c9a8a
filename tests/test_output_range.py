import pytest

from measure.output_range import RangeError, nominal_current, ratios


def test_nominal_current_doubles_with_each_code():
    assert [nominal_current(code) for code in range(4)] == pytest.approx([2.5e-6, 5e-6, 10e-6, 20e-6])


def test_ratio_of_currents_at_each_range():
    assert ratios([20e-6, 19e-6], 3) == pytest.approx([1.0, 0.95])
    assert ratios([2.5e-6, 2.6e-6], 0) == pytest.approx([1.0, 1.04])
    # the 10b setting read as 11b halves the ratio
    assert ratios([10e-6], 3) == pytest.approx([0.5])


@pytest.mark.parametrize("code", [-1, 4, 2.5, "2", None, True])
def test_unknown_range_code_fails(code):
    with pytest.raises(RangeError):
        nominal_current(code)


@pytest.mark.parametrize("currents", [[], [10e-6, float("nan")], [-10e-6], [0.0], ["10u"]])
def test_missing_or_garbled_current_fails(currents):
    with pytest.raises(RangeError):
        ratios(currents, 2)
