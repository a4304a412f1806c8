"""Hinrex model bench"""
import os
import re
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hinrex as hx  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), 'benches', 'lib'))
from cmdbench import ROOT, spiceinit, write_deck  # noqa: E402
from cmdbench import ngspice as _ngspice  # noqa: E402
PDBM = -35.0
EMF = np.sqrt(8 * 50 * 1e-3 * 10 ** (PDBM / 10))       # peak EMF of a -35 dBm tone (env.inc)
F_DEV = 2.5                                             # the specification's noise budget


def ngspice(folder, name):
    """run a deck; its figures and CPU time, or exit non-zero"""
    return _ngspice(folder, name, 'model')


def lnta_names(netlist):
    """the LNTA's input devices in the netlist (gates gn and gp, widest): schematic name -> its name"""
    text = open(netlist).read()
    sub = re.search(r'^\.subckt lnta .*?^\.ends', text, re.M | re.S | re.I).group(0)
    best = {}
    for line in sub.splitlines():
        p = line.split()
        if len(p) < 6 or not p[0].lower().startswith('x') or p[5] not in ('sg13_lv_nmos', 'sg13_lv_pmos'):
            continue
        w = re.search(r'\bw=([0-9.eE+-]+)(u?)', line)
        wv = float(w.group(1)) * (1e-6 if w.group(2) else 1) if w else 0
        if p[2].lower() in ('gn', 'gp') and wv > best.get(p[2].lower(), ('', 0))[1]:
            best[p[2].lower()] = (p[0].lower(), wv)
    if set(best) != {'gn', 'gp'}:
        sys.exit("model: the LNTA's input devices (gates gn, gp) are not in the netlist")
    return {'xl.xmn.': f"xl.{best['gn'][0]}.", 'xl.xmp.': f"xl.{best['gp'][0]}."}


def stage_of(p, f_lo):
    """the model's first stage and loop from the measured figures"""
    need = ['r_sw', 'c_m', 'g_m', 'gm2', 'c_2', 'g_2', 'voc_re', 'voc_im', 'zrf_re_1', 'zrf_im_39',
            'i_b1_0', 'i_b1_7', 'i_b2_0', 'i_b2_7']
    miss = [k for k in need if k not in p]
    if miss:
        sys.exit(f"model: figures not parsed: {' '.join(miss)}")
    zh = {n: complex(p[f'zrf_re_{n}'], p[f'zrf_im_{n}']) for n in range(1, 40, 2)}

    def Z_RF(f):
        n = int(round(f / f_lo))
        if n in zh:
            return zh[n]
        return zh[39] * 39 / n          # above 39 flo: the RF node's capacitance alone

    g_RF = complex(p['voc_re'], p['voc_im']) / zh[1]       # Norton current per EMF
    b1 = np.linspace(p['i_b1_0'], p['i_b1_7'], 8)      # unit currents: codes 0 and 7 measured
    b2 = np.linspace(p['i_b2_0'], p['i_b2_7'], 8)
    return hx.Stage(f_lo, g_RF, Z_RF, p['r_sw'], p['c_m'], p['g_m'], p['gm2'], p['c_2'], p['g_2'], b1, b2)


def model_figures(st):
    """gain (the gain row's definition), the linear gain, T0, peak SNDR"""
    out = {}
    out['gain_db'] = st.gain_db(EMF)
    out['gain_lin_db'] = 20 * np.log10(st.gain_linear(5e6))
    out['t0'] = st.T0()
    out['f_p_mhz'] = abs(st.w_p) / (2 * np.pi) / 1e6
    out['g_bb_db'] = 20 * np.log10(2 * abs(st.G_BB))
    out['z_sh_ohm'] = abs(st.Zsh)
    noise = hx.emf_noise_psd(F_DEV * 10 ** (hx.FOLD_DB / 10))
    s, lv = hx.peak_sndr_db(st, noise)
    out['sndr_db'] = s
    out['sndr_level_dbfs'] = lv if lv is not None else float('nan')
    return out


def measure(folder, header, netlist, f_lo):
    spiceinit(folder)
    with open(os.path.join(ROOT, 'benches', 'model_params.sp')) as f:
        body = f.read()
    write_deck(os.path.join(folder, 'params.sp'), 'model parameters', header, netlist, body,
               lnta_names(netlist))
    return ngspice(folder, 'params.sp')


