import pathlib

import pytest

from measure import logic_log

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "logic"


def case(name):
    return (CASES / name).read_text()


# SELF-CHECKING BENCH

def test_passing_bench():
    assert logic_log.bench(case("bench_pass.log")) == {"ambiguous_samples": 0, "checks": 15598, "failures": 0}


def test_short_settle_is_counted():
    # a copy of the RTL with 255 settle clocks, three settles each failing three checks
    result = logic_log.bench(case("bench_settle_short.log"))
    assert result["failures"] == 9
    assert result["checks"] == 15601


@pytest.mark.parametrize("name", ["checks", "failures", "ambiguous_samples"])
def test_missing_figure_fails(name):
    text = "\n".join(line for line in case("bench_pass.log").splitlines() if not line.startswith(name + " ="))
    with pytest.raises(logic_log.LogicLogError):
        logic_log.bench(text)


@pytest.mark.parametrize("old, new", [
    ("failures = 0", "failures = none"),
    ("failures = 0", "failures = -1"),
    ("checks = 15598", "checks = 15598\nchecks = 15598"),
    ("checks = 15598", "checks = 12"),
    ("failures = 0", "failures = 0\nVCD info: dumping"),
    ("failures = 0", "FAIL 100: settle after bias_ok: refresh=1 bypass=1 ready=0\nfailures = 0"),
])
def test_garbled_bench_fails(old, new):
    text = case("bench_pass.log")
    assert old in text
    with pytest.raises(logic_log.LogicLogError):
        logic_log.bench(text.replace(old, new))


def test_bench_that_ends_early_fails():
    text = "FAIL 5000000000000: time limit, the sequence did not finish\n" \
           "tb/baylof_model_tb.sv:369: $finish called at 5000000000000 (1ps)\n"
    with pytest.raises(logic_log.LogicLogError):
        logic_log.bench(text)


def test_bench_without_finish_fails():
    text = "\n".join(case("bench_pass.log").splitlines()[:-1])
    with pytest.raises(logic_log.LogicLogError):
        logic_log.bench(text)


def test_empty_bench_output_fails():
    with pytest.raises(logic_log.LogicLogError):
        logic_log.bench("")


# RESET TEST

def test_passing_reset_test():
    assert logic_log.reset(case("reset_pass.log")) == {"reset_checkpoints": 9, "unknown_outputs": 0}


def test_unknown_outputs_are_summed():
    text = case("reset_pass.log")
    text = text.replace("ready=0 bias_ok=0 refresh=1 bypass=1 clk_lost=0 iout0=0 unknown=0",
                        "ready=x bias_ok=0 refresh=x bypass=z clk_lost=0 iout0=0 unknown=3", 1)
    text = text.replace("unknown_outputs = 0", "unknown_outputs = 3")
    assert logic_log.reset(text)["unknown_outputs"] == 3


def test_reset_sum_that_disagrees_fails():
    text = case("reset_pass.log").replace("unknown=0", "unknown=1", 1)
    with pytest.raises(logic_log.LogicLogError):
        logic_log.reset(text)


def test_missing_checkpoint_fails():
    lines = case("reset_pass.log").splitlines()
    with pytest.raises(logic_log.LogicLogError):
        logic_log.reset("\n".join(lines[1:]))


@pytest.mark.parametrize("old, new", [
    ("unknown_outputs = 0", "unknown_outputs = 0.0"),
    ("unknown_outputs = 0\n", ""),
    ("reset_checkpoints = 9", "reset_checkpoints = 8"),
    ("reset_checkpoints = 9", "FAIL: 8 checkpoints, expected 9\nreset_checkpoints = 9"),
])
def test_garbled_reset_test_fails(old, new):
    text = case("reset_pass.log")
    assert old in text
    with pytest.raises(logic_log.LogicLogError):
        logic_log.reset(text.replace(old, new))
