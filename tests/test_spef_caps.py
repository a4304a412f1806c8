"""Tests of the routing-capacitance step (flow/spef_caps.py) on a small SPEF written here in the
form the flow's OpenROAD writes (IEEE 1481 header, name map with escaped brackets, *D_NET totals,
coupling entries) and on edited copies with known answers."""
import pytest

import spef_caps

CASES = spef_caps.Path(__file__).resolve().parent / "cases" / "flow"
SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "seq"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 _000_
*82 state\\[0\\]
*88 en

*PORTS
en I

*D_NET *1 0.000732435
*CONN
*I *175:D I *D sg13g2_dfrbpq_1
*I *120:Y O *D sg13g2_nor2b_1
*CAP
1 *120:Y 0.000334
2 *1:8 *120:A 0.000398435
*RES
1 *120:Y *175:D 41.8
*END

*D_NET *82 0.0083878
*CONN
*I *187:Q O *D sg13g2_dfrbpq_1
*I *119:A I *D sg13g2_nor4_1
*CAP
1 *187:Q 0.0083076
2 *121:B *121:C 0.0000802
*RES
1 *187:Q *119:A 60.2
*END

*D_NET *88 0.00166812
*CONN
*P en I
*I *212:A I *D sg13g2_dlygate4sd3_1
*CAP
1 en 0.00083406
2 *212:A 0.00083406
*RES
1 en *212:A 48.7
*END
"""
NETLIST = (CASES / "seq_small.spice").read_text()


def test_totals_and_names():
    caps = spef_caps.read_spef(SPEF)
    # the *D_NET totals, in pF (C_UNIT 1 PF), names made SPICE-safe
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
