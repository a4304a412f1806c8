#!/usr/bin/env python3
"""CPU time of a sign-off run, bench by bench: reads the cpu_s line of every run.log under a run's
spec folder (default build/signoff/hinrex/spec) and prints the README's markdown table."""
import re
import sys
from pathlib import Path


def main(spec="build/signoff/hinrex/spec"):
    rows, missing = [], []
    total = 0.0
    for bench in sorted(p for p in Path(spec).iterdir() if p.is_dir()):
        secs = []
        for log in sorted(bench.glob("*/run.log")):
            m = re.findall(r"^cpu_s = ([0-9.eE+-]+)\s*$", log.read_text(), re.M)
            if m:
                secs.append(float(m[-1]))
            else:
                missing.append(str(log))
        if secs:
            total += sum(secs)
            rows.append(f"| {bench.name} | {len(secs)} | {min(secs) / 60:.1f} - {max(secs) / 60:.1f} "
                        f"| {sum(secs) / 60:.0f} |")
    print("| bench | runs with a CPU figure | CPU minutes a run (least - most) | CPU minutes in all |")
    print("|---|---|---|---|")
    print("\n".join(rows))
    print(f"| **all decks** | | | **{total / 60:.0f}** |")
    for m in missing:
        print(f"no cpu_s line: {m}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
