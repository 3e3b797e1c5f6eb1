#!/usr/bin/env python3
"""Check that a generated controller netlist has the port order its instances assume.

Usage: ctrl_ports.py NETLIST.cdl MODULE WIRING.spice [WIRING.spice ...]
The instance of MODULE in the wiring files carries a comment line
'* VGND VPWR ...' (the order it was written for) just above it; the generated subcircuit
header must list exactly those ports in that order. Exits non-zero on a mismatch, on a missing
subcircuit or on a missing comment.
"""
import re
import sys


def subckt_ports(path, module):
    text = open(path).read().replace("\n+", " ")
    m = re.search(r"^\.SUBCKT\s+" + re.escape(module) + r"\s+(.*)$", text, re.M | re.I)
    if not m:
        sys.exit(f"ctrl_ports: no .SUBCKT {module} in {path}")
    return m.group(1).split()


def expected_ports(paths, module):
    for path in paths:
        lines = open(path).read().splitlines()
        for i, line in enumerate(lines):
            # instance line of MODULE (last token after joining continuation lines)
            if not line.lower().startswith("x"):
                continue
            j, full = i, line
            while j + 1 < len(lines) and lines[j + 1].startswith("+"):
                j += 1
                full += " " + lines[j][1:]
            if full.split()[-1] != module:
                continue
            k = i - 1
            comment = []
            while k >= 0 and lines[k].startswith("*"):
                comment.insert(0, lines[k][1:].strip())
                k -= 1
            words = " ".join(comment).split()
            if "VGND" not in words:
                sys.exit(f"ctrl_ports: no port comment above the {module} instance in {path}")
            return words[words.index("VGND"):]
    sys.exit(f"ctrl_ports: no instance of {module} in {' '.join(paths)}")


def main(argv):
    if len(argv) < 4:
        sys.exit(__doc__)
    got = subckt_ports(argv[1], argv[2])
    want = expected_ports(argv[3:], argv[2])
    if got != want:
        sys.exit(f"ctrl_ports: {argv[2]} ports {got} differ from the wiring's {want}")
    print(f"ctrl_ports: {argv[2]} ports match ({len(got)})")


if __name__ == "__main__":
    main(sys.argv)
