"""Route resistances of the drawn core, from the layout script's route network.

    python3 -m blunc.routes build/layout/blunc_core.routes.json -o blocks/blunc_routes.spice

layout/blunc_core.py writes, for each net whose resistance the noise figure feels, its drawn
network: edges between nodes, each a metal segment (layer, length, width) or a via array (via
layer, cuts), the net's ports at the core's edge, and each device's pins. Here

    R_edge = Rsh(layer) * length / width      or      R_cut(via) / cuts

with the kit's tech LEF figures (sg13g2_tech.lef, one value at every temperature), and
R(port -> devices) is the resistance between the ports tied together and the devices' pins
tied together: the network's Laplacian, solved with a unit current from the port into the
pins. A macro pin's resistor (blunc_routes, outside the extracted core) is that R to all the
devices its net feeds: the part of the route that their currents share. What one branch adds
beyond it is left out; on rfin that is M1's own branch, whose noise enters as M1's channel
noise does and cancels with it.
"""

from __future__ import annotations

import argparse
import fnmatch
import json
import re
import sys
from pathlib import Path

import numpy as np

SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
         "TopMetal1": 0.021, "TopMetal2": 0.0145}  # ohm per square, RESISTANCE RPERSQ
CUT = {"Cont": 22.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0,
       "TopVia1": 4.0, "TopVia2": 2.2}  # ohm per cut, RESISTANCE

# net of the report: (where its current enters: "port" or a device, [devices it feeds]); device
# names are the layout's (block_device), a piece's [k/n] dropped, shell patterns allowed
ROUTES = {
    "rfin": ("port", ["Xcg_XM1", "Xcs_XCb3", "Xboost_XCb2"]),
    "vss": ("port", ["Xboost_XM2", "Xsf_XMS?"]),  # the core's ground pin; M3 returns on gnd_cs
    "gnd_cs": ("port", ["Xcs_XM3"]),
    "n1": ("port", ["Xcg_XR1"]),
    "n3": ("port", ["Xcs_XR3"]),
    "vdd_bst": ("port", ["Xboost_XR2"]),
    "vdd_cs": ("port", ["Xcs_XB*"]),
    "vdd_sf": ("port", ["Xsf_XMF?"]),
}
# Routes with both ends inside the core, which a capacitance-only extraction can't split out to
# a macro pin: name: (net of the report, where its current enters, [devices it feeds], [devices
# whose shared part is taken off]). The model (blunc.model) carries their noise; the benches don't.
INNER = {
    "g3": ("g3", "Xcs_XCb3", ["Xcs_XM3"], []),  # Cb3's plate to M3's gates
    "d3": ("d3", "Xcs_XR3", ["Xcs_XM3c"], []),  # R3 to the cascode's drains
    "rfin_m1": ("rfin", "port", ["Xcg_XM1"], ["Xcg_XM1", "Xcs_XCb3", "Xboost_XCb2"]),  # M1's own branch
}
# macro net: (core pin, [nets of the report whose worst R it carries])
PINS = {
    "rfin": ("rfin_c", ["rfin"]),
    "gnd": ("gnd_c", ["vss"]),  # the macro's pin gnd is the core's vss
    "gnd_cs": ("gnd_cs_c", ["gnd_cs"]),
    "n1": ("n1_c", ["n1"]),
    "n3": ("n3_c", ["n3"]),
    "vdd_bst": ("vdd_bst_c", ["vdd_bst"]),
    "vdd_cs": ("vdd_cs_c", ["vdd_cs"]),
    "vdd_sf": ("vdd_sf_c", ["vdd_sf"]),
}


class RouteError(ValueError):
    """A route report that does not give a net's resistance."""


def edge_ohm(geometry: dict) -> float:
    """Rsh * length / width of a segment, or R_cut / cuts of a via array."""
    if "via" in geometry:
        via, cuts = geometry["via"], int(geometry.get("cuts", 0))
        if via not in CUT or cuts < 1:
            raise RouteError(f"via array {geometry}: no cut resistance or no cut")
        return CUT[via] / cuts
    layer = geometry.get("layer")
    if layer not in SHEET:
        raise RouteError(f"segment {geometry}: no sheet resistance for its layer")
    length, width = float(geometry["length_um"]), float(geometry["width_um"])
    if not (length >= 0 and width > 0):
        raise RouteError(f"segment {geometry}: length and width make no resistance")
    return SHEET[layer] * length / width


def _pins(network: dict, pattern: str) -> list[str]:
    """Every pin of the devices that match pattern, a device's pieces ([k/n]) together."""
    return [pin for device, pins in (network.get("pins") or {}).items()
            if fnmatch.fnmatchcase(re.sub(r"\[\d+/\d+\]$", "", device), pattern) for pin in pins]


