#!/usr/bin/env python3
"""Crossed-corner table: reads build/crossed/BENCH_CORNER.txt (make crossed) and prints the
markdown table of doc/crossed_corners.md."""
import re
import sys
from pathlib import Path

CORNERS = ["ss_cold", "ff_hot_lowv", "ff_cold_highv", "ss_cold_highv", "ss_bcs", "ff_wcs"]
# bench: figures shown (name printed by the bench, label, scale)
FIGS = {
    "lnta": [("gm1_ms", "gm1 mS"), ("voc_per_emf_2g4", "V_oc/EMF 2.4 GHz"), ("s11_db_2g4", "S11 dB")],
    "lnta_wake": [("t_pre_ns", "pre ns"), ("dm_end_mv", "node M at end of pre, mV"),
                  ("t_m_3mv_ns", "node M last 3 mV off, ns")],
    "lodrv": [("width_pct", "width at switch threshold %"), ("width50_pct", "width at vdd/2 %"),
              ("overlap_ps", "overlap ps")],
    "lodet": [("t_up", "lo_ok up s"), ("t_dn", "lo_ok down s")],
    "bias": [("t_ok_ns", "bias_ok ns"), ("icore_ua", "core uA"), ("ipd_ua", "power-down uA")],
    "vcm": [("t_pre_ns", "precharge to cm_ok ns"), ("dev_m_mv", "node M error mV")],
    "bbgm": [("gm2_ms", "gm2 mS"), ("i_pd_ua", "power-down uA")],
    "dac": [("icm_b2_ua", "b2 residue uA"), ("i_unit_b1_ua", "b1 unit uA"), ("t_settle_ns", "settling ns")],
    "int2_hold": [("r_diff_kohm", "r_diff kohm"), ("vod_end_mv", "output offset mV")],
}


def figures(path):
    text = path.read_text() if path.exists() else ""
    first = text.splitlines()[0] if text else ""
    return dict(re.findall(r"(\w+)=([-+0-9.eE]+)(?:\.\.[-+0-9.eE]+)?", first))


def main(folder="build/crossed"):
    d = Path(folder)
    print("| bench | figure | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    missing = 0
    for bench, figs in FIGS.items():
        runs = {c: figures(d / f"{bench}_{c}.txt") for c in CORNERS}
        for name, label in figs:
            cells = []
            for c in CORNERS:
                v = runs[c].get(name)
                if v is None:
                    missing += 1
                    cells.append("no figure")
                else:
                    cells.append(f"{float(v):.4g}")
            print(f"| {bench} | {label} | " + " | ".join(cells) + " |")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
