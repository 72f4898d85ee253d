"""Wiring capacitance of the drawn core's RF nets, from its extracted netlist.

    python3 -m blunc.wiring [NETLIST]

NETLIST is $SIGNOFF_NETLIST unless given: the netlist that signoff simulates, whose blunc_core
is the drawn core extracted with capacitance only (flat, with the schematic's net names). As the
architecture defines it, a net's wiring is the sum of the C lines that touch it (plates and
device metal included) and a coupling is the sum of the lines between two nets. Printed as

    wiring_<net>_ff   for each RF net (its budget in BUDGET_FF, design review D1)
    couple_<a>_<b>_ff for the couplings that the review found costly (D2)

A netlist without a blunc_core, a core that is not flat (a schematic: no C lines to read), a
named net that the core does not have, or a C line whose value does not parse prints a reason on
stderr and exits 1: a figure is never a silent zero.
"""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

# fF: the architecture's wiring budgets for the redrawn core ("After the drawn core")
BUDGET_FF = {"d1": 20, "gp": 20, "gn": 20, "g1": 15, "g3": 70, "rfin": 40, "d3": 50, "s3": 70}
# printed beside them, without a budget of their own
OTHER_NETS = ("g2", "y", "d2", "n1", "n3", "outp", "outn")
COUPLINGS = (("d3", "g3"), ("g3", "s3"), ("d1", "rfin"))  # each at most 3 fF
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)[a-z]*$", re.I)


class WiringError(ValueError):
    """An extracted netlist that does not give the wiring figures."""


def farads(text: str) -> float:
    match = _NUMBER.match(text.strip())
    if not match:
        raise WiringError(f"capacitor value {text!r} does not parse")
    return float(match[1]) * SCALE[match[2].lower()]


def capacitors(netlist: str) -> tuple[set[str], list[tuple[str, str, float]]]:
    """The nets of the netlist's blunc_core and its C lines (net, net, farads)."""
    body = re.search(r"(?ims)^\.subckt\s+blunc_core\b(.*?)^\.ends", netlist)
    if not body:
        raise WiringError("the netlist holds no blunc_core")
    lines = body[1].splitlines()
    nets = set(lines[0].split())
    caps = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "xXmMrR":
            nets.update(w.lower() for w in words[1:] if "=" not in w)
        elif words[0][0] in "cC":
            if len(words) < 4:
                raise WiringError(f"C line without a value: {line.strip()!r}")
            a, b = words[1].lower(), words[2].lower()
            nets.update((a, b))
            caps.append((a, b, farads(words[3])))
    if not caps:
        raise WiringError("blunc_core has no C lines: not an extracted core")
    return nets, caps


def figures(netlist: str) -> list[tuple[str, float]]:
    nets, caps = capacitors(netlist)
    wanted = list(BUDGET_FF) + list(OTHER_NETS)
    missing = [n for n in wanted + [n for pair in COUPLINGS for n in pair] if n not in nets]
    if missing:
        raise WiringError(f"the extracted core has no net {', '.join(sorted(set(missing)))}")
    out = []
    for net in wanted:
        out.append((f"wiring_{net}_ff", 1e15 * sum(c for a, b, c in caps if net in (a, b) and a != b)))
    for p, q in COUPLINGS:
        out.append((f"couple_{p}_{q}_ff", 1e15 * sum(c for a, b, c in caps if {a, b} == {p, q})))
    return out


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    source = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST")
    try:
        if not source:
            raise WiringError("no netlist: give a path or set SIGNOFF_NETLIST")
        found = figures(Path(source).read_text())
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
