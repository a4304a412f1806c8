"""Hinrex noise bench (noise.nf_db): the frozen equivalent checked against the running mixer.

Three ngspice runs at the corner and LO that signoff sets (doc/blocks/noise.md):
1. benches/noise.sp, stage 1: node M's baseband admittance at 5 MHz (loop closed, BB copy);
2. benches/noise_sw.sp: the switching run (RF side in transistors, node M with that admittance as its
   stand-in): gain, the mixer's input admittance Y_mix, S11, and node M's impedance at 10 MHz with the
   mixer running, measured;
3. benches/noise.sp, stage 2: the frozen RF termination fitted to Y_mix, the frozen gain and S11
   (predicted through the translation), node M's RF-side load set to the measured impedance, and the
   .noise runs.
nf_db is printed only when the frozen gain is within 0.5 dB and the frozen S11 within 1 dB of the
switching run's, and the switching run is settled; otherwise the check's figures alone, so that the
row fails.
"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), 'lib'))
from cmdbench import ROOT, figures, ngspice, spiceinit, write_deck  # noqa: E402,F401
GAIN_TOL_DB = 0.5           # the check's limits (review RV11)
S11_TOL_DB = 1.0
FBB = 5e6                   # baseband tone (the specification's flo + 5 MHz)
# stage 1's RF-side figures that stage 2 takes over (Z_s at f_rf, Re Y_s at flo +- 5 MHz, Y_sh)
RF_SIDE = ('zs_re', 'zs_im', 'ys_p', 'ys_m', 'ysh_re', 'ysh_im')


def stand_in(stage1):
    """the switching run's node-M stand-in, half circuit: conductance and capacitance at 5 MHz"""
    w = 2 * math.pi * FBB
    return {'gx_i': stage1['yx_g_i'], 'cx_i': stage1['yx_b_i'] / w,
            'gx_q': stage1['yx_g_q'], 'cx_q': stage1['yx_b_q'] / w}


def verdict(sw, fr):
    """the consistency check: (lines to print, passed). Gain: the I pair (the BB copy's output)."""
    need_sw = ('gain_sw_i_db', 'gain_sw_q_db', 's11_sw_db', 'settled')
    need_fr = ('gain_frozen_db', 's11_frozen_db', 'nf_frozen_db')
    missing = [k for k in need_sw if k not in sw] + [k for k in need_fr if k not in fr]
    if missing:
        return [f"noise: no figure for {' '.join(missing)}"], False
    dg = fr['gain_frozen_db'] - sw['gain_sw_i_db']
    ds = fr['s11_frozen_db'] - sw['s11_sw_db']
    vals = [dg, ds, fr['nf_frozen_db']]
    finite = all(math.isfinite(v) for v in vals)
    settled = sw['settled'] > 0.5
    ok = finite and settled and abs(dg) <= GAIN_TOL_DB and abs(ds) <= S11_TOL_DB
    lines = [f"gain_sw_db = {sw['gain_sw_i_db']:.4f}",
             f"gain_sw_q_db = {sw['gain_sw_q_db']:.4f}",
             f"gain_frozen_db = {fr['gain_frozen_db']:.4f}",
             f"gain_diff_db = {dg:.4f}",
             f"s11_sw_db = {sw['s11_sw_db']:.4f}",
             f"s11_frozen_db = {fr['s11_frozen_db']:.4f}",
             f"s11_diff_db = {ds:.4f}",
             f"check_passed = {1 if ok else 0}"]
    if ok:
        lines.append(f"nf_db = {fr['nf_frozen_db']:.4f}")
    else:
        why = []
        if not settled:
            why.append("switching run not settled")
        if not finite:
            why.append("a figure is not a number")
        if finite and abs(dg) > GAIN_TOL_DB:
            why.append(f"gain differs by {dg:+.2f} dB (limit {GAIN_TOL_DB})")
        if finite and abs(ds) > S11_TOL_DB:
            why.append(f"S11 differs by {ds:+.2f} dB (limit {S11_TOL_DB})")
        lines.append("noise: nf_db withheld, the frozen equivalent fails its check: " + "; ".join(why))
    return lines, ok


def run(folder, name):
    """run a deck; its figures with its CPU time (user + system) as cpu_s, or exit non-zero"""
    f, cpu = ngspice(folder, name, 'noise')
    f['cpu_s'] = cpu
    return f


def main():
    folder = os.environ['SIGNOFF_DIR']
    header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
    spiceinit(folder)
    body = {n: open(os.path.join(ROOT, 'benches', n)).read() for n in ('noise.sp', 'noise_sw.sp')}
    cpu = 0.0

    write_deck(os.path.join(folder, 'bb.sp'), 'noise bench, stage 1', header, netlist, body['noise.sp'],
               params=dict(stage=1, ymix_re=0, ymix_im=0, zn_re=0, zn_im=0, **{k: 0 for k in RF_SIDE}))
    s1 = run(folder, 'bb.sp')
    cpu += s1['cpu_s']
    missing = [k for k in RF_SIDE + ('yx_g_i', 'yx_b_i', 'yx_g_q', 'yx_b_q') if k not in s1]
    if missing:
        sys.exit(f"noise: stage 1 gave no {' '.join(missing)}")
    si = stand_in(s1)
    for k, v in si.items():
        print(f"{k} = {v:.6g}")

    write_deck(os.path.join(folder, 'sw.sp'), 'noise bench, switching run', header, netlist,
               body['noise_sw.sp'], params=si)
    sw = run(folder, 'sw.sp')
    cpu += sw['cpu_s']
    for k in ('ymix_re', 'ymix_im', 'imix_sw_db', 'zn_re', 'zn_im', 'cm_m_err_mv', 'cm_m_drift_mv', 'settled'):
        if k in sw:
            print(f"{k} = {sw[k]:.6g}")
    missing = [k for k in ('ymix_re', 'ymix_im', 'zn_re', 'zn_im') if k not in sw]
    if missing:
        sys.exit(f"noise: the switching run gave no {' '.join(missing)}")

    write_deck(os.path.join(folder, 'fr.sp'), 'noise bench, stage 2', header, netlist, body['noise.sp'],
               params=dict(stage=2, ymix_re=sw['ymix_re'], ymix_im=sw['ymix_im'], zn_re=sw['zn_re'], zn_im=sw['zn_im'],
                    **{k: s1[k] for k in RF_SIDE}))
    fr = run(folder, 'fr.sp')
    cpu += fr['cpu_s']
    # the frozen run's own figures (its NF only through the check, below)
    for k, v in fr.items():
        if k not in ('nf_frozen_db', 'gain_frozen_db', 's11_frozen_db', 'cpu_s'):
            print(f"{k} = {v:.6g}")
    lines, _ = verdict(sw, fr)
    print('\n'.join(lines))
    print(f"cpu_bb_s = {s1['cpu_s']:.1f}")
    print(f"cpu_sw_s = {sw['cpu_s']:.1f}")
    print(f"cpu_fr_s = {fr['cpu_s']:.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == '__main__':
    main()
