"""Sequencer flow figures"""
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
STA = re.compile(r"^sta (slow|fast) (setup|hold) (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$", re.M)
DRT_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$", re.M)
DRT_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ITEM = re.compile(r"^\s*violation type:", re.M)


def sta_slacks(text, corner):
    """(setup, hold) slack in ns from one corner's sta.tcl log."""
    found = {(c, k): float(v) for c, k, v in STA.findall(text) if c == corner}
    if (corner, "setup") not in found or (corner, "hold") not in found:
        raise ValueError(f"no setup and hold slack for corner {corner}")
    return found[(corner, "setup")], found[(corner, "hold")]


def route_violations(log_text, drc_text):
    """Violations after the detailed router's last iteration (its log), checked against its DRC report."""
    if DRT_DONE not in log_text:
        raise ValueError("detailed routing did not complete")
    head = log_text[: log_text.index(DRT_DONE)]
    counts = DRT_COUNT.findall(head)
    if not counts:
        raise ValueError("no violation count before the end of detailed routing")
    return max(int(counts[-1]), len(DRC_ITEM.findall(drc_text)))


def main(argv):
    """figures.py FLOW_DIR: prints setup_slack_ns, hold_slack_ns (worst of the corners), route_violations."""
    d = Path(argv[1])
    base = "ihp-sg13g2/seq/base"
    setup, hold = {}, {}
    for c in CORNERS:
        setup[c], hold[c] = sta_slacks((d / "sta" / f"{c}.log").read_text(), c)
    nviol = route_violations((d / "logs" / base / "5_2_route.log").read_text(),
                             (d / "reports" / base / "5_route_drc.rpt").read_text())
    for c in CORNERS:
        print(f"setup_slack_{c}_ns = {setup[c]:.4f}")
        print(f"hold_slack_{c}_ns = {hold[c]:.4f}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"route_violations = {nviol}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
