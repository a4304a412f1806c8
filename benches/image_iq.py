"""Image rejection from the I and Q paths' complex gains (review of the built brief, RV14).

Reads the run logs of two image-bench runs of one mismatch sample: the tone at flo + 5 MHz (the
bench's own) and the tone at flo - 5 MHz (the image frequency, `--at f1=...`). Each log holds the
single-bin DFT sums of the 5 MHz component over the 200 ns window, as the image bench prints them
(ic, is, qc, qs: mean(x cos wt), mean(x sin wt) of I = V(mip) - V(min) and Q = V(mqp) - V(mqn)), or
as "win K ... ic A is B qc C qs D ..." lines, one a window (investigation decks with longer runs).

Phasors: x(t) = Re{P e^{jwt}}, P = 2 (c - j s), w = 2 pi 5 MHz. With the specification's LO order
(Q+ lagging I+ by 90 degrees) a tone above the LO gives P_Q = +j P_I and a tone below it P_Q = -j P_I
(the image bench's notes). The quadrature error of each run is eps = g e^{j theta}:
    eps_p = P_Q / (+j P_I)   (tone at flo + 5 MHz),   eps_m = P_Q / (-j P_I)   (tone at flo - 5 MHz),
g the Q path's gain over the I path's, theta the phase error. Image rejection in the usual notation:
    IRR(eps) = |1 + eps|^2 / |1 - eps|^2.
For the flo + 5 MHz run IRR(eps_p) is the bench's direct figure (wanted -5 MHz over image +5 MHz
component of I + jQ) by identity; the printed difference checks the arithmetic. The receiver's image
rejection from both runs: the wanted tone's component at -5 MHz of I + jQ over the image tone's
component in that same bin, both for the same EMF:
    irr_rx = |Z_p(-5 MHz)| / |Z_m(-5 MHz)|,   Z(-5 MHz) = (conj(P_I) + j conj(P_Q)) / 2.

Usage: python3 benches/image_iq.py RUN_P5.log RUN_M5.log [--window K] [--pdbm -35]
"""
import argparse
import cmath
import math
import re
import sys

NUM = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def read_windows(text):
    """Window number -> (ic, is, qc, qs) from a run log; the bench's own figures are window 0."""
    wins = {}
    for m in re.finditer(r"^win (\d+) .*?\bic " + NUM + r" is " + NUM + r" qc " + NUM + r" qs " + NUM,
                         text, re.M):
        wins[int(m.group(1))] = tuple(float(m.group(i)) for i in range(2, 6))
    if not wins:
        vals = {}
        for name in ("ic", "is", "qc", "qs"):
            found = re.findall(r"^" + name + r" = " + NUM + r"\s*$", text, re.M)
            if len(found) != 1:
                raise ValueError(f"{name}: {len(found)} values in the log (one expected)")
            vals[name] = float(found[0])
        wins[0] = (vals["ic"], vals["is"], vals["qc"], vals["qs"])
    return wins


def phasors(sums):
    ic, is_, qc, qs = sums
    return 2 * complex(ic, -is_), 2 * complex(qc, -qs)


def irr_db(eps):
    return 20 * math.log10(abs(1 + eps) / abs(1 - eps))


def components(pi, pq):
    """(+5 MHz, -5 MHz) components of z = I + jQ."""
    return (pi + 1j * pq) / 2, (pi.conjugate() + 1j * pq.conjugate()) / 2


def vemf_of(pdbm):
    """Peak EMF of a tone of pdbm available power into 50 ohm (the bench environment's)."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (pdbm / 10))


def analyse(sums_p, sums_m, vemf):
    pi_p, pq_p = phasors(sums_p)
    pi_m, pq_m = phasors(sums_m)
    eps_p = pq_p / (1j * pi_p)
    eps_m = pq_m / (-1j * pi_m)
    zp_pos, zp_neg = components(pi_p, pq_p)
    zm_pos, zm_neg = components(pi_m, pq_m)
    out = {
        "gain_i_p_db": 20 * math.log10(abs(pi_p) / vemf),
        "gain_q_p_db": 20 * math.log10(abs(pq_p) / vemf),
        "gain_i_m_db": 20 * math.log10(abs(pi_m) / vemf),
        "gain_q_m_db": 20 * math.log10(abs(pq_m) / vemf),
        "g_p_db": 20 * math.log10(abs(eps_p)),
        "theta_p_deg": math.degrees(cmath.phase(eps_p)),
        "g_m_db": 20 * math.log10(abs(eps_m)),
        "theta_m_deg": math.degrees(cmath.phase(eps_m)),
        "irr_eps_p_db": irr_db(eps_p),
        "irr_eps_m_db": irr_db(eps_m),
        "irr_direct_p_db": 20 * math.log10(abs(zp_neg) / abs(zp_pos)),
        "irr_direct_m_db": 20 * math.log10(abs(zm_pos) / abs(zm_neg)),
        "irr_rx_db": 20 * math.log10(abs(zp_neg) / abs(zm_neg)),
    }
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("log_p5")
    ap.add_argument("log_m5")
    ap.add_argument("--window", type=int, default=None, help="one window (default: every common one)")
    ap.add_argument("--pdbm", type=float, default=-35.0)
    a = ap.parse_args(argv)
    with open(a.log_p5) as f:
        wp = read_windows(f.read())
    with open(a.log_m5) as f:
        wm = read_windows(f.read())
    keys = sorted(set(wp) & set(wm)) if a.window is None else [a.window]
    if not keys or any(k not in wp or k not in wm for k in keys):
        print("image_iq: no common window in the two logs", file=sys.stderr)
        return 1
    vemf = vemf_of(a.pdbm)
    for k in keys:
        for name, v in analyse(wp[k], wm[k], vemf).items():
            print(f"w{k}_{name} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
