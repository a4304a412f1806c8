"""Tests of the noise bench's driver (benches/noise.py): figure parsing, the stand-in, the check."""
import math
from pathlib import Path

import pytest

import noise

CASES = Path(__file__).resolve().parent / "cases" / "noise"

SW = {'gain_sw_i_db': 16.36, 'gain_sw_q_db': 16.38, 's11_sw_db': -12.84, 'settled': 1.0}
FR = {'gain_frozen_db': 16.20, 's11_frozen_db': -12.80, 'nf_frozen_db': 3.9}


def figs(lines):
    return dict((a, float(b)) for a, b in (ln.split(" = ") for ln in lines if " = " in ln))


def test_figures_reads_only_name_number_lines():
    text = (CASES / "sw.sp.log").read_text()
    f = noise.figures(text)
    assert f['gain_sw_i_db'] == pytest.approx(16.3574)
    assert f['ymix_re'] == pytest.approx(-0.000555407)
    assert f['settled'] == 1
    # ngspice's own lines (no. of data rows, notes, warnings) are not figures
    assert not any(k.lower().startswith(('no', 'note', 'warning')) for k in f)


def test_figures_keeps_nan_and_signs():
    f = noise.figures("a = -1.5e-3\nb = nan\nc = 2\nnot a figure = 3 x\n")
    assert f['a'] == -1.5e-3 and math.isnan(f['b']) and f['c'] == 2 and len(f) == 3


def test_stand_in_capacitance_from_susceptance():
    w = 2 * math.pi * 5e6
    s = noise.stand_in({'yx_g_i': -1e-3, 'yx_b_i': 1e-4, 'yx_g_q': -2e-3, 'yx_b_q': -w * 1e-12})
    assert s['gx_i'] == -1e-3 and s['gx_q'] == -2e-3
    assert s['cx_i'] == pytest.approx(1e-4 / w)
    assert s['cx_q'] == pytest.approx(-1e-12)       # a negative susceptance stays a negative C


def test_verdict_passes_and_prints_nf():
    lines, ok = noise.verdict(SW, FR)
    f = figs(lines)
    assert ok and f['check_passed'] == 1 and f['nf_db'] == pytest.approx(3.9)
    assert f['gain_diff_db'] == pytest.approx(-0.16) and f['s11_diff_db'] == pytest.approx(0.04)


@pytest.mark.parametrize("sw, fr, why", [
    (SW, dict(FR, gain_frozen_db=16.36 + 0.51), "gain differs"),
    (SW, dict(FR, gain_frozen_db=16.36 - 0.51), "gain differs"),
    (SW, dict(FR, s11_frozen_db=-12.84 + 1.01), "S11 differs"),
    (SW, dict(FR, s11_frozen_db=-12.84 - 1.01), "S11 differs"),
    (dict(SW, settled=0.0), FR, "not settled"),
    (SW, dict(FR, gain_frozen_db=float('nan')), "not a number"),
    (SW, dict(FR, nf_frozen_db=float('inf')), "not a number"),
])
def test_verdict_withholds_nf(sw, fr, why):
    lines, ok = noise.verdict(sw, fr)
    assert not ok
    assert 'nf_db' not in figs(lines) and figs(lines)['check_passed'] == 0
    assert why in lines[-1]


def test_verdict_limits_are_inclusive():
    _, ok = noise.verdict(SW, dict(FR, gain_frozen_db=16.36 + 0.5, s11_frozen_db=-12.84 - 1.0))
    assert ok


def test_verdict_missing_figure_fails():
    sw = {k: v for k, v in SW.items() if k != 's11_sw_db'}
    lines, ok = noise.verdict(sw, FR)
    assert not ok and 's11_sw_db' in lines[0] and 'nf_db' not in figs(lines)


def test_write_deck_appends_params_before_end(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n")
    body = "Title line\n.param a = 1\n.control\necho $ROOT\n.endc\n.end\n"
    out = tmp_path / "d.sp"
    noise.write_deck(out, "t", header, "cells.spice", body, params={'stage': 2, 'ymix_re': -5.55407e-4})
    text = out.read_text()
    lines = text.splitlines()
    assert lines[0] == "* t" and "Title line" not in text
    assert lines[-1] == ".end" and text.count(".end\n") == 1
    assert ".param stage = 2\n.param ymix_re = -0.000555407\n.end" in text
    assert text.index(".include cells.spice") < text.index(".param a = 1")
    assert "$ROOT" not in text and noise.ROOT in text
