"""Tests of the power-up bench's check (benches/lib/powerup.ctl), run by ngspice on synthetic supply,
READY and bias_en waveforms with known timing."""

import pytest

from conftest import ROOT, ngspice_figures

CTL = ROOT / "benches" / "lib" / "powerup.ctl"


def run_check(tmp_path, ready="0", bias_end=1.2, vdd_end=1.2, tstop_ns=400, trun_ns=400):
    """VDD ramps 0 -> vdd_end over 100 ns; READY and bias_en as given (bias_en steps to bias_end at
    300 ns); the check is told the run should end at tstop_ns, the transient ends at trun_ns."""
    lines = ["powerup check test",
             f"vdd vdd 0 pwl(0 0 100n {vdd_end})",
             f"bready ready 0 v = {ready}",
             f"vbe bias_en 0 pwl(0 0 300n 0 301n {bias_end})",
             ".control",
             f"tran 1n {trun_ns}n 0 1n",
             f"let tstop = {tstop_ns}e-9",
             "let vset = 1.2",
             f"source {CTL}",
             'echo "pu_valid = $&pu_valid"',
             'echo "pu_hi_ns = $&pu_hi_ns"',
             'echo "pu_vmax = $&pu_vmax"',
             ".endc", ".end"]
    return ngspice_figures(tmp_path, lines, timeout=60)


def test_quiet_run_is_valid_with_no_ready(tmp_path):
    rc, f = run_check(tmp_path)
    assert rc == 0
    assert f["pu_valid"] == 1
    assert f["pu_hi_ns"] == 0
    assert f["pu_vmax"] == 0


def test_ready_pulse_is_timed(tmp_path):
    # READY at 1.2 V from 150 to 200 ns: 50 ns above 0.6 V
    rc, f = run_check(tmp_path, ready="(time > 150n) * (time < 200n) * 1.2")
    assert rc == 0
    assert f["pu_valid"] == 1
    assert f["pu_hi_ns"] == pytest.approx(50, abs=2)
    assert f["pu_vmax"] == pytest.approx(1.2, abs=1e-3)


def test_ready_following_the_ramp_counts_from_half_the_supply(tmp_path):
    # READY = VDD from time zero: high once VDD passes 0.6 V at 50 ns, to the end at 400 ns
    rc, f = run_check(tmp_path, ready="v(vdd)")
    assert rc == 0
    assert f["pu_hi_ns"] == pytest.approx(350, abs=2)


def test_ready_under_half_the_supply_is_not_high(tmp_path):
    rc, f = run_check(tmp_path, ready="0.55")
    assert rc == 0
    assert f["pu_hi_ns"] == 0
    assert f["pu_valid"] == 1


@pytest.mark.parametrize("fault", [
    {"bias_end": 0},      # the sequence never started (bias_en low at the end)
    {"tstop_ns": 500},    # the transient stopped before its planned end
    {"vdd_end": 1.1},     # the supply short of its final value
])
def test_invalid_runs(tmp_path, fault):
    rc, f = run_check(tmp_path, **fault)
    assert rc == 0
    assert f["pu_valid"] == 0


def test_missing_vector_fails_closed(tmp_path):
    # no bias_en in the run: the check cannot be made, so the run is not valid
    lines = ["powerup check test, no bias_en",
             "vdd vdd 0 pwl(0 0 100n 1.2)",
             "bready ready 0 v = 0",
             ".control", "tran 1n 400n 0 1n", "let tstop = 400e-9", "let vset = 1.2",
             f"source {CTL}", 'echo "pu_valid = $&pu_valid"', ".endc", ".end"]
    rc, f = ngspice_figures(tmp_path, lines, timeout=60)
    assert f["pu_valid"] == 0


def test_check_keeps_the_circuit_for_the_next_case(tmp_path):
    # sourced inside a loop of runs (as the bench's cases are): the second run still simulates the
    # deck's circuit, with its own READY pulse width
    lines = ["powerup check test, two cases",
             ".param wr = 50n",
             "vdd vdd 0 pwl(0 0 100n 1.2)",
             "bready ready 0 v = (time > 150n) * (time < 150n + {wr}) * 1.2",
             "vbe bias_en 0 pwl(0 0 300n 0 301n 1.2)",
             ".control",
             "foreach w 50n 80n",
             "  alterparam wr = $w",
             "  reset",
             "  tran 1n 400n 0 1n",
             "  let tstop = 400e-9",
             "  let vset = 1.2",
             f"  source {CTL}",
             '  echo "hi_$w = $&pu_hi_ns"',
             "end",
             ".endc", ".end"]
    rc, f = ngspice_figures(tmp_path, lines, timeout=60)
    # the figure names carry the unit's letter: hi_50n, hi_80n
    assert f["hi_50n"] == pytest.approx(50, abs=2)
    assert f["hi_80n"] == pytest.approx(80, abs=2)
