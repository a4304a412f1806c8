"""Tests of the settled-state check of the closed-loop decks (benches/lib/settled.ctl), run by
ngspice on synthetic node-M and integrator-2 waveforms with known common mode and drift."""

import pytest

from conftest import ROOT, ngspice_figures

CTL = ROOT / "benches" / "lib" / "settled.ctl"


def run_check(tmp_path, off_mv=0.0, ramp_mv=0.0, diff_mv=50.0, nets=("mip", "min", "mqp", "mqn")):
    """node M = V_CM + offset + a ramp over the 200 ns window + a differential 5 MHz tone."""
    vcm = 0.3
    sig = {"mip": 1, "min": -1, "mqp": 1, "mqn": -1}
    lines = ["settled check test", ".subckt core tie"]
    lines.append(f"vr vcm 0 {vcm}")
    for n in nets:
        lines.append(f"b{n} {n} 0 v = {vcm} + {off_mv}m + {ramp_mv}m * time / 200n"
                     f" + {sig[n] * diff_mv}m * sin(2 * pi * 5e6 * time)")
    lines += ["rtie tie 0 1k", ".ends", "xdut tie core"]
    for o in ("outip", "outin", "outqp", "outqn"):
        lines.append(f"b{o} {o} 0 v = 0.31")
    lines += [".control", "tran 0.1n 200n", "linearize", f"source {CTL}", ".endc", ".end"]
    return ngspice_figures(tmp_path, lines, timeout=60)


def test_settled_window(tmp_path):
    rc, f = run_check(tmp_path, off_mv=3)
    assert rc == 0
    assert f["settled"] == 1
    assert f["cm_m_err_mv"] == pytest.approx(3, abs=0.1)
    assert f["cm_m_drift_mv"] == pytest.approx(0, abs=0.1)
    assert f["cm_2_mv"] == pytest.approx(310, abs=0.1)
    assert f["vcm_mv"] == pytest.approx(300, abs=0.1)


@pytest.mark.parametrize("off", [15, -15])
def test_offset_either_way_is_unsettled(tmp_path, off):
    rc, f = run_check(tmp_path, off_mv=off)
    assert rc == 0
    assert f["cm_m_err_mv"] == pytest.approx(off, abs=0.1)
    assert f["settled"] == 0


@pytest.mark.parametrize("ramp", [10, -10])
def test_drift_either_way_is_unsettled(tmp_path, ramp):
    # last quarter's mean minus first quarter's of a ramp of R over the window: 0.75 R
    rc, f = run_check(tmp_path, ramp_mv=ramp)
    assert rc == 0
    assert f["cm_m_drift_mv"] == pytest.approx(0.75 * ramp, abs=0.1)
    assert f["settled"] == 0


def test_small_drift_is_settled(tmp_path):
    rc, f = run_check(tmp_path, ramp_mv=4)
    assert rc == 0
    assert f["cm_m_drift_mv"] == pytest.approx(3, abs=0.1)
    assert f["settled"] == 1


def test_missing_node_gives_no_verdict(tmp_path):
    rc, f = run_check(tmp_path, nets=("mip", "min", "mqp"))
    assert f.get("settled", 0) == 0
    assert "cm_m_err_mv" not in f
