"""Tests of the wake-up post-processing (benches/wakeup_post.py) on envelopes with known answers."""
import numpy as np
import pytest

import wakeup_post as wp

DT = 1e-9
TEN = 20e-9
TSTOP = 1.6e-6


def tone(t, t_step, amp=0.1):
    """5 MHz tone switched on at t_step (a step envelope)."""
    return np.where(t >= t_step, amp * np.cos(2 * np.pi * 5e6 * t + 0.3), 0.0)


def write_run(d, di, dq, ready, t, log=None, cmm=None):
    vcm = np.full_like(t, 0.3)
    cmm = vcm + 0.002 if cmm is None else cmm
    with open(d / "wakeup.dat", "w") as f:
        f.write("time di dq v(ready) cmm v(xdut.xcore.vcm)\n")
        for row in zip(t, di, dq, ready, cmm, vcm):
            f.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    (d / "run.log").write_text(log if log is not None else
                               f"ten_s = {TEN:g}\ntstop_s = {TSTOP:g}\n")


def run(d, capsys):
    rc = wp.main(["wakeup_post", str(d)])
    out = capsys.readouterr().out
    figs = dict(line.split(" = ") for line in out.splitlines())
    return rc, {k: float(v) for k, v in figs.items()}


T = np.arange(0, TSTOP + DT / 2, DT)
# a step at t1 reaches 1 dB under its final value when the 200 ns window holds 0.891 of it:
# window centre t1 - 100 ns + 0.891 x 200 ns = t1 + 78.2 ns; the 10 MHz term of a partly filled
# window moves that by up to about 12 ns, hence TOL (a doubled time or a swapped edge is far outside)
LAG = (10 ** (-1 / 20) * 200 - 100) * 1e-9
TOL = 0.015


def uneven_times():
    """The simulator's own points: uneven steps over the same span as T."""
    rng = np.random.default_rng(7)
    return np.sort(np.concatenate(([0.0, TSTOP], rng.uniform(0, TSTOP, 6000))))


@pytest.mark.parametrize("even", [True, False])
def test_step_envelope_known_time_and_margin(tmp_path, capsys, even):
    t = T if even else uneven_times()
    write_run(tmp_path, tone(t, 500e-9), tone(t, 500e-9), (t >= 700e-9) * 1.2, t)
    rc, f = run(tmp_path, capsys)
    assert rc == 0
    t_set = 500e-9 + LAG
    assert f["t_us"] == pytest.approx((t_set - TEN) * 1e6, abs=TOL)
    assert f["ready_margin_us"] == pytest.approx((700e-9 - t_set) * 1e6, abs=TOL)
    assert f["ready_margin_us"] > 0
    assert f["final_amp_i_mv"] == pytest.approx(100, rel=1e-3)


def test_ready_before_settled_gives_negative_margin(tmp_path, capsys):
    write_run(tmp_path, tone(T, 500e-9), tone(T, 500e-9), (T >= 400e-9) * 1.2, T)
    rc, f = run(tmp_path, capsys)
    assert rc == 0
    assert f["ready_margin_us"] == pytest.approx((400e-9 - 500e-9 - LAG) * 1e6, abs=TOL)


@pytest.mark.parametrize("i_first", [True, False])
def test_later_path_decides(tmp_path, capsys, i_first):
    early, late = tone(T, 400e-9), tone(T, 600e-9)
    di, dq = (early, late) if i_first else (late, early)
    write_run(tmp_path, di, dq, (T >= 900e-9) * 1.2, T)
    rc, f = run(tmp_path, capsys)
    assert rc == 0
    assert f["t_us"] == pytest.approx((600e-9 + LAG - TEN) * 1e6, abs=TOL)


def test_still_rising_envelope_is_refused(tmp_path, capsys):
    rising = 0.1 * (T / TSTOP) * np.cos(2 * np.pi * 5e6 * T)
    write_run(tmp_path, rising, rising, (T >= 700e-9) * 1.2, T)
    rc, f = run(tmp_path, capsys)
    assert rc != 0
    assert "t_us" not in f and "ready_margin_us" not in f


