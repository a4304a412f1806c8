"""Tests of the image bench's measurement (benches/image.sp, its control section after the transient),
run by ngspice on synthetic node-M waveforms: I and Q tones of known amplitude, gain and phase error,
so that gain_db (weaker of I and Q), irr_db (wanted over image component of I + jQ, the tone above
the LO) and the withholding by the settled check are checked against closed forms."""
import cmath
import math

import pytest

from conftest import ROOT, ngspice_figures

DECK = ROOT / "benches" / "image.sp"
VEMF = 11.247e-3


def measurement():
    """The deck's control lines from linearize up to the CPU line."""
    lines = DECK.read_text().splitlines()
    a = next(i for i, l in enumerate(lines) if l.strip() == "linearize")
    b = next(i for i, l in enumerate(lines) if l.startswith("shell sh $ROOT/benches/lib/cpu.sh"))
    return [l.replace("$ROOT", str(ROOT)) for l in lines[a:b]]


def run_deck(tmp_path, amp_v, g_db, theta_deg, off_mv=0.0, dcq_mv=0.0):
    """I = A cos(wt + 0.3), Q = -g A sin(wt + 0.3 + theta): a tone above the LO, quadrature error
    eps = g e^{j theta}, over node M's four nets at V_CM + off_mv; integrator 2's Q pair dcq_mv apart."""
    vcm, g, th = 0.3, 10 ** (g_db / 20), math.radians(theta_deg)
    w = "2 * pi * 5e6 * time + 0.3"
    lines = ["image measurement test", ".subckt core tie"]
    lines.append(f"vr vcm 0 {vcm}")
    lines.append(f"bmip mip 0 v = {vcm} + {off_mv}m + {amp_v / 2} * cos({w})")
    lines.append(f"bmin min 0 v = {vcm} + {off_mv}m - {amp_v / 2} * cos({w})")
    lines.append(f"bmqp mqp 0 v = {vcm} + {off_mv}m - {g * amp_v / 2} * sin({w} + {th})")
    lines.append(f"bmqn mqn 0 v = {vcm} + {off_mv}m + {g * amp_v / 2} * sin({w} + {th})")
    lines += ["rtie tie 0 1k", ".ends", "xdut tie core"]
    lines += ["boutip outip 0 v = 0.31", "boutin outin 0 v = 0.31",
              f"boutqp outqp 0 v = {0.31 + dcq_mv / 2e3}", f"boutqn outqn 0 v = {0.31 - dcq_mv / 2e3}"]
    lines += [f".param vemf = {VEMF}", ".csparam vemf = {vemf}"]
    lines += [".control", "tran 0.01n 260n 60n 0.01n"] + measurement() + [".endc", ".end"]
    return ngspice_figures(tmp_path, lines, timeout=120)


def test_gain_and_image(tmp_path):
    amp = VEMF * 10 ** (16.2 / 20)
    rc, f = run_deck(tmp_path, amp, g_db=-0.4, theta_deg=3.0, dcq_mv=-6.0)
    assert rc == 0
    eps = 10 ** (-0.4 / 20) * cmath.exp(1j * math.radians(3.0))
    assert f["gain_i_db"] == pytest.approx(16.2, abs=0.01)
    assert f["gain_q_db"] == pytest.approx(15.8, abs=0.01)
    assert f["gain_db"] == pytest.approx(15.8, abs=0.01)
    assert f["irr_db"] == pytest.approx(20 * math.log10(abs(1 + eps) / abs(1 - eps)), abs=0.05)
    assert f["qoff_mv"] == pytest.approx(6.0, abs=0.01)
    # the printed DFT sums: c = A/2 cos(0.3), s = -A/2 sin(0.3) for I = A cos(wt + 0.3)
    assert f["ic"] == pytest.approx(amp / 2 * math.cos(0.3), rel=1e-3)
    assert f["is"] == pytest.approx(-amp / 2 * math.sin(0.3), rel=1e-3)


def test_gain_weaker_path_is_i(tmp_path):
    rc, f = run_deck(tmp_path, VEMF * 10 ** (16.0 / 20), g_db=0.5, theta_deg=0.0)
    assert rc == 0
    assert f["gain_db"] == pytest.approx(16.0, abs=0.01)
    assert f["gain_q_db"] == pytest.approx(16.5, abs=0.01)


def test_withheld_unless_settled(tmp_path):
    rc, f = run_deck(tmp_path, VEMF * 6, g_db=0.2, theta_deg=1.0, off_mv=15.0)
    assert rc == 0
    assert f["settled"] == 0
    assert "gain_i_db" in f and "irr_db" not in f and "gain_db" not in f and "qoff_mv" not in f


def test_step_limit():
    # the image needs a 12 ps step limit (doc/failures.md 60: 26.4 dB at 25 ps, 50.4 dB at 12 ps for
    # the same draw): the transient takes its limit from the deck's own parameter
    lines = DECK.read_text().splitlines()
    assert ".param tmx = 12p" in lines
    tran = [l.split() for l in lines if l.startswith("tran ")]
    assert len(tran) == 1 and tran[0][-1] == "$&tmx"
