"""Tests of the image figure from the I/Q complex gains (benches/image_iq.py), on DFT sums of
synthetic I and Q tones with a known gain and phase error."""
import cmath
import math

import pytest

import image_iq as iq

W = 2 * math.pi * 5e6


def sums(pi, pq):
    """DFT sums (ic, is, qc, qs) of x = Re{P e^{jwt}} over whole periods: c = Re P / 2, s = -Im P / 2."""
    return (pi.real / 2, -pi.imag / 2, pq.real / 2, -pq.imag / 2)


def run_pair(g_db, theta_deg, a=0.07, ph=0.4, g_m_db=None, theta_m_deg=None):
    """Sums of a tone above the LO (P_Q = +j eps P_I) and one below it (P_Q = -j eps P_I)."""
    eps_p = 10 ** (g_db / 20) * cmath.exp(1j * math.radians(theta_deg))
    g_m_db = g_db if g_m_db is None else g_m_db
    theta_m_deg = theta_deg if theta_m_deg is None else theta_m_deg
    eps_m = 10 ** (g_m_db / 20) * cmath.exp(1j * math.radians(theta_m_deg))
    pi = a * cmath.exp(1j * ph)
    return sums(pi, 1j * eps_p * pi), sums(pi, -1j * eps_m * pi)


def test_matched_paths_give_no_finite_figure():
    # no image component at all: no figure (an error), never a large number
    p, m = run_pair(0.0, 0.0)
    with pytest.raises(ZeroDivisionError):
        iq.analyse(p, m, 0.0112)


def test_gain_error_only():
    # eps = g: IRR = (1 + g)^2 / (1 - g)^2; 0.5 dB -> 30.8 dB
    p, m = run_pair(0.5, 0.0)
    r = iq.analyse(p, m, 0.0112)
    g = 10 ** (0.5 / 20)
    want = 20 * math.log10((1 + g) / (g - 1))
    assert r["g_p_db"] == pytest.approx(0.5)
    assert r["theta_p_deg"] == pytest.approx(0.0, abs=1e-9)
    assert r["irr_eps_p_db"] == pytest.approx(want)
    assert r["irr_direct_p_db"] == pytest.approx(want)
    assert r["irr_eps_m_db"] == pytest.approx(want)
    assert r["irr_direct_m_db"] == pytest.approx(want)


def test_phase_error_only():
    # eps = e^{j theta}: IRR = cot^2(theta / 2); 2 degrees -> 35.2 dB
    p, m = run_pair(0.0, 2.0)
    r = iq.analyse(p, m, 0.0112)
    want = 20 * math.log10(1 / math.tan(math.radians(1.0)))
    assert r["theta_p_deg"] == pytest.approx(2.0)
    assert r["irr_direct_p_db"] == pytest.approx(want)
    assert r["irr_eps_p_db"] == pytest.approx(want)


def test_receiver_irr_from_both_runs():
    # the same eps above and below the LO: the image tone's leak into the wanted bin is |1 - eps|/|1 + eps|
    # of its own wanted component, so irr_rx equals the single-run figure
    p, m = run_pair(0.4, -1.5)
    r = iq.analyse(p, m, 0.0112)
    assert r["irr_rx_db"] == pytest.approx(r["irr_direct_p_db"])
    # different errors below the LO (same I gain): the wanted tone's |1 + eps_p| over the image tone's
    # leak |1 - eps_m|
    p, m = run_pair(0.4, -1.5, g_m_db=0.1, theta_m_deg=0.5)
    r = iq.analyse(p, m, 0.0112)
    eps_p = 10 ** (0.4 / 20) * cmath.exp(1j * math.radians(-1.5))
    eps_m = 10 ** (0.1 / 20) * cmath.exp(1j * math.radians(0.5))
    assert r["irr_rx_db"] == pytest.approx(20 * math.log10(abs(1 + eps_p) / abs(1 - eps_m)))
    assert r["g_m_db"] == pytest.approx(0.1)
    assert r["theta_m_deg"] == pytest.approx(0.5)


def test_gains_against_emf():
    vemf = iq.vemf_of(-35)
    assert vemf == pytest.approx(11.247e-3, rel=1e-3)
    p, m = run_pair(-0.3, 1.0, a=vemf * 10 ** (16.2 / 20))
    r = iq.analyse(p, m, vemf)
    assert r["gain_i_p_db"] == pytest.approx(16.2)
    assert r["gain_q_p_db"] == pytest.approx(15.9)


def test_dft_sums_of_sampled_waveforms():
    # the phasor convention against sampled tones: I = A cos(wt + ph), Q = -gA sin(wt + ph + theta)
    n = 4000
    t = [k * 200e-9 / n for k in range(n)]
    g, th, a, ph = 10 ** (0.3 / 20), math.radians(-2.0), 0.07, 0.9
    di = [a * math.cos(W * x + ph) for x in t]
    dq = [-g * a * math.sin(W * x + ph + th) for x in t]
    s = (sum(d * math.cos(W * x) for d, x in zip(di, t)) / n,
         sum(d * math.sin(W * x) for d, x in zip(di, t)) / n,
         sum(d * math.cos(W * x) for d, x in zip(dq, t)) / n,
         sum(d * math.sin(W * x) for d, x in zip(dq, t)) / n)
    r = iq.analyse(s, s, 0.0112)
    assert r["g_p_db"] == pytest.approx(0.3, abs=1e-6)
    assert r["theta_p_deg"] == pytest.approx(-2.0, abs=1e-6)


def test_logs_both_formats(tmp_path, capsys):
    p, m = run_pair(0.5, 1.0)
    lp = tmp_path / "p.log"
    lp.write_text("vcm_mv = 300\n" + "".join(f"{k} = {v:.10e}\n" for k, v in zip(("ic", "is", "qc", "qs"), p)))
    lm = tmp_path / "m.log"
    lm.write_text("".join(f"win {w} t0 {60e-9 + w * 1e-7} ic {m[0]:.10e} is {m[1]:.10e} qc {m[2]:.10e} "
                          f"qs {m[3]:.10e} z_p5 1 z_m5 1 gain_i 1 gain_q 1\n" for w in (0, 1)))
    assert iq.main([str(lp), str(lm)]) == 0
    out = capsys.readouterr().out
    assert "w0_irr_rx_db = " in out and "w1_" not in out
    assert iq.main([str(lm), str(lm), "--window", "1"]) == 0
    assert "w1_g_m_db = 0.5000" in capsys.readouterr().out


def test_log_without_sums_fails(tmp_path):
    lp = tmp_path / "p.log"
    lp.write_text("ic = 1e-3\nis = 2e-3\nqc = 1e-3\n")
    with pytest.raises(ValueError):
        iq.main([str(lp), str(lp)])


def test_case_log_parses():
    from conftest import ROOT
    w = iq.read_windows((ROOT / "tests" / "cases" / "image_iq_win.log").read_text())
    assert sorted(w) == [0, 1, 2]
    assert all(len(v) == 4 for v in w.values())
