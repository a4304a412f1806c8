"""Behavioural model: known answers"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), '..', 'model'))
import hinrex as hx  # noqa: E402

SINC = np.sin(np.pi / 4) / (np.pi / 4)     # 25% window's fundamental, 0.9003


def flat(R):
    return lambda f: R + 0j


def ideal_stage(R=100.0, C_M=30e-12, gm2=4.5e-3, b1=0.25, f_lo=2.4e9):
    """resistive RF node, zero-R_on switches, no baseband leak"""
    b2 = hx.dac_levels(38e-6)
    return hx.Stage(f_lo, 1 / R, flat(R), 0.0, C_M, 0.0, gm2, 14e-12, 0.0, b1 * b2, b2)


def test_zsh_flat_source():
    # equal Z_s at every harmonic: Z_sh = Z_s / (pi^2/8 - 1), the harmonic shunt of a 4-phase mixer
    Z = 50.0
    assert abs(hx.Z_sh(flat(Z), 1e9) - Z / (np.pi ** 2 / 8 - 1)) / Z < 5e-3


def test_ideal_npath_gain_and_sinc2():
    # zero R_on, resistive source: node M holds the window's average, sinc(pi/4) of the RF amplitude,
    # and the harmonic divider Z_sh/(Z_s + Z_sh) is sinc^2(pi/4) = 8/pi^2
    R = 100.0
    Zsh = hx.Z_sh(flat(R), 1e9)
    assert abs(Zsh / (R + Zsh) - SINC ** 2) < 1e-3
    G = hx.G_BB(1 / R, R, 0.0, Zsh, 1e12)
    assert abs(abs(G) - SINC) < 1e-3


def test_ideal_npath_pole():
    # each net meets the source for a quarter period: tau = 4 R C_net, with C_BB = 2 C_net
    R, C = 100.0, 30e-12
    Zsh = hx.Z_sh(flat(R), 1e9)
    w = hx.omega_p(2 * C, 1e12, R, 0.0, Zsh)
    assert abs(w.real * 4 * R * C - 1) < 2e-3


def test_single_pole_in_time():
    # open loop (DAC held at mid-scale by a zero-gain loop): node M follows 1/(1 + j f/f_p)
    st = ideal_stage(b1=0.0)
    st.b2[:] = 0.0
    f_p = st.w_p.real / (2 * np.pi)
    vm, _ = st.simulate([(1e-3, f_p)], 3000)
    t = np.arange(2000, 3000) * st.T_s
    a = abs(np.mean(vm[2000:] * np.exp(-2j * np.pi * f_p * t)))
    assert abs(a / (abs(st.G_BB) * 1e-3) - 1 / np.sqrt(2)) < 0.01


def test_eq27_against_method_table():
    # the method's Table III: 44 mS, 1280 ohm, 9 ohm, 15 dB, 10 MHz -> 55.7 pF (table: 55.9 pF)
    C = hx.C_BB_for(44e-3, 10 ** (15 / 20), 2 * np.pi * 10e6, 1280.0, 9.0)
    assert abs(C - 55.8e-12) < 0.3e-12


def test_eq29_and_eq20():
    assert abs(hx.R_sw_max(77.7e-3, 1.19, 70.8) - 19.5) < 0.2
    assert abs(hx.g_m_min(1.09, 50, 1.5) - 43.6e-3) < 0.1e-3
    assert abs(hx.F_of_g_m(1.09, 50, hx.g_m_min(1.09, 50, 1.5)) - 1.5) < 1e-12


def test_eq19_method_numbers():
    # the method: F_2,input = 0.3 behind 15 dB with its pole at f_bw gives F_2 < 13.65
    assert abs(hx.F_k_max(0.3, 2, [10 ** 1.5], [10e6], 10e6) - 13.65) < 0.01


def test_folding_term():
    assert abs(hx.nf_db(1.0) - 0.912) < 1e-3


def test_image_rejection():
    # small errors: IRR = 4 / (eps^2 + phi^2); 1 % and 1 degree give 40.0 dB
    eps, phi = 0.01, np.radians(1)
    assert abs(hx.image_rejection_db(eps, phi) - 10 * np.log10(4 / (eps ** 2 + phi ** 2))) < 0.05


def test_first_order_sqnr_slope():
    # an ideal first-order loop gains 9 dB of SQNR for each octave of oversampling
    osr = np.array([16, 32, 64, 128])
    s = [hx.first_order_sqnr_db(o) for o in osr]
    slope = np.polyfit(np.log2(osr), s, 1)[0]
    assert 7.5 < slope < 10.5


def test_b1_adds_in_band():
    # b1 of the macro's sign raises the first stage's gain by 1/(1 + T0), T0 < 0
    with_b1 = ideal_stage(b1=0.25)
    without = ideal_stage(b1=0.0)
    T0 = with_b1.T0()
    assert -1 < T0 < 0
    ratio = with_b1.gain_linear(1e5) / without.gain_linear(1e5)
    assert abs(ratio - 1 / (1 + T0)) < 0.01


def test_closed_loop_gain_matches_linear():
    st = ideal_stage()
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (-3.5))
    assert abs(st.gain_db(emf) - 20 * np.log10(st.gain_linear(5e6))) < 0.1


def test_unstable_loop_is_caught():
    # b1 so strong that node M's net conductance turns negative: the loop must not pass as stable
    st = ideal_stage(b1=2.0)
    assert st.T0() < -1
    assert not st.stable()
    assert ideal_stage().stable()
