import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "refresh_sequencer.sv"
BENCH = ROOT / "tb" / "refresh_sequencer_tb.sv"
CELLS = ROOT / "build" / "rtl" / "refresh_sequencer_cells.spice"

# A change in this count means checks were added or lost, and must be deliberate.
BENCH_CHECKS = 3083
SUMMARY = re.compile(r"^refresh_sequencer_tb: checks=(\d+) errors=(\d+) unknowns=(\d+)$")


class BenchLogError(Exception):
    pass


def bench_result(log):
    """Counts from a bench log, and whether the bench declared a pass."""
    lines = log.splitlines()
    summaries = [line for line in lines if line.startswith("refresh_sequencer_tb:")]
    if len(summaries) != 1:
        raise BenchLogError(f"expected one summary line, found {len(summaries)}")
    match = SUMMARY.match(summaries[0])
    if not match:
        raise BenchLogError(f"unreadable summary: {summaries[0]!r}")
    checks, errors, unknowns = (int(group) for group in match.groups())

    verdicts = [line for line in lines if line in ("PASS", "FAIL")]
    if len(verdicts) != 1:
        raise BenchLogError(f"expected one verdict line, found {len(verdicts)}")
    passed = verdicts[0] == "PASS"
    if passed and (errors or unknowns):
        raise BenchLogError("PASS printed with errors counted")
    return {"checks": checks, "errors": errors, "unknowns": unknowns, "passed": passed}


def run_bench(rtl, work):
    executable = work / "refresh_sequencer_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "refresh_sequencer_tb", "-o", str(executable),
                    str(rtl), str(BENCH)], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(executable)], check=True, capture_output=True,
                         text=True, timeout=60)
    return run.stdout


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    return run_bench(RTL, tmp_path_factory.mktemp("bench"))


# BENCH ON THE PROJECT'S RTL

def test_bench_passes_with_every_check(bench_log):
    result = bench_result(bench_log)
    assert result == {"checks": BENCH_CHECKS, "errors": 0, "unknowns": 0, "passed": True}


# BENCH ON BROKEN COPIES OF THE RTL
# Deliberate test bugs: each pair below turns a copy of the RTL into a broken one in a temporary
# folder. The project's RTL is never changed.

BROKEN = {
    "settle of 511 clocks": ("SettleClocks = 512", "SettleClocks = 511"),
    "refresh one clock in four": ("RefreshPeriod = 8", "RefreshPeriod = 4"),
    "bias_ok fall ignored once ready": ("end else if (!bias_ok_local) begin",
                                        "end else if (!bias_ok_local && !ready) begin"),
    "clk_lost ignored": ("assign refresh = refresh_q | clk_lost;", "assign refresh = refresh_q;"),
    "reset released without the synchroniser": ("assign reset_n_local = reset_sync[1];",
                                                "assign reset_n_local = reset_n_pin;"),
    "pd left out of the reset": ("assign reset_n_pin = rst_n & ~pd;", "assign reset_n_pin = rst_n;"),
    "refresh left out of reset": ("        if (!reset_n_local) begin\n            count     <= '0;\n"
                                  "            refresh_q <= 1'b1;\n",
                                  "        if (!reset_n_local) begin\n            count     <= '0;\n"),
}


@pytest.mark.parametrize("name", BROKEN)
def test_bench_fails_on_broken_rtl(name, tmp_path):
    old, new = BROKEN[name]
    source = RTL.read_text()
    assert source.count(old) == 1, "the RTL no longer holds the text this case changes"
    broken = tmp_path / "refresh_sequencer.sv"
    broken.write_text(source.replace(old, new))
    result = bench_result(run_bench(broken, tmp_path))
    assert not result["passed"]
    assert result["errors"] > 0


def test_unknown_reset_output_is_counted(tmp_path):
    old, new = BROKEN["refresh left out of reset"]
    broken = tmp_path / "refresh_sequencer.sv"
    broken.write_text(RTL.read_text().replace(old, new))
    assert bench_result(run_bench(broken, tmp_path))["unknowns"] > 0


# LOG PARSING

def test_log_without_summary_is_refused(bench_log):
    cut = "\n".join(line for line in bench_log.splitlines()
                    if not line.startswith("refresh_sequencer_tb:"))
    assert "PASS" in cut.splitlines()
    with pytest.raises(BenchLogError):
        bench_result(cut)


def test_log_without_verdict_is_refused(bench_log):
    cut = "\n".join(line for line in bench_log.splitlines() if line != "PASS")
    with pytest.raises(BenchLogError):
        bench_result(cut)


def test_garbled_summary_is_refused(bench_log):
    garbled = bench_log.replace(f"checks={BENCH_CHECKS}", "checks=many")
    with pytest.raises(BenchLogError):
        bench_result(garbled)


def test_pass_with_errors_is_refused(bench_log):
    with pytest.raises(BenchLogError):
        bench_result(bench_log.replace("errors=0", "errors=2"))


def test_empty_log_is_refused():
    with pytest.raises(BenchLogError):
        bench_result("")


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run_bench(tmp_path / "missing.sv", tmp_path)


# CELL NETLIST

def output_pins(netlist):
    """Flop pin (Q or Q_N) that drives each output of the synthesised netlist."""
    drivers = {}
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[-1] == "sg13g2_dfrbp_1":
            # pin order of the kit's dfrbp_1: Q Q_N CLK D RESET_B VDD VSS
            for pin, net in zip(("Q", "Q_N"), fields[1:3]):
                if net in ("refresh", "bypass", "ready"):
                    drivers.setdefault(net, []).append(pin)
    return drivers


def refresh_gate(netlist):
    """Cell and input nets of the gate that drives refresh."""
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and fields[1] == "refresh":
            return fields[-1], fields[2:-3]
    return None, []


def test_outputs_that_reset_high_come_from_q_n():
    netlist = CELLS.read_text()
    assert output_pins(netlist) == {"bypass": ["Q_N"], "ready": ["Q"]}
    # refresh is the flop's Q_N or clk_lost, through one gate
    cell, inputs = refresh_gate(netlist)
    assert cell == "sg13g2_or2_1" and "clk_lost" in inputs
    flop_net = [net for net in inputs if net != "clk_lost"][0]
    flops = [line.split() for line in netlist.splitlines() if line.endswith("sg13g2_dfrbp_1")]
    assert [fields[2] for fields in flops].count(flop_net) == 1


def test_output_pins_of_a_swapped_netlist():
    netlist = ("X1 refresh _1_ clk _2_ _3_ vdd vss sg13g2_dfrbp_1\n"
               "X2 _4_ bypass clk _5_ _3_ vdd vss sg13g2_dfrbp_1\n"
               "X3 _6_ ready clk _7_ _3_ vdd vss sg13g2_dfrbp_1\n")
    assert output_pins(netlist) == {"refresh": ["Q"], "bypass": ["Q_N"], "ready": ["Q_N"]}
