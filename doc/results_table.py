#!/usr/bin/env python3
"""Results table of a sign-off run: the datasheet's and the README's table, one row a spec row.

Reads the configuration (its rows, limits and benches, includes followed) and the run's
spec/values.csv (signoff writes it), and prints a markdown table: each row's limit, its figure at
each corner (both LOs where the row has two, 2.4 GHz first; the worst sample where it has samples)
and where the figure comes from. Usage: results_table.py [CONFIG] [VALUES_CSV]."""
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
# where each bench's figure comes from
SOURCE = {
    "model": "model (blocks measured at the corner)",
    "seq": "RTL (Verilator)",
    "seq_reset": "RTL (Icarus)",
    "flow": "OpenROAD flow",
    "gm2": "schematic block",
    "dac": "schematic block",
    "dac_match": "schematic block",
    "startup": "schematic block",
    "powerup": "control in transistors (schematic)",
}
EXTRACTED = "whole circuit, core extracted"


class TableError(Exception):
    """The run's values don't fit the configuration."""


def load_rows(config):
    """Spec rows of a configuration and of the files it includes, in order."""
    rows = []
    path = Path(config)
    data = tomllib.loads(path.read_text())
    inc = data.get("include")
    if inc:
        for p in [inc] if isinstance(inc, str) else inc:
            rows += load_rows(p)
    rows += data.get("spec", [])
    return rows


def read_values(path):
    """{(row, corner): [(flo or None, sample or None, value)]} from signoff's values.csv."""
    out = {}
    with open(path, newline="") as f:
        for rec in csv.DictReader(f):
            m = re.fullmatch(r"(\S+)(?: flo=([0-9.eE+]+))?(?: sample (\d+))?", rec["where"].strip())
            if not m:
                raise TableError(f"unparsed place: {rec['where']!r}")
            flo = float(m.group(2)) if m.group(2) else None
            smp = int(m.group(3)) if m.group(3) else None
            out.setdefault((rec["row"], m.group(1)), []).append((flo, smp, float(rec["value"])))
    return out


def fmt(v):
    return f"{v:.3g}" if abs(v) < 1 else f"{v:.2f}"


def cell(row, vals):
    """One corner's cell: per LO (descending), the worst over samples."""
    if not vals:
        return ""
    worst = max if "max" in row and "min" not in row else min
    by_flo = {}
    for flo, _, v in vals:
        by_flo.setdefault(flo, []).append(v)
    parts = [fmt(worst(by_flo[f])) for f in sorted(by_flo, key=lambda f: -(f or 0))]
    return " / ".join(parts)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']}-{row['max']} {unit}".strip()
    if "min" in row:
        return f">= {row['min']} {unit}".strip()
    return f"<= {row['max']} {unit}".strip()


def table(rows, values):
    lines = ["| row (limit) | " + " | ".join(CORNERS) + " | from |",
             "|---|" + "---|" * len(CORNERS) + "---|"]
    for row in rows:
        name = row["name"]
        cells = [cell(row, values.get((name, c), [])) for c in CORNERS]
        if not any(cells):
            continue
        bench = row["figure"].split(".")[0]
        at = row.get("at", {}).get("flo")
        los = ""
        if isinstance(at, list):
            los = ", " + " / ".join(f"{f / 1e9:g}" for f in sorted(at, reverse=True)) + " GHz"
        elif at:
            los = f", {at / 1e9:g} GHz"
        samples = f", worst of {row['samples']} samples" if row.get("samples") else ""
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {name}{stretch}{los}{samples} ({limit_text(row)}) | " + " | ".join(cells)
                     + f" | {SOURCE.get(bench, EXTRACTED)} |")
    return "\n".join(lines)


def main(config="signoff/hinrex.toml", values="build/signoff/hinrex/spec/values.csv"):
    try:
        print(table(load_rows(config), read_values(values)))
    except (TableError, OSError, KeyError, ValueError) as e:
        print(f"results_table: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