def main():
    folder = os.environ['SIGNOFF_DIR']
    header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
    f_lo = float(os.environ['SIGNOFF_FLO'])
    t0 = time.process_time()
    p, cpu_p = measure(folder, header, netlist, f_lo)
    st = stage_of(p, f_lo)
    mf = model_figures(st)
    cpu_model = time.process_time() - t0
    bad = [k for k in ('gain_db', 'sndr_db') if not np.isfinite(mf[k])]
    if bad:
        sys.exit(f"model: no figure for {' '.join(bad)} (loop unstable at every level)")
    for k in ('gm1', 'r_sw', 'c_m', 'gm2', 'c_2'):
        print(f"{k} = {p[k]:.6g}")
    print(f"z_rf_ohm = {abs(st.Z_RF(f_lo)):.4g}")
    print(f"i_u1_ua = {st.I_u1 * 1e6:.4g}")
    print(f"i_u2_ua = {st.I_u2 * 1e6:.4g}")
    for k, v in mf.items():
        print(f"{k} = {v:.4f}")
    print(f"cpu_params_s = {cpu_p:.1f}")
    print(f"cpu_model_s = {cpu_model:.1f}")
    sys.stdout.flush()
    # the transistor run: the rx deck as it stands, same corner and LO
    with open(os.path.join(ROOT, 'benches', 'rx.sp')) as f:
        body = f.read()
    write_deck(os.path.join(folder, 'rx.sp'), 'rx bench, transistors', header, netlist, body)
    rx, cpu_rx = ngspice(folder, 'rx.sp')
    if 'gain_db' not in rx:
        sys.exit("model: the transistor run gave no gain_db (node M not settled, or a failed measure)")
    print(f"gain_tr_db = {rx['gain_db']:.4f}")
    print(f"gain_err_db = {abs(mf['gain_db'] - rx['gain_db']):.4f}")
    print(f"cpu_rx_s = {cpu_rx:.1f}")
    print(f"cpu_s = {cpu_p + cpu_model + cpu_rx:.1f}")


def check():
    """model-check: the model on the blocks' schematics at tt, no transistor run: the gain row's 15 dB
    at both LOs and a stable loop"""
    folder = os.path.join(ROOT, 'build', 'model-check')
    os.makedirs(folder, exist_ok=True)
    netlist = os.path.join(folder, 'cells.spice')
    with open(netlist, 'w') as f:
        for c in ('lnta', 'mixsw', 'cmarr', 'bbgm', 'dac3', 'bias'):
            f.write(open(os.path.join(ROOT, 'cells', c + '.spice')).read() + '\n')
    models = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2', 'libs.tech', 'ngspice', 'models')
    ok = True
    for f_lo in (0.9e9, 2.4e9):
        header = os.path.join(folder, f'header_{f_lo / 1e9:g}.spice')
        with open(header, 'w') as f:
            f.write('* tt\n')
            for lib, sec in (('MOSlv', 'mos_tt'), ('MOShv', 'mos_tt'), ('RES', 'res_typ'), ('CAP', 'cap_typ'),
                             ('HBT', 'hbt_typ'), ('DIO', 'dio_tt')):
                f.write(f'.lib {models}/corner{lib}.lib {sec}\n')
            f.write(f'.include {models}/sg13g2_bondpad.lib\n.temp 27\n.param vdd=1.2\n.param flo={f_lo}\n')
        p, cpu = measure(folder, header, netlist, f_lo)
        st = stage_of(p, f_lo)
        g = st.gain_db(EMF)
        stable = st.stable()
        print(f"model-check: {f_lo / 1e9:g} GHz: gain {g:.2f} dB (at least 15), T0 {st.T0():.3f}, "
              f"loop {'stable' if stable else 'UNSTABLE'}, {cpu:.0f} CPU-s")
        ok = ok and stable and g >= 15
    print("model-check: passed" if ok else "model-check: FAILED")
    return 0 if ok else 1


if __name__ == '__main__':
    if sys.argv[1:] == ['--check']:
        sys.exit(check())
    main()
