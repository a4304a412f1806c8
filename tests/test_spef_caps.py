"""Tests of the routing-capacitance step (flow/spef_caps.py) on a cut of a real SPEF of the flow
(tests/cases/flow/spef_small.spef: three nets) and on edited copies with known answers."""
import pytest

import spef_caps

CASES = spef_caps.Path(__file__).resolve().parent / "cases" / "flow"
SPEF = (CASES / "spef_small.spef").read_text()
NETLIST = (CASES / "seq_small.spice").read_text()


def test_real_cut_totals():
    caps = spef_caps.read_spef(SPEF)
    # the *D_NET totals of the cut, in pF (C_UNIT 1 PF), names made SPICE-safe
    assert list(caps) == ["_000_", "state_0_", "en"]
    assert caps["_000_"] == pytest.approx(0.000732435e-12)
    assert caps["state_0_"] == pytest.approx(0.0083878e-12)
    assert caps["en"] == pytest.approx(0.00166812e-12)


def test_caps_go_before_ends_to_vss():
    out = spef_caps.add_caps(NETLIST, "seq", spef_caps.read_spef(SPEF))
    lines = out.splitlines()
    end = lines.index(".ENDS seq")
    added = [l for l in lines if l.startswith("Croute")]
    assert len(added) == 3
    assert all(lines.index(l) < end for l in added)
    # the subcircuit's last pin (on the continuation line) is its ground
    assert all(l.split()[2] == "VSS" for l in added)
    assert "Croute1 state_0_ VSS 8.3878e-15" in lines


def test_femtofarad_unit():
    caps = spef_caps.read_spef(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert caps["en"] == pytest.approx(0.00166812e-15)


@pytest.mark.parametrize("edit, message", [
    (lambda s: s.replace("*C_UNIT 1 PF", "*C_UNIT 1 NF"), "unit"),
    (lambda s: s.replace("*D_NET *88 0.00166812", "*D_NET *88 many"), "not a number"),
    (lambda s: s.replace("*88 en\n", ""), "name map"),
    (lambda s: s.split("*D_NET")[0], r"no \*D_NET"),
])
def test_unreadable_spef_is_an_error(edit, message):
    with pytest.raises(ValueError, match=message):
        spef_caps.read_spef(edit(SPEF))


def test_net_missing_from_netlist_is_an_error():
    caps = spef_caps.read_spef(SPEF)
    with pytest.raises(ValueError, match="state_0_"):
        spef_caps.add_caps(NETLIST.replace("state_0_", "state_9_"), "seq", caps)
    with pytest.raises(ValueError, match="no subcircuit"):
        spef_caps.add_caps(NETLIST, "seq2", caps)


def test_main_rewrites_in_place_and_fails_loudly(tmp_path, capsys):
    net = tmp_path / "seq.spice"
    net.write_text(NETLIST)
    spef = tmp_path / "seq.spef"
    spef.write_text(SPEF)
    assert spef_caps.main(["spef_caps.py", str(spef), str(net), "seq"]) == 0
    assert "3 nets, 10.8 fF" in capsys.readouterr().out
    assert net.read_text().count("Croute") == 3
    assert spef_caps.main(["spef_caps.py", str(tmp_path / "none.spef"), str(net), "seq"]) == 1