def resistance(network: dict, devices, name: str = "net", source: str = "port") -> float:
    """R between the network's ports (or the source device's pins), tied, and the pins of the
    devices (a pattern or a list of them), tied."""
    devices = [devices] if isinstance(devices, str) else list(devices)
    ports = network.get("ports") or [] if source == "port" else _pins(network, source)
    pins = [pin for device in devices for pin in _pins(network, device)]
    if not ports or not pins or any(not _pins(network, device) for device in devices):
        raise RouteError(f"{name}: no pin of {source}, or none of one of {', '.join(devices)}")
    index: dict[str, int] = {}
    for node in list(ports) + list(pins):
        index.setdefault(node, len(index))
    edges = []
    for a, b, _, geometry in network.get("edges", []):
        edges.append((index.setdefault(a, len(index)), index.setdefault(b, len(index)), edge_ohm(geometry)))
    # ports become node 0, the device's pins node 1: tie them by renumbering
    tie = {index[p]: 0 for p in ports} | {index[p]: 1 for p in pins}
    other = sorted(set(range(len(index))) - set(tie))
    renumber = tie | {n: 2 + i for i, n in enumerate(other)}
    size = 2 + len(other)
    g = np.zeros((size, size))
    for a, b, ohm in edges:
        a, b = renumber[a], renumber[b]
        if a == b:
            continue
        if ohm <= 0:
            raise RouteError(f"{name}: an edge of {ohm} ohm")
        g[a, a] += 1 / ohm
        g[b, b] += 1 / ohm
        g[a, b] -= 1 / ohm
        g[b, a] -= 1 / ohm
    # node 1 (the pins) is the reference; a unit current enters at node 0 (the ports)
    keep = [n for n in range(size) if n != 1]
    reduced = g[np.ix_(keep, keep)]
    current = np.zeros(len(keep))
    current[0] = 1.0
    try:
        v = np.linalg.lstsq(reduced, current, rcond=None)[0]
    except np.linalg.LinAlgError as error:
        raise RouteError(f"{name}: the network does not solve ({error})") from None
    if not np.allclose(reduced @ v, current, atol=1e-9):
        raise RouteError(f"{name}: the ports do not reach the pins of {', '.join(devices)}")
    return float(v[0])


def net_ohm(report: dict, net: str, routes: dict = ROUTES) -> float:
    """R from where the net's current enters to all the devices it feeds, tied."""
    found = (report.get("nets") or {}).get(net)
    if not found or "network" not in found:
        raise RouteError(f"the report has no network for the net {net}")
    if net not in routes:
        raise RouteError(f"no devices are named for the net {net}")
    source, devices = routes[net]
    return resistance(found["network"], devices, net, source)


def inner_ohm(report: dict, name: str, inner: dict = INNER) -> float:
    """R of a route inside the core: from its source to its devices, less the part shared."""
    net, source, devices, shared = inner[name]
    found = (report.get("nets") or {}).get(net)
    if not found or "network" not in found:
        raise RouteError(f"the report has no network for the net {net}")
    ohm = resistance(found["network"], devices, name, source)
    return ohm - resistance(found["network"], shared, name, source) if shared else ohm


def spice(report: dict, source: str, pins: dict = PINS, routes: dict = ROUTES, inner: dict = INNER) -> str:
    """The subcircuit blunc_routes: one noisy resistor a route, macro pin to core pin."""
    ports = " ".join(f"{pin} {core}" for pin, (core, _) in pins.items())
    lines = [
        f"* Generated by python3 -m blunc.routes from {source} (written by layout/blunc_core.py);",
        "* do not edit. Route resistances of the drawn core (Rsh * length / width and R_cut / cuts,",
        "* kit tech LEF figures), as noisy resistors between each macro pin and its core pin.",
        f".subckt blunc_routes {ports}",
    ]
    for pin, (core, nets) in pins.items():
        parts = [(net, net_ohm(report, net, routes)) for net in nets]
        total = sum(ohm for _, ohm in parts)
        note = "; ".join(f"{net} to {', '.join(routes[net][1])}" for net, _ in parts)
        lines.append(f"R{pin} {pin} {core} {max(total, 1e-3):.4g}  $ {note}")
    lines.append(".ends blunc_routes")
    if inner:
        lines.append("* Inside the core, not simulated (both ends in the extracted core); blunc.model carries them:")
        for name, (net, start, devices, shared) in inner.items():
            if "network" not in ((report.get("nets") or {}).get(net) or {}):  # a route not drawn
                lines.append(f"* inner {name} none  $ {net}: the report has no network for it")
                continue
            less = f", less the part shared with {', '.join(shared)}" if shared else ""
            lines.append(f"* inner {name} {inner_ohm(report, name, inner):.4g} ohm  $ {net}: {start} to {', '.join(devices)}{less}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m blunc.routes", description=__doc__.splitlines()[0])
    parser.add_argument("report", help="CELL.routes.json from layout/blunc_core.py")
    parser.add_argument("-o", "--out", help="SPICE file to write (default: print)")
    args = parser.parse_args(argv)
    try:
        text = spice(json.loads(Path(args.report).read_text()), args.report)
    except (OSError, ValueError, KeyError) as error:
        print(f"blunc.routes: {error}", file=sys.stderr)
        return 1
    if args.out:
        Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
