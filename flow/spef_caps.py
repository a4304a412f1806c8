"""Routing capacitance of the sequencer's routed netlist, from the flow's SPEF, added to its SPICE.

Usage: python3 flow/spef_caps.py SPEF NETLIST SUBCKT

Reads each net's total capacitance (the *D_NET line: wire to ground plus its coupling capacitors) from
the SPEF that the flow writes after routing (6_final.spef), and puts one capacitor a net to the
subcircuit's VSS pin just before the subcircuit's .ENDS in NETLIST (rewritten in place). Coupling
capacitors are taken to VSS: a net that toggles charges them from the supply whether the far side
is static or VSS. Net names are made SPICE-safe as the Makefile makes the netlist's: '\\[' and '\\]'
become '_', and so does '$'. Prints the number of nets and the total capacitance.

Anything it cannot read is an error (exit 1): no *D_NET line, a total that is not a number, a name
that the name map does not hold, a net that the subcircuit does not use, no such subcircuit, or a
capacitance unit other than PF or FF.
"""
import re
import sys
from pathlib import Path

UNITS = {"PF": 1e-12, "FF": 1e-15}


def spice_name(name):
    """The netlist's spelling of a SPEF net name (the Makefile's sed on write_cdl's output)."""
    return name.replace("\\[", "_").replace("\\]", "_").replace("$", "_")


def read_spef(text):
    """Net name (SPICE-safe) -> total capacitance in farads, in the SPEF's order."""
    unit = None
    names = {}
    caps = {}
    in_map = False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("*C_UNIT"):
            parts = line.split()
            if len(parts) != 3 or parts[2].upper() not in UNITS:
                raise ValueError(f"capacitance unit not read: {line!r}")
            unit = float(parts[1]) * UNITS[parts[2].upper()]
        elif line == "*NAME_MAP":
            in_map = True
        elif in_map and re.match(r"^\*\d+\s", line):
            key, name = line.split(None, 1)
            names[key] = name.strip()
        elif line.startswith("*D_NET"):
            in_map = False
            parts = line.split()
            if len(parts) != 3:
                raise ValueError(f"*D_NET line not read: {line!r}")
            ref = parts[1]
            if ref.startswith("*"):
                if ref not in names:
                    raise ValueError(f"net {ref} is not in the name map")
                name = names[ref]
            else:
                name = ref
            try:
                total = float(parts[2])
            except ValueError:
                raise ValueError(f"*D_NET total not a number: {line!r}") from None
            if unit is None:
                raise ValueError("*D_NET before *C_UNIT")
            caps[spice_name(name)] = total * unit
        elif line.startswith("*") and not re.match(r"^\*\d", line):
            in_map = False
    if not caps:
        raise ValueError("no *D_NET line")
    return caps


def add_caps(netlist, subckt, caps):
    """The netlist with one capacitor a net before the subcircuit's .ENDS (its last pin is VSS)."""
    lines = netlist.splitlines()
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == subckt:
            start = i
            break
    if start is None:
        raise ValueError(f"no subcircuit {subckt}")
    end = next((i for i in range(start, len(lines)) if lines[i].split()[:1] and
                lines[i].split()[0].upper() == ".ENDS"), None)
    if end is None:
        raise ValueError(f"subcircuit {subckt} has no .ENDS")
    header = lines[start].split()
    i = start + 1
    while i < end and lines[i].startswith("+"):
        header += lines[i][1:].split()
        i += 1
    vss = header[-1]
    used = set()
    for line in lines[start:end]:
        used.update(line.replace("+", " ").split())
    missing = [n for n in caps if n not in used]
    if missing:
        raise ValueError(f"nets not in subcircuit {subckt}: {', '.join(missing[:5])}")
    block = [f"* routing capacitance from the flow's SPEF (flow/spef_caps.py): {len(caps)} nets"]
    block += [f"Croute{k} {net} {vss} {c:.6g}" for k, (net, c) in enumerate(caps.items())]
    return "\n".join(lines[:end] + block + lines[end:]) + "\n"


def main(argv):
    if len(argv) != 4:
        print(__doc__.splitlines()[2], file=sys.stderr)
        return 2
    spef, netlist, subckt = Path(argv[1]), Path(argv[2]), argv[3]
    try:
        caps = read_spef(spef.read_text())
        text = add_caps(netlist.read_text(), subckt, caps)
    except (OSError, ValueError) as err:
        print(f"spef_caps: {err}", file=sys.stderr)
        return 1
    netlist.write_text(text)
    print(f"spef_caps: {len(caps)} nets, {sum(caps.values()) * 1e15:.1f} fF added to {subckt}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
