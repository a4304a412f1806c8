#!/usr/bin/env python3
"""Post-processing of the wakeup deck: settled time of the 5 MHz tone at node M and ready's margin.

Reads wakeup.dat (time, di, dq, ready) written by benches/wakeup.sp in the run folder
($SIGNOFF_DIR, or the folder given as the first argument) and the deck's ten_s and tstop_s lines
from run.log. Envelope: one-period (200 ns) sliding DFT at 5 MHz of each path, referred to the
window's centre. Settled: the envelope enters and stays within 1 dB of its final value (the last
window of the run);
the later of I and Q. Prints t_us = settled - en rising, ready_margin_us = ready rising - settled.
If ready never rises, the wake-up did not complete: it prints ready_rose = 0 and the final
amplitudes, and neither t_us nor ready_margin_us, so that both rows have no figure and fail. Any missing file or unparsed value exits non-zero.
"""
import os
import re
import sys

import numpy as np

F_TONE = 5e6
T_WIN = 1 / F_TONE


def envelope(t, x):
    """Amplitude of x at F_TONE over a sliding one-period window; returns window centres and amplitude."""
    dt = t[1] - t[0]
    n = int(round(T_WIN / dt))
    w = 2 * np.pi * F_TONE
    c = np.concatenate(([0.0], np.cumsum(x * np.cos(w * t))))
    s = np.concatenate(([0.0], np.cumsum(x * np.sin(w * t))))
    re_ = (c[n:] - c[:-n]) / n
    im_ = (s[n:] - s[:-n]) / n
    centres = t[: len(re_)] + (n - 1) * dt / 2
    return centres, 2 * np.hypot(re_, im_)


def settled_time(tc, amp, tol_db=1.0):
    final = amp[-1]
    err = np.abs(20 * np.log10(np.maximum(amp, 1e-30) / final))
    outside = np.nonzero(err > tol_db)[0]
    if len(outside) == 0:
        return tc[0]
    if outside[-1] == len(amp) - 1:
        raise SystemExit("wakeup_post: the envelope is not settled at the end of the run")
    return tc[outside[-1] + 1]


def logged(log, name):
    m = re.search(r"^%s = ([-+0-9.eE]+)" % name, log, re.M)
    if not m:
        raise SystemExit("wakeup_post: %s not found in run.log" % name)
    return float(m.group(1))


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    data = np.loadtxt(os.path.join(run, "wakeup.dat"), skiprows=1)
    t, di, dq, rdy = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
    log = open(os.path.join(run, "run.log")).read()
    ten = logged(log, "ten_s")
    tstop = logged(log, "tstop_s")
    if t[-1] < tstop - 1e-9:
        raise SystemExit("wakeup_post: the run ended early")
    tc, ai = envelope(t, di)
    _, aq = envelope(t, dq)
    t_set = max(settled_time(tc, ai), settled_time(tc, aq))
    print(f"final_amp_i_mv = {ai[-1] * 1e3:.4g}")
    print(f"final_amp_q_mv = {aq[-1] * 1e3:.4g}")
    up = np.nonzero(rdy > 0.5)[0]
    if len(up) == 0:
        print("ready_rose = 0")
        return
    t_ready = t[up[0]]
    print("ready_rose = 1")
    print(f"t_us = {(t_set - ten) * 1e6:.4g}")
    print(f"t_ready_us = {(t_ready - ten) * 1e6:.4g}")
    print(f"ready_margin_us = {(t_ready - t_set) * 1e6:.4g}")


if __name__ == "__main__":
    main()
