"""Tests of the input-impedance measurement of the lnta_zin bench (benches/lib/zin.ctl), run by
ngspice on a synthetic port: a sine at rfin through the bench's current sense vim into a known
R || C, and an RF node at a known complex A times rfin; the copy's figures set as the bench sets them.
The expected figures follow from Y_mac = (1 - A)(G_f + j w C_f) + Y_g."""
import cmath
import math
import re
import subprocess

import pytest

from conftest import ROOT

CTL = ROOT / "benches" / "lib" / "zin.ctl"
FLO = 2.4e9         # f1 = 2.405 GHz: 481 periods in the 200 ns window
F1 = FLO + 5e6
W = 2 * math.pi * F1


def run_ctl(tmp_path, a, gf_ms, cf_ff, yg_ms, rf_ohm, gm1_ms, settled=1):
    """a: complex A; gf_ms, cf_ff: the feedback path; yg_ms: complex admittance to ground (mS)."""
    yf = gf_ms * 1e-3 + 1j * W * cf_ff * 1e-15
    ymac = (1 - a) * yf + yg_ms * 1e-3
    yport = ymac + 1j * W * 200e-15
    ycopy = yf + yg_ms * 1e-3
    assert yport.real > 0 and yport.imag > 0
    rp, cp = 1 / yport.real, yport.imag / W
    vm = 1e-3
    lines = ["zin ctl test",
             f"vs x2 0 sin(0 {vm} {F1})",
             "vim x2 rfin 0",
             f"rp rfin 0 {rp}",
             f"cp rfin 0 {cp}",
             ".subckt core tie",
             f"brf rf 0 v = {vm} * ({a.real} * sin(2 * pi * {F1} * time) + {a.imag} * cos(2 * pi * {F1} * time))",
             "rtie tie 0 1k",
             ".ends",
             "xdut tie core",
             ".control",
             f"set rf_s = {rf_ohm}",
             f"set gm1_s = {gm1_ms}",
             f"set c0_s = {ycopy.imag / W * 1e15}",
             f"set g0_s = {ycopy.real * 1e3}",
             "tran 5p 200n",
             "linearize",
             f"let flo = {FLO}",
             f"let settled = {settled}",
             f"source {CTL}",
             ".endc", ".end"]
    deck = tmp_path / "t.sp"
    deck.write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                       timeout=60)
    figs = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", p.stdout, re.M))
    return {k: float(v) for k, v in figs.items()}, yport, ymac


def s11_db(y):
    return 20 * math.log10(abs((1 - 50 * y) / (1 + 50 * y)))


def test_ss_cold_like_port(tmp_path):
    """The ss_cold case of doc/design.md, section 14: A mostly imaginary, G about 8 mS."""
    a = complex(-0.81, 3.75)
    figs, yport, ymac = run_ctl(tmp_path, a, 2.44, 56.0, complex(0.15, W * 445e-15 * 1e3), 389.0, 58.6)
    z = 1 / yport
    assert figs["rin_ohm"] == pytest.approx(z.real, rel=5e-3)
    assert figs["xin_ohm"] == pytest.approx(z.imag, abs=0.5)
    assert figs["s11_db"] == pytest.approx(s11_db(yport), abs=0.02)
    assert figs["g_mac_ms"] == pytest.approx(ymac.real * 1e3, rel=5e-3)
    assert figs["c_mac_ff"] == pytest.approx(ymac.imag / W * 1e15, abs=2.0)
    assert figs["a_re"] == pytest.approx(a.real, abs=0.01)
    assert figs["a_im"] == pytest.approx(a.imag, abs=0.01)
    # the split recovers the feedback path and the rest
    assert figs["g_f_ms"] == pytest.approx(2.44, rel=1e-2)
    assert figs["c_f_ff"] == pytest.approx(56.0, abs=1.5)
    assert figs["c_g_ff"] == pytest.approx(445.0, abs=2.0)
    assert figs["g_rf_ms"] == pytest.approx((1 - a.real) / 389.0 * 1e3, rel=5e-3)
    assert figs["g_cf_ms"] == pytest.approx(W * 56e-15 * a.imag * 1e3, rel=2e-2)
    assert figs["r_f_ohm"] == 389.0 and figs["gm1_ms"] == 58.6


def test_levers_from_the_model(tmp_path):
    """s11 with C_f removed equals the port without the feedback capacitance."""
    a = complex(-3.43, 3.73)
    yg = complex(0.1, W * 448e-15 * 1e3)
    figs, yport, ymac = run_ctl(tmp_path, a, 3.0, 61.0, yg, 327.0, 91.2)
    y_nocf = (1 - a) * 3.0e-3 + yg * 1e-3 + 1j * W * 200e-15
    assert figs["s11_db_est_no_cf"] == pytest.approx(s11_db(y_nocf), abs=0.05)
    assert figs["s11_db_est_cg_less_100f"] == pytest.approx(s11_db(yport - 1j * W * 100e-15), abs=0.05)
    k = (1.1 * 91.2 - 1e3 / 327.0) / (91.2 - 1e3 / 327.0)
    yf = 3.0e-3 + 1j * W * 61e-15
    y_gm = (1 - k * a) * yf + yg * 1e-3 + 1j * W * 200e-15
    assert figs["s11_db_est_gm1_x1p1"] == pytest.approx(s11_db(y_gm), abs=0.05)


def test_unsettled_withholds(tmp_path):
    """No figure of the switching run unless node M is settled; the copy's figures still print."""
    figs, _, _ = run_ctl(tmp_path, complex(-1, 3), 2.5, 50.0, complex(0.1, 6.0), 390.0, 60.0, settled=0)
    assert "s11_db" not in figs and "rin_ohm" not in figs
    assert figs["r_f_ohm"] == 390.0
