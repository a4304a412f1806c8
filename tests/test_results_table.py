"""Results table of a sign-off run: known answers from a small values file."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results_table as rt  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_table_known_answer():
    out = rt.table(rt.load_rows(CASES / "results_rows.toml"), rt.read_values(CASES / "results_values.csv"))
    lines = out.splitlines()
    # gain: 2.4 GHz first, then 0.9 GHz; corners without a figure stay empty
    assert lines[2] == ("| gain, 2.4 / 0.9 GHz (>= 15 dB) | 16.23 / 18.18 |  |  | 15.48 / 17.05 "
                        "| whole circuit, core extracted |")
    # a min row's samples: the least is the worst
    assert "| image (stretch), 2.4 GHz, worst of 2 samples (>= 30 dB) | 32.66 |" in lines[3]
    # a max row, small figures keep three digits
    assert lines[4].startswith("| offset (<= 1 mV) | 0.0142 | -0.211 |")
    # a row without any figure is left out
    assert len(lines) == 5


def test_unparsed_place_fails(tmp_path):
    p = tmp_path / "v.csv"
    p.write_text("row,where,value,unit,netlist\ngain,tt at flo 1e9,1,dB,schematic\n")
    with pytest.raises(rt.TableError):
        rt.read_values(p)
