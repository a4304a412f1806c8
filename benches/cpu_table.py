#!/usr/bin/env python3
"""CPU time of a sign-off run, bench by bench: reads the last cpu_s line of every run.log (decks) and
command.log (command benches) under a run's folder (default build/signoff/hinrex): its spec runs, then
each planted fault's rerun, and prints the README's markdown table. A run without a cpu_s line is
named on stderr and makes the exit status 1; a command bench that prints no CPU figure (the
sequencer's testbenches, well under a second) is listed as such."""
import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.M)


def bench_rows(spec, label=""):
    """(rows, total seconds, runs without a figure) of one spec folder."""
    rows, missing, total = [], [], 0.0
    for bench in sorted(p for p in Path(spec).iterdir() if p.is_dir()):
        secs, silent = [], 0
        for log in sorted(bench.glob("*/run.log")) + sorted(bench.glob("*/command.log")):
            m = CPU.findall(log.read_text(errors="replace"))
            if m:
                secs.append(float(m[-1]))
            else:
                silent += 1
                missing.append(str(log))
        name = f"{label}{bench.name}"
        if secs:
            total += sum(secs)
            rows.append(f"| {name} | {len(secs)} | {min(secs) / 60:.1f} - {max(secs) / 60:.1f} "
                        f"| {sum(secs) / 60:.1f} |")
        elif silent:
            rows.append(f"| {name} | 0 of {silent} | no CPU figure printed | - |")
    return rows, total, missing


def main(run="build/signoff/hinrex"):
    run = Path(run)
    rows, total, missing = bench_rows(run / "spec")
    faults = run / "faults"
    if faults.is_dir():
        for f in sorted(p for p in faults.iterdir() if p.is_dir()):
            spec = f / "run" / "spec"
            if spec.is_dir():
                r, t, m = bench_rows(spec, label=f"fault {f.name}: ")
                rows += r
                total += t
                missing += m
    print("| bench | runs with a CPU figure | CPU minutes a run (least - most) | CPU minutes in all |")
    print("|---|---|---|---|")
    print("\n".join(rows))
    print(f"| **all runs** | | | **{total / 60:.0f}** |")
    for m in missing:
        print(f"no cpu_s line: {m}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
