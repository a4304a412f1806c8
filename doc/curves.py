#!/usr/bin/env python3
"""Datasheet curves"""
import glob
import importlib.util
import os
import re
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IMG = os.path.join(ROOT, "doc", "img")
LOS_MHZ = [800, 1000, 1200, 1500, 1800, 2100, 2400, 2500]  # rx LO list (the Makefile's CURVE_LOS)
OFFSET_LOS_MHZ = [900, 2400]
OFFSETS_MHZ = [5, 10, 15, 20, 30, 40, 50, 70, 100, 130, 160, 200]  # benches/curves_offset.sp
NF_LOS_MHZ = [800, 900, 1000, 1200, 1500, 1800, 2100, 2400, 2500]  # noise runs drawn where present
SIZE = (6.4, 4.0)  # inches at 100 dpi: 640 x 400 px
DPI = 100
GAIN_MIN_DB, REJ_MIN_DB, S11_MAX_DB, NF_MAX_DB, WAKE_MAX_US = 15.0, 12.0, -8.0, 5.5, 1.0

plt.rcParams.update({"font.size": 8, "axes.titlesize": 8.5, "legend.fontsize": 7,
                     "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})


def run_log(runs, name):
    """run.log (a deck bench) or command.log (a command bench) of one signoff sim run folder (one
    corner, one LO); None if absent."""
    logs = sorted(glob.glob(os.path.join(runs, name, "spec", "*", "*", "run.log")))
    logs = logs or sorted(glob.glob(os.path.join(runs, name, "spec", "*", "*", "command.log")))
    return logs[0] if logs else None


def figures(log):
    """Every 'name = number' line of a run's log."""
    out = {}
    with open(log) as f:
        for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", f.read(), re.M):
            out[m.group(1)] = float(m.group(2))
    return out


def collect(runs, names, need):
    """Figures of the named runs that printed every figure in need; missing runs reported."""
    got = {}
    for key, name in names.items():
        log = run_log(runs, name)
        fig = figures(log) if log else {}
        if all(n in fig for n in need):
            got[key] = fig
        else:
            print(f"curves: {name}: no {'/'.join(n for n in need if n not in fig)}"
                  f" ({log or 'no run'})", file=sys.stderr)
    return got


def save(fig, name):
    path = os.path.join(IMG, name)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    Image.open(path).convert("RGB").quantize(colors=128).save(path, optimize=True)  # small PNG
    print(f"wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) // 1024} kB)")


def cpu_line(tag, figs):
    cpu = [f.get("cpu_s", np.nan) / 60 for f in figs.values()]
    print(f"cpu {tag}: {len(cpu)} runs, {np.nanmin(cpu):.1f}-{np.nanmax(cpu):.1f} min a run,"
          f" {np.nansum(cpu):.1f} min in all")


def plot_rx(runs):
    """(a) gain I/Q and S11 against LO."""
    rx = collect(runs, {f: f"rx_{f}" for f in LOS_MHZ}, ["gain_i_db", "gain_q_db", "s11_db"])
    if not rx:
        return
    f = np.array(sorted(rx)) / 1e3
    g = lambda k: np.array([rx[m][k] for m in sorted(rx)])  # noqa: E731
    fig, (a1, a2) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    a1.plot(f, g("gain_i_db"), "o-", label="I")
    a1.plot(f, g("gain_q_db"), "s--", mfc="none", label="Q")
    a1.axhline(GAIN_MIN_DB, color="r", ls="--", lw=1, label="limit 15 dB")
    a1.set_ylabel("conversion gain (dB)")
    a1.legend(loc="upper right", ncol=3)
    a1.set_title("Conversion gain (5 MHz tone, -35 dBm) and S11 against LO; tt, extracted core, rx bench")
    a2.plot(f, g("s11_db"), "o-", color="C2", label="S11 at LO + 5 MHz")
    a2.axhline(S11_MAX_DB, color="r", ls="--", lw=1, label="limit -8 dB")
    a2.set_ylabel("S11 (dB)")
    a2.set_xlabel("LO frequency (GHz)")
    a2.set_xlim(0.7, 2.6)
    a2.set_ylim(min(-16.5, g("s11_db").min() - 2.5), -6.5)
    a2.legend(loc="lower left", ncol=2)
    fig.tight_layout()
    save(fig, "curve_gain_s11.png")
    for m in sorted(rx):
        print(f"rx {m} MHz: gain I {rx[m]['gain_i_db']:.2f} Q {rx[m]['gain_q_db']:.2f} dB,"
              f" rej {rx[m].get('rej_db', np.nan):.2f} dB, S11 {rx[m]['s11_db']:.2f} dB")
    cpu_line("rx", rx)


def plot_offset(runs):
    """(b) gain against tone offset (the N-path filter's shape), full and halved tone levels."""
    need = [f"gain_i_{o}" for o in OFFSETS_MHZ] + [f"gain_q_{o}" for o in OFFSETS_MHZ]
    names = {(f, h): f"offset_{f}{h}" for f in OFFSET_LOS_MHZ for h in ("", "_half")}
    off = collect(runs, names, need)
    if not any(h == "" for _, h in off):
        return
    o = np.array(OFFSETS_MHZ)
    fig, ax = plt.subplots(figsize=SIZE)
    for i, f in enumerate(OFFSET_LOS_MHZ):
        if (f, "") not in off:
            continue
        fg = off[(f, "")]
        gi = np.array([fg[f"gain_i_{x}"] for x in o])
        gq = np.array([fg[f"gain_q_{x}"] for x in o])
        ax.plot(o, gi, "o-", color=f"C{i}", label=f"LO {f / 1e3:g} GHz, I")
        ax.plot(o, gq, "s--", mfc="none", color=f"C{i}", label=f"LO {f / 1e3:g} GHz, Q")
        g5 = min(gi[0], gq[0])
        ax.plot([100, 200], [g5 - REJ_MIN_DB] * 2, ls="--", color=f"C{i}", lw=1)
        if (f, "_half") in off:
            hg = off[(f, "_half")]
            ax.plot(o, [hg[f"gain_i_{x}"] for x in o], "x", color="k", ms=5,
                    label="tones 6 dB lower, I and Q" if i == 0 else None)
            ax.plot(o, [hg[f"gain_q_{x}"] for x in o], "x", color="k", ms=5)
        print(f"offset {f} MHz: " + ", ".join(f"{x}: {a:.2f}/{b:.2f}" for x, a, b in zip(o, gi, gq)))
        print(f"offset {f} MHz: rejection 5 vs 100 MHz {g5 - max(gi[o == 100][0], gq[o == 100][0]):.2f} dB")
        if (f, "_half") in off:
            d = [max(abs(hg[f"gain_i_{x}"] - fg[f"gain_i_{x}"]), abs(hg[f"gain_q_{x}"] - fg[f"gain_q_{x}"]))
                 for x in o]
            print(f"offset {f} MHz: halved levels move the gain by at most {max(d):.2f} dB"
                  f" (at {o[int(np.argmax(d))]} MHz); " + ", ".join(f"{x}: {y:.2f}" for x, y in zip(o, d)))
    ax.plot([4.5, 8], [GAIN_MIN_DB] * 2, color="r", ls="--", lw=1, label="gain limit 15 dB (at 5 MHz)")
    ax.plot([], [], "k--", lw=1, label="gain at 5 MHz - 12 dB (rejection limit)")
    ax.set_xscale("log")
    ax.set_xticks([5, 10, 20, 50, 100, 200])
    ax.set_xticklabels(["5", "10", "20", "50", "100", "200"])
    ax.set_xlabel("tone offset from the LO (MHz)")
    ax.set_ylabel("gain, EMF to node M (dB)")
    ax.set_title("Gain against tone offset, 12 tones of -47 dBm at once (x: -53 dBm); tt, extracted core")
    ax.legend(loc="lower left", ncol=2)
    fig.tight_layout()
    save(fig, "curve_offset.png")
    cpu_line("offset", off)


def plot_nf(runs):
    """(c) noise figure against LO: the noise bench's nf_db where its frozen equivalent passed its own
    check against the switching run; where the check refused it, the point is missing and named."""
    names = {f: f"noise_{f}" for f in NF_LOS_MHZ if os.path.isdir(os.path.join(runs, f"noise_{f}"))}
    runs_ok = collect(runs, names, ["gain_sw_db", "gain_frozen_db", "s11_sw_db", "s11_frozen_db"])
    if not runs_ok:
        return
    f = np.array(sorted(runs_ok))
    nf = {m: runs_ok[m] for m in f if "nf_db" in runs_ok[m]}
    refused = [m for m in f if m not in nf]
    fig, ax = plt.subplots(figsize=SIZE)
    fn = np.array(sorted(nf))
    v = np.array([nf[m]["nf_db"] for m in fn])
    ax.plot(fn / 1e3, v, "o-", color="C0", label="nf_db: frozen equivalent's .noise + 0.91 dB (check passed)")
    for m in refused:
        ax.axvline(m / 1e3, color="0.6", ls=":", lw=1)
    if refused:
        ax.plot([], [], ls=":", color="0.6", label="check refused: no figure")
    ax.axhline(NF_MAX_DB, color="r", ls="--", lw=1, label="limit 5.5 dB")
    ax.set_ylim(0, 7.0)
    ax.set_xlim(0.7, 2.6)
    ax.set_xlabel("LO frequency (GHz)")
    ax.set_ylabel("DSB noise figure (dB)")
    ax.set_title("Noise figure against LO; tt, extracted core, noise bench (checked against the running mixer)")
    ax.legend(loc="lower right")
    fig.tight_layout()
    save(fig, "curve_nf.png")
    for m in f:
        r = runs_ok[m]
        nfs = f"nf {r['nf_db']:.2f} dB" if m in nf else "nf refused by the check"
        print(f"noise {m} MHz: {nfs}; gain switching {r['gain_sw_db']:.2f} / frozen {r['gain_frozen_db']:.2f} dB,"
              f" S11 switching {r['s11_sw_db']:.2f} / frozen {r['s11_frozen_db']:.2f} dB,"
              f" f_rf {r.get('f_rf', np.nan):.3f}, f_bb_added {r.get('f_bb_added', np.nan):.3f},"
              f" cpu {r.get('cpu_s', np.nan) / 60:.1f} min")
    cpu_line("noise", runs_ok)


def wakeup_post():
    spec = importlib.util.spec_from_file_location("wakeup_post", os.path.join(ROOT, "benches", "wakeup_post.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def plot_wakeup(runs):
    """(d) the wake-up waveform: tone at node M, its 1 dB band, the sequencer's steps, ready."""
    log = run_log(runs, "wakeup_900")
    if not log:
        print("curves: wakeup_900: no run", file=sys.stderr)
        return
    d = os.path.dirname(log)
    wp = wakeup_post()
    data, text = wp.read_run(d)
    t, di, dq, rdy, cmm, vcm = wp.uniform(data).T
    ten = wp.logged(text, "ten_s")
    tc, ai = wp.envelope(t, di)
    _, aq = wp.envelope(t, dq)
    t_set = max(wp.settled_time(tc, ai), wp.settled_time(tc, aq))
    fin = ai[-1]
    with open(os.path.join(d, "wakeup_seq.dat")) as f:
        head = f.readline().split()
        seq = np.loadtxt(f, ndmin=2)
    t_ready = t[np.nonzero(rdy > 0.5)[0][0]]
    us = lambda x: (x - ten) * 1e6  # noqa: E731
    fig, (a1, a2) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    a1.plot(us(t), di * 1e3, color="0.7", lw=0.4, label="node M, I+ - I-")
    a1.plot(us(tc), ai * 1e3, color="C0", label="5 MHz amplitude (I)")
    a1.plot(us(tc), aq * 1e3, color="C1", lw=0.8, label="5 MHz amplitude (Q)")
    for s in (-1, 1):
        a1.axhline(fin * 1e3 * 10 ** (s * wp.TOL_DB / 20), color="C0", ls=":", lw=0.8,
                   label="final +-1 dB" if s > 0 else None)
    a1.axvline(us(t_set), color="k", ls="--", lw=1)
    a1.axvline(WAKE_MAX_US, color="r", ls="--", lw=1)
    a1.text(us(t_set), -1.15 * fin * 1e3, f" settled {us(t_set):.3f} us", fontsize=7)
    a1.text(WAKE_MAX_US, -1.15 * fin * 1e3, " limit 1 us", fontsize=7, color="r")
    a1.set_ylim(-1.25 * fin * 1e3, 2.1 * fin * 1e3)
    a1.set_ylabel("node M (mV)")
    a1.legend(loc="upper left", ncol=4)
    a1.set_title("Wake-up at LO 0.9 GHz, -35 dBm tone at LO + 5 MHz; tt, extracted core, wakeup bench")
    names = ["en", "bias_en", "lo_en", "pre", "dac_en", "ready"]
    vdd = seq[:, 1].max()
    for k, n in enumerate(names):
        a2.plot(us(seq[:, 0]), seq[:, k + 1] / vdd * 0.8 + (len(names) - 1 - k), lw=1)
    a2.set_yticks(range(len(names)))
    a2.set_yticklabels(names[::-1])
    a2.axvline(us(t_set), color="k", ls="--", lw=1)
    a2.axvline(us(t_ready), color="C5", ls=":", lw=1)
    a2.text(us(t_ready), 4.3, f" ready {us(t_ready):.3f} us", fontsize=7)
    a2.set_xlabel("time after en rises (us)")
    a2.set_xlim(us(t[0]), us(t[-1]))
    a2.grid(False)
    fig.tight_layout()
    save(fig, "curve_wakeup.png")
    ph = {}
    for k, n in enumerate(names):
        up = np.nonzero(seq[:, k + 1] > vdd / 2)[0]
        ph[n] = us(seq[up[0], 0]) if len(up) else np.nan
    dn = np.nonzero((seq[:, 4] < vdd / 2) & (us(seq[:, 0]) > ph["pre"]))[0]
    print(f"wakeup: settled {us(t_set):.3f} us, ready {us(t_ready):.3f} us after en; final I {ai[-1] * 1e3:.1f}"
          f" mV, Q {aq[-1] * 1e3:.1f} mV; rises (us): "
          + ", ".join(f"{n} {ph[n]:.3f}" for n in names)
          + (f"; pre falls {us(seq[dn[0], 0]):.3f}" if len(dn) else ""))
    cpu = figures(log).get("cpu_s", np.nan)
    print(f"cpu wakeup: 1 run, {cpu / 60:.1f} min")


def plot_layout(runs):
    """(e) the drawn core: KLayout pictures (layout/png.py) with their size in um."""
    cells = [("mixer", "mixer (mixsw switches on top, cmarr C_M arrays)"), ("lnta", "LNTA"),
             ("lodrv", "LO drivers"), ("mixsw", "mixer switch quad (mixsw)")]
    pics = {}
    for c, _ in cells:
        png = os.path.join(runs, "layout", f"layout_{c}.png")
        box = png[:-4] + ".box"
        if not (os.path.exists(png) and os.path.exists(box)):
            print(f"curves: layout {c}: no picture ({png})", file=sys.stderr)
            return
        pics[c] = (plt.imread(png), [float(x) for x in open(box).read().split()])
    fig = plt.figure(figsize=SIZE)
    gs = fig.add_gridspec(3, 2, width_ratios=[1.6, 1], height_ratios=[1.1, 1, 1])
    axes = [fig.add_subplot(gs[1:, 0]), fig.add_subplot(gs[0, :]), fig.add_subplot(gs[1, 1]),
            fig.add_subplot(gs[2, 1])]
    for ax, (c, label) in zip(axes, cells):
        img, (x0, y0, x1, y1) = pics[c]
        ax.imshow(img, extent=[x0, x1, y0, y1], interpolation="antialiased")
        ax.set_aspect("equal")
        ax.grid(False)
        ax.set_title(f"{label}, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=7)
        ax.tick_params(labelsize=6)
        ax.set_xlabel("x (um)", fontsize=6, labelpad=1)
        ax.set_ylabel("y (um)", fontsize=6, labelpad=1)
    fig.suptitle("Drawn RF core from the GDS (layout/core.py, make layout), KLayout view with the kit's layers",
                 fontsize=8.5)
    fig.tight_layout()
    save(fig, "curve_layout.png")


def main(argv):
    runs = argv[1] if len(argv) > 1 else os.path.join(ROOT, "build", "curves")
    os.makedirs(IMG, exist_ok=True)
    for p in (plot_rx, plot_offset, plot_nf, plot_wakeup, plot_layout):
        p(runs)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
