#!/usr/bin/env python3
"""Wake-up post-processing: settled time of the 5 MHz tone at node M, and ready's margin."""
import os
import re
import sys

import numpy as np

F_TONE = 5e6
T_WIN = 1 / F_TONE
TOL_DB = 1.0  # the row's band around the final value
END_DB = 0.1  # the final windows must agree this well
END_SPAN = 200e-9  # ... over the last 200 ns of envelope
CM_ERR_MV = 10.0  # node M's common mode against V_CM over the last END_SPAN (doc/design.md, settled start)
CM_DRIFT_MV = 5.0
DT_GRID = 0.1e-9  # the simulator's points are taken onto this uniform grid


class Refused(Exception):
    """No figure can be taken from this run."""


def envelope(t, x):
    """Amplitude at F_TONE over a sliding one-period window; window centres and amplitude."""
    dt = t[1] - t[0]
    n = int(round(T_WIN / dt))
    if n < 2 or len(t) <= n:
        raise Refused("the run is shorter than one 5 MHz period")
    w = 2 * np.pi * F_TONE
    c = np.concatenate(([0.0], np.cumsum(x * np.cos(w * t))))
    s = np.concatenate(([0.0], np.cumsum(x * np.sin(w * t))))
    re_ = (c[n:] - c[:-n]) / n
    im_ = (s[n:] - s[:-n]) / n
    centres = t[: len(re_)] + (n - 1) * dt / 2
    return centres, 2 * np.hypot(re_, im_)


def final_value(tc, amp):
    """Final amplitude; refused unless the envelope is flat over the last END_SPAN."""
    if tc[-1] - tc[0] < 2 * END_SPAN:
        raise Refused("the run is too short to judge its final value")
    tail = amp[tc >= tc[-1] - END_SPAN]
    final = amp[-1]
    if final <= 0:
        raise Refused("no tone at the end of the run")
    spread = 20 * np.log10(tail.max() / max(tail.min(), 1e-30))
    if spread > END_DB:
        raise Refused(f"the envelope still moves by {spread:.3g} dB over the last "
                      f"{END_SPAN * 1e9:.0f} ns (at most {END_DB} dB): not settled")
    return final


def settled_time(tc, amp):
    """First time after which the envelope stays within TOL_DB of its final value."""
    final = final_value(tc, amp)
    err = np.abs(20 * np.log10(np.maximum(amp, 1e-30) / final))
    outside = np.nonzero(err > TOL_DB)[0]
    if len(outside) == 0:
        return tc[0]
    return tc[outside[-1] + 1]


def node_m_settled(t, cmm, vcm):
    """Node M's common mode over the last END_SPAN: refused unless at V_CM and not drifting."""
    last = t >= t[-1] - END_SPAN
    err = (cmm[last].mean() - vcm[last].mean()) * 1e3
    half = t[last][len(t[last]) // 2]
    drift = (cmm[last & (t >= half)].mean() - cmm[last & (t < half)].mean()) * 1e3
    if abs(err) > CM_ERR_MV or abs(drift) > CM_DRIFT_MV:
        raise Refused(f"node M is not settled at V_CM at the end of the run: {err:.3g} mV off, "
                      f"{drift:.3g} mV of drift (at most {CM_ERR_MV} and {CM_DRIFT_MV})")
    return [("cm_m_err_mv", err), ("cm_m_drift_mv", drift)]


def logged(log, name):
    m = re.search(r"^%s = ([-+0-9.eE]+)\s*$" % name, log, re.M)
    if not m:
        raise Refused(f"{name} not found in run.log")
    return float(m.group(1))


def read_run(run):
    with open(os.path.join(run, "wakeup.dat")) as f:
        head = f.readline().split()
        data = np.loadtxt(f, ndmin=2)
    if data.shape[1] != 6 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise Refused(f"wakeup.dat: expected 6 finite columns, got {data.shape} ({head})")
    with open(os.path.join(run, "run.log")) as f:
        log = f.read()
    return data, log


def uniform(data):
    """The run's columns on a uniform DT_GRID grid (linear interpolation of the simulator's points)."""
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise Refused("time is not increasing in wakeup.dat")
    data = data[np.concatenate(([True], step > 0))]
    grid = np.arange(data[0, 0], data[-1, 0] + DT_GRID / 2, DT_GRID)
    return np.column_stack([grid] + [np.interp(grid, data[:, 0], col) for col in data[:, 1:].T])


def figures(data, log):
    """The figures as (name, value) pairs, in print order."""
    t, di, dq, rdy, cmm, vcm = uniform(data).T
    ten = logged(log, "ten_s")
    tstop = logged(log, "tstop_s")
    if t[-1] < tstop - 1e-9:
        raise Refused("the run ended early")
    tc, ai = envelope(t, di)
    _, aq = envelope(t, dq)
    t_set = max(settled_time(tc, ai), settled_time(tc, aq))
    out = [("final_amp_i_mv", ai[-1] * 1e3), ("final_amp_q_mv", aq[-1] * 1e3)]
    out += node_m_settled(t, cmm, vcm)
    up = np.nonzero(rdy > 0.5)[0]
    if len(up) == 0:
        return out + [("ready_rose", 0)]
    t_ready = t[up[0]]
    return out + [("ready_rose", 1), ("t_us", (t_set - ten) * 1e6),
                  ("t_ready_us", (t_ready - ten) * 1e6),
                  ("ready_margin_us", (t_ready - t_set) * 1e6)]


def main(argv):
    run = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        for name, value in figures(*read_run(run)):
            print(f"{name} = {value:.4g}")
    except (Refused, OSError, ValueError) as e:
        print(f"wakeup_post: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