def test_slow_tail_under_one_db_is_refused(tmp_path, capsys):
    # within 1 dB from about 1.0 us on, but still creeping up about 0.17 dB over the last 200 ns
    amp = np.where(T >= 500e-9, 0.1 * (1 - 0.3 * np.exp(-(T - 500e-9) / 0.5e-6)), 0.0)
    x = amp * np.cos(2 * np.pi * 5e6 * T)
    write_run(tmp_path, x, x, (T >= 700e-9) * 1.2, T)
    rc, f = run(tmp_path, capsys)
    assert rc != 0 and "t_us" not in f


def test_ready_never_rising_gives_no_time(tmp_path, capsys):
    write_run(tmp_path, tone(T, 500e-9), tone(T, 500e-9), np.zeros_like(T), T)
    rc, f = run(tmp_path, capsys)
    assert rc == 0
    assert f["ready_rose"] == 0
    assert "t_us" not in f and "ready_margin_us" not in f


def test_short_run_is_refused(tmp_path, capsys):
    write_run(tmp_path, tone(T, 500e-9), tone(T, 500e-9), (T >= 700e-9) * 1.2, T,
              log=f"ten_s = {TEN:g}\ntstop_s = 2e-6\n")
    rc, f = run(tmp_path, capsys)
    assert rc != 0 and not f


def test_missing_files_fail(tmp_path, capsys):
    rc, f = run(tmp_path, capsys)
    assert rc != 0 and not f


def test_garbled_data_fails(tmp_path, capsys):
    (tmp_path / "wakeup.dat").write_text("time di dq v(ready) cmm vcm\n0 1 2 x 0 0\n1 2 3 4 5\n")
    (tmp_path / "run.log").write_text(f"ten_s = {TEN:g}\ntstop_s = {TSTOP:g}\n")
    rc, f = run(tmp_path, capsys)
    assert rc != 0 and not f


def test_missing_log_line_fails(tmp_path, capsys):
    write_run(tmp_path, tone(T, 500e-9), tone(T, 500e-9), (T >= 700e-9) * 1.2, T,
              log=f"tstop_s = {TSTOP:g}\n")
    rc, f = run(tmp_path, capsys)
    assert rc != 0 and not f


@pytest.mark.parametrize("off", [0.015, -0.015])
def test_node_m_off_v_cm_is_refused(tmp_path, capsys, off):
    write_run(tmp_path, tone(T, 500e-9), tone(T, 500e-9), (T >= 700e-9) * 1.2, T,
              cmm=np.full_like(T, 0.3 + off))
    rc, f = run(tmp_path, capsys)
    assert rc != 0 and "t_us" not in f


def test_node_m_drifting_is_refused(tmp_path, capsys):
    # 10 mV over the last 200 ns: the second half's mean is 5 mV above the first's
    cmm = 0.3 + np.clip((T - (TSTOP - 200e-9)) / 200e-9, 0, 1) * 0.012
    write_run(tmp_path, tone(T, 500e-9), tone(T, 500e-9), (T >= 700e-9) * 1.2, T, cmm=cmm)
    rc, f = run(tmp_path, capsys)
    assert rc != 0 and "t_us" not in f


def test_node_m_figures_printed(tmp_path, capsys):
    write_run(tmp_path, tone(T, 500e-9), tone(T, 500e-9), (T >= 700e-9) * 1.2, T)
    rc, f = run(tmp_path, capsys)
    assert rc == 0
    assert f["cm_m_err_mv"] == pytest.approx(2, abs=1e-3)
    assert f["cm_m_drift_mv"] == pytest.approx(0, abs=1e-3)


def test_time_going_backwards_is_refused(tmp_path, capsys):
    t = T.copy()
    t[100], t[101] = t[101], t[100]
    write_run(tmp_path, tone(t, 500e-9), tone(t, 500e-9), (t >= 700e-9) * 1.2, t)
    rc, f = run(tmp_path, capsys)
    assert rc != 0 and not f


def test_run_stopped_before_its_end_is_refused(tmp_path, capsys):
    # the log names the end the deck aimed at; the data stop 50 ns short of it
    short = T[T <= TSTOP - 50e-9]
    write_run(tmp_path, tone(short, 500e-9), tone(short, 500e-9), (short >= 700e-9) * 1.2, short)
    rc, f = run(tmp_path, capsys)
    assert rc != 0 and "t_us" not in f
