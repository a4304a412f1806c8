"""Shared helpers of the measurement-script tests."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "flow"))


def ngspice_figures(folder, lines, timeout=120):
    """Write lines as a deck in folder, run ngspice on it: (its exit code, its 'name = number' figures)."""
    import re
    import subprocess
    deck = Path(folder) / "t.sp"
    deck.write_text("\n".join(lines) + "\n")
    p = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                       timeout=timeout)
    figs = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", p.stdout, re.M))
    return p.returncode, {k: float(v) for k, v in figs.items()}
