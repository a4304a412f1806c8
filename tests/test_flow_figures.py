"""Tests of the sequencer flow's figures (flow/figures.py) on the logs of a real run (tests/cases/flow:
flow/flow.sh and flow/sta.tcl, make flow-figures) and on edited copies with known answers."""
import shutil

import pytest

import figures

CASES = figures.Path(__file__).resolve().parent / "cases" / "flow"
BASE = "ihp-sg13g2/seq/base"


def flow_dir(tmp_path, route=None, drc=None, slow=None):
    """A build/flow folder from the cases, with any file's text replaced."""
    (tmp_path / "sta").mkdir()
    (tmp_path / "logs" / BASE).mkdir(parents=True)
    (tmp_path / "reports" / BASE).mkdir(parents=True)
    shutil.copy(CASES / "sta_slow.log", tmp_path / "sta" / "slow.log")
    shutil.copy(CASES / "sta_fast.log", tmp_path / "sta" / "fast.log")
    shutil.copy(CASES / "route.log", tmp_path / "logs" / BASE / "5_2_route.log")
    shutil.copy(CASES / "route_drc.rpt", tmp_path / "reports" / BASE / "5_route_drc.rpt")
    if slow is not None:
        (tmp_path / "sta" / "slow.log").write_text(slow)
    if route is not None:
        (tmp_path / "logs" / BASE / "5_2_route.log").write_text(route)
    if drc is not None:
        (tmp_path / "reports" / BASE / "5_route_drc.rpt").write_text(drc)
    return tmp_path


def figs(d, capsys):
    assert figures.main(["figures.py", str(d)]) == 0
    out = capsys.readouterr().out
    return {k: float(v) for k, v in (line.split(" = ") for line in out.splitlines())}


def test_real_run(tmp_path, capsys):
    f = figs(flow_dir(tmp_path), capsys)
    # the run's own lines: slow 18.2223 / 0.3394 ns, fast 19.1284 / 0.1117 ns, 0 violations
    assert f["setup_slack_ns"] == pytest.approx(18.2223)
    assert f["hold_slack_ns"] == pytest.approx(0.1117)
    assert f["setup_slack_fast_ns"] == pytest.approx(19.1284)
    assert f["route_violations"] == 0


def test_worst_corner_and_negative_slack(tmp_path, capsys):
    slow = "sta slow setup -0.0420\nsta slow hold 0.0500\n"
    f = figs(flow_dir(tmp_path, slow=slow), capsys)
    assert f["setup_slack_ns"] == pytest.approx(-0.042)
    assert f["hold_slack_ns"] == pytest.approx(0.05)


def test_last_iteration_counts(tmp_path, capsys):
    # earlier iterations' counts are not the answer: the last one before the end of routing is
    log = (CASES / "route.log").read_text().replace("Number of violations = 0.", "Number of violations = 3.")
    f = figs(flow_dir(tmp_path, route=log), capsys)
    assert f["route_violations"] == 3


def test_drc_report_counts(tmp_path, capsys):
    drc = "violation type: Short\n  srcs: net1 net2\n  bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n" * 2
    f = figs(flow_dir(tmp_path, drc=drc), capsys)
    assert f["route_violations"] == 2


def test_unfinished_route_fails(tmp_path):
    log = (CASES / "route.log").read_text().replace("[INFO DRT-0198] Complete detail routing.", "")
    with pytest.raises(ValueError):
        figures.main(["figures.py", str(flow_dir(tmp_path, route=log))])


def test_missing_corner_fails(tmp_path):
    with pytest.raises(ValueError):
        figures.main(["figures.py", str(flow_dir(tmp_path, slow="sta slow setup 1.0\n"))])


def test_missing_report_fails(tmp_path):
    d = flow_dir(tmp_path)
    (d / "reports" / BASE / "5_route_drc.rpt").unlink()
    with pytest.raises(FileNotFoundError):
        figures.main(["figures.py", str(d)])
