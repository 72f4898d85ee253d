"""blunc_core drawn by hand: the kit's PCells at the places of the placement table, joined by the
straps of the route table.

    $PYTHON_EXE layout/blunc_core.py blunc_core -o build/layout/blunc_core.gds

Writes the GDS and, beside it, blunc_core.routes.json: for the nets whose route resistance the
noise figure feels, the drawn network (metal segments and via arrays between nodes, the ports and
each device's pins), which blunc/routes.py turns into blocks/blunc_routes.spice.

Units in the tables are um. Layers: Metal1 inside devices; Metal2 the devices' buses (each
source and drain stripe strapped to a bus on its own side, the gate bar between the source bus
and the fingers, its ends widened into ears); Metal3 mostly east-west, Metal4 mostly north-south;
Metal5 and TopMetal1 the MIMs' plates and the wide feeds. A strap ending on another shape of its
net gets the via stack between their layers there.
"""
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
_paths = [Path(p) for p in os.environ.get("KLAYOUT_PATH", "").split(":") if p]
KIT = next((p for p in _paths if (p / "python/sg13g2_pycell_lib").is_dir()),
           Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Metal1": (8, 0),
         "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
         "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
SPACE = {"Metal1": 180, "Metal2": 210, "Metal3": 210, "Metal4": 210, "Metal5": 210, "TopMetal1": 1640}
# tech LEF (sg13g2_tech.lef): ohm a square, ohm a cut
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
         "TopMetal1": 0.021, "TopMetal2": 0.0145}
CUT = {"Cont": 22.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2}


def nm(v):
    return 5 * round(v * 200)


def um(n):
    return f"{n / 1000:g}u"


def box(x0, y0, x1, y1):
    return pya.Box(nm(x0), nm(y0), nm(x1), nm(y1))


def cuts(b, size=190, space=220, margin=50):
    """Via cuts filling b, margin from its edges (one centred where there is no room); arrays more
    than three long keep 0.29 um along x (Vn.b1)."""
    def places(lo, hi, sp):
        n = max(1, (hi - lo - 2 * margin + sp) // (size + sp))
        start = 5 * round(((lo + hi) / 2 - (n * size + (n - 1) * sp) / 2) / 5)
        return [start + k * (size + sp) for k in range(n)]
    xs, ys = places(b.left, b.right, space), places(b.bottom, b.top, space)
    if size == 190 and min(len(xs), len(ys)) > 1 and max(len(xs), len(ys)) > 3:
        xs = places(b.left, b.right, 290)
    return [pya.Box(x, y, x + size, y + size) for x in xs for y in ys]


def cut_args(via):
    return dict(size=420, space=420, margin=420) if via == "TopVia1" else {}


ly = pya.Layout()
ly.dbu = 0.001
TOP = ly.create_cell("blunc_core")
DRAWN = []     # (layer, box, net): every shape drawn here, for the checks and the network
PIN = {}       # "DEV.pin": (layer, box, net)
WIRES = []     # {"net", "layer", "width", "pts"}: the straps, for the network
VIA_EDGES = []  # (net, (layer, x, y), (layer, x, y), via, cuts)
PORTS = {}     # net: [(layer, x, y)]
DEVPINS = {}   # net: {device: [(layer, x, y)]}


def draw(layer, b, net=None):
    TOP.shapes(ly.layer(*LAYER[layer])).insert(b)
    DRAWN.append((layer, b, net))


def stack(net, b, lo, hi, at=None):
    """Pads on each metal from lo to hi over box b, with the cuts between them."""
    i, j = sorted((METALS.index(lo), METALS.index(hi)))
    for k in range(i, j + 1):
        draw(METALS[k], b, net)
    for k in range(i, j):
        n = 0
        for c in cuts(b.enlarged(-320, -320) if VIAS[k] == "TopVia1" else b, **cut_args(VIAS[k])):
            draw(VIAS[k], c)
            n += 1
        c = at or b.center()
        VIA_EDGES.append((net, (METALS[k], c.x, c.y), (METALS[k + 1], c.x, c.y), VIAS[k], n))


# Devices: a kit PCell in a cell of its own with the metal that brings its pins out, so that it
# can be placed in any orientation; pins are named boxes in the cell's own coordinates.

class Dev:
    def __init__(self, pcell, params):
        self.cell = ly.create_cell(f"{pcell}_{len(ly.top_cells())}")
        self.pc = ly.create_cell(pcell, "SG13_dev", params)
        self.cell.insert(pya.CellInstArray(self.pc.cell_index(), pya.Trans()))
        self.pins, self.local = {}, []

    def add(self, layer, b, role=None):
        self.cell.shapes(ly.layer(*LAYER[layer])).insert(b)
        self.local.append((layer, b, role))

    def cut(self, via, b):
        for c in cuts(b):
            self.add(via, c)

    def boxes(self, layer):
        idx = ly.find_layer(*LAYER[layer])
        r = pya.Region(self.pc.begin_shapes_rec(idx)).merged() if idx is not None else pya.Region()
        return sorted((p.bbox() for p in r.each()), key=lambda b: (b.left, b.bottom))


def mos(kind, w, l, ng, ear=0.5, bar=0.7, bus=0.5):
    """ng fingers of w/ng um. Gate bar under the fingers, widened at both ends into ears of
    Metal1 and Metal2 beside the fingers ('gl', 'gr'); each source stripe strapped on Metal2 from
    its lower half down across the bar to the source bus 's', each drain stripe from its upper
    half up to the drain bus 'd', so that source and drain straps never run side by side."""
    d = Dev(kind, {"w": um(nm(w)), "l": um(nm(l)), "ng": str(ng)})
    wf = max(d.boxes("Activ"), key=lambda b: b.area()).top
    stripes = [b for b in d.boxes("Metal1") if b.bottom >= 0]
    gates = d.boxes("GatPoly")
    b0, e, hb = -210 - nm(bar), nm(ear), nm(bus)
    xs = [s.center().x for s in stripes]
    for k, x in enumerate(xs):
        lo, hi = (0, wf // 2) if k % 2 == 0 else (wf // 2, wf)
        d.add("Metal1", pya.Box(x - 105, lo, x + 105, hi))
        d.cut("Via1", pya.Box(x - 95, lo, x + 95, hi))
        d.add("Metal2", pya.Box(x - 130, b0 - hb, x + 130, wf // 2) if k % 2 == 0 else
              pya.Box(x - 130, wf // 2, x + 130, wf + hb), "sd"[k % 2])
    src, drn = xs[0::2], xs[1::2]
    d.pins["s"] = ("Metal2", pya.Box(src[0] - 130, b0 - hb, src[-1] + 130, b0))
    d.pins["d"] = ("Metal2", pya.Box(drn[0] - 130, wf, drn[-1] + 130, wf + hb))
    for p in ("s", "d"):
        d.add("Metal2", d.pins[p][1], p)
    cx = [g.center().x for g in gates]
    d.add("GatPoly", pya.Box(min(gates[0].left, cx[0] - 150), -500, max(gates[-1].right, cx[-1] + 150), -180))
    for x in cx:
        d.add("Cont", pya.Box(x - 80, -420, x + 80, -260))
    left, right = pya.Box(xs[0] - 400 - e, b0, xs[0] - 400, wf), pya.Box(xs[-1] + 400, b0, xs[-1] + 400 + e, wf)
    d.add("Metal1", pya.Box(left.left, b0, right.right, -210), "g")
    for name, b in (("gl", left), ("gr", right)):
        d.add("Metal1", b, "g")
        b = pya.Box(b.left, b0 + 250, b.right, wf - 250)   # clear of the buses beside it
        d.add("Metal2", b, "g")
        d.cut("Via1", b)
        d.pins[name] = ("Metal2", b)
    d.pins["gbar"] = ("Metal1", pya.Box(left.left, b0, right.right, -210))
    d.kind = kind
    return d


def res(w, l, pad=0.5):
    """A straight rppd; heads 'a' (first node, bottom) and 'b' (top) on Metal2 over Via1."""
    d = Dev("rppd", {"w": um(nm(w)), "l": um(nm(l)), "b": "0"})
    for name, h in zip("ab", sorted(d.boxes("Metal1"), key=lambda b: b.bottom)):
        grow = max(0, (nm(pad) - h.height()) // 2)
        p = pya.Box(h.left, h.bottom - grow, h.right, h.top + grow) if h.width() > 400 else h.enlarged(20, grow)
        d.add("Metal1", p)
        d.add("Metal2", p, name)
        d.cut("Via1", p)
        d.pins[name] = ("Metal2", p)
    d.kind = "rppd"
    return d


def mim(w, l):
    """A cap_cmim: 'top' the TopMetal1 plate (first node), 'bot' the Metal5 bottom plate."""
    d = Dev("cmim", {"w": um(nm(w)), "l": um(nm(l))})
    d.pins = {"top": ("TopMetal1", d.boxes("TopMetal1")[0]), "bot": ("Metal5", d.boxes("Metal5")[0])}
    d.kind = "cmim"
    return d


def tap(kind, w, l):
    """A ptap1 or ntap1 with its Metal1 pin 't'."""
    d = Dev(kind, {"w": um(nm(w)), "l": um(nm(l))})
    d.pins["t"] = ("Metal1", d.boxes("Metal1")[0])
    d.kind = kind
    return d


ORIENT = {"R0": pya.Trans.R0, "R90": pya.Trans.R90, "R180": pya.Trans.R180, "R270": pya.Trans.R270,
          "MX": pya.Trans.M0, "MY": pya.Trans.M90}
PLACED = {}   # name: (Dev, Trans, nets, absolute bbox)


def place(name, dev, x, y, orient="R0", nets=()):
    """dev turned by orient, its footprint's lower left corner at (x, y) um; nets by pin."""
    t = pya.Trans(ORIENT[orient])
    bb = dev.cell.bbox().transformed(t)
    t = pya.Trans(nm(x) - bb.left, nm(y) - bb.bottom) * t
    TOP.insert(pya.CellInstArray(dev.cell.cell_index(), t))
    nets = dict(nets)
    for layer, b, role in dev.local:
        if role:
            DRAWN.append((layer, b.transformed(t), nets.get(role)))
    for p, (layer, b) in dev.pins.items():
        PIN[f"{name}.{p}"] = (layer, b.transformed(t), nets.get("g" if p in ("gl", "gr", "gbar") else p))
        DRAWN.append(PIN[f"{name}.{p}"])
    PLACED[name] = (dev, t, nets, dev.cell.bbox().transformed(t))
    return PLACED[name][3]


def edge(name, side):
    """An edge of a placed part in um: 'l', 'r', 'b', 't'."""
    b = PLACED[name][3]
    return {"l": b.left, "r": b.right, "b": b.bottom, "t": b.top}[side] / 1000


def coord(v, axis):
    """A number (um), or 'DEV.pin' (its centre), 'DEV.pin.l' (an edge), each with an optional +/-um."""
    if not isinstance(v, str):
        return nm(v)
    for sign in "+-":
        if sign in v[1:]:
            head, _, off = v.rpartition(sign)
            return coord(head, axis) + (1 if sign == "+" else -1) * nm(float(off))
    parts = v.split(".")
    b = PIN[".".join(parts[:2])][1]
    if len(parts) == 3:
        return {"l": b.left, "r": b.right, "b": b.bottom, "t": b.top}[parts[2]]
    return b.center().x if axis == 0 else b.center().y


def point(p):
    if isinstance(p, str):
        return pya.Point(coord(p, 0), coord(p, 1))
    return pya.Point(coord(p[0], 0), coord(p[1], 1))


def strap(net, layer, width, pts, port=None, pad=0.0):
    """A strap of width um on layer through pts (a corner added where two points differ in both
    x and y: along x first); at each end, the via stack down or up to the shapes of its net found
    there. port: a label and pin shape at the first point."""
    w = nm(width)
    ps = [point(p) for p in pts]
    path = [ps[0]]
    for q in ps[1:]:
        if q.x != path[-1].x and q.y != path[-1].y:
            path.append(pya.Point(q.x, path[-1].y))
        path.append(q)
    for a, b in zip(path, path[1:]):
        draw(layer, pya.Box(min(a.x, b.x) - w // 2, min(a.y, b.y) - w // 2, max(a.x, b.x) + w // 2, max(a.y, b.y) + w // 2), net)
    WIRES.append({"net": net, "layer": layer, "width": w, "pts": path})
    for end in (path[0], path[-1]):
        h = max(w, nm(pad)) // 2
        sq = pya.Box(end.x - h, end.y - h, end.x + h, end.y + h)
        if any(pn == net and pl == layer and pb.contains(end) for pl, pb, pn in PIN.values()):
            continue   # on a pin of its own layer
        for name, (pl, pb, pn) in list(PIN.items()):
            plate = pl in ("Metal5", "TopMetal1") and layer not in ("Metal4", "Metal5", "TopMetal1")
            if pn == net and pl != layer and pb.contains(end) and not plate:
                stack(net, sq & pb, pl, layer, end)
                DEVPINS.setdefault(net, {}).setdefault(name.split(".")[0], []).append((pl, end.x, end.y))
                break
        else:
            for wire in WIRES[:-1]:
                if wire["net"] == net and wire["layer"] != layer and on_wire(wire, end):
                    stack(net, sq, wire["layer"], layer, end)
                    break
    if port:
        p = path[0]
        pb = pya.Box(p.x - w // 2, p.y - w // 2, p.x + w // 2, p.y + w // 2)
        g = LAYER[layer][0]
        TOP.shapes(ly.layer(g, 2)).insert(pb)
        TOP.shapes(ly.layer(g, 25)).insert(pya.Text(port, pya.Trans(p.x, p.y)))
        PORTS.setdefault(net, []).append((layer, p.x, p.y))


def on_wire(wire, p):
    w = wire["width"] // 2
    return any(min(a.x, b.x) - w <= p.x <= max(a.x, b.x) + w and min(a.y, b.y) - w <= p.y <= max(a.y, b.y) + w
               for a, b in zip(wire["pts"], wire["pts"][1:]))


def ring(name, x0, y0, x1, y1, w=0.78):
    """A ptap ring (substrate ties) inside the box x0 y0 x1 y1 um; its sides are pins n s e w."""
    for side, (a, b, c, d) in {"s": (x0, y0, x1, y0 + w), "n": (x0, y1 - w, x1, y1),
                               "w": (x0, y0 + w, x0 + w, y1 - w), "e": (x1 - w, y0 + w, x1, y1 - w)}.items():
        place(f"{name}{side}", tap("ptap1", c - a, d - b), a, b, nets={"t": "vss"})
    for side, (a, b, c, d) in {"w": (x0, y0, x0 + w, y1), "e": (x1 - w, y0, x1, y1)}.items():
        draw("Metal1", box(a + 0.14, b + 0.14, c - 0.14, d - 0.14), "vss")


def well(names, net, more=0.0):
    """One NWell over the pmos and the ntap named, on net."""
    b = pya.Box()
    for n in names:
        b += PLACED[n][3]
    draw("NWell", b.enlarged(nm(more), nm(more)), None)


# Route network: nodes (layer, x, y); each strap split at the nodes on it; via stacks between
# layers; the pins of the devices where straps end on them.

def network(net):
    nodes = {(w["layer"], p.x, p.y) for w in WIRES if w["net"] == net for p in w["pts"]}
    edges = []
    for n, a, b, via, k in VIA_EDGES:
        if n == net:
            nodes |= {a, b}
            if k:
                edges.append([f"{a[0]}:{a[1]}:{a[2]}", f"{b[0]}:{b[1]}:{b[2]}", round(CUT[via] / k, 5), {"via": via, "cuts": k}])
    for w in (w for w in WIRES if w["net"] == net):
        for a, b in zip(w["pts"], w["pts"][1:]):
            along = 0 if a.y == b.y else 1
            on = sorted({q for q in nodes if q[0] == w["layer"] and on_wire({"width": w["width"], "pts": [a, b]}, pya.Point(q[1], q[2]))},
                        key=lambda q: q[1 + along])
            for u, v in zip(on, on[1:]):
                length = max(abs(v[1 + along] - u[1 + along]), 1)
                edges.append([f"{u[0]}:{u[1]}:{u[2]}", f"{v[0]}:{v[1]}:{v[2]}", round(SHEET[w["layer"]] * length / w["width"], 5),
                              {"layer": w["layer"], "length_um": length / 1000, "width_um": w["width"] / 1000}])
    name = lambda q: f"{q[0]}:{q[1]}:{q[2]}"  # noqa: E731
    return {"ports": [name(q) for q in PORTS.get(net, [])], "edges": edges,
            "pins": {d: [name(q) for q in qs] for d, qs in DEVPINS.get(net, {}).items()}}


def check():
    """Shapes of two nets on one metal closer than its space: the net names, before any DRC run."""
    found = []
    for layer in METALS:
        by = {}
        for l_, b, n in DRAWN:
            if l_ == layer and n:
                by.setdefault(n, pya.Region()).insert(b)
        nets = sorted(by)
        for i, a in enumerate(nets):
            grown = by[a].sized(SPACE[layer] - 5)
            for b in nets[i + 1:]:
                hit = grown & by[b]
                if not hit.is_empty():
                    c = next(hit.each()).bbox().center()
                    found.append(f"{layer}: {a} / {b} at ({c.x / 1000:g}, {c.y / 1000:g})")
    return found


def rel(name, dev, ref, where, orient="R0", nets=(), overlap=0.5, dx=0.0):
    """dev centred on the part ref (dx um east of it), its footprint over or under ref's by
    overlap um: a bus on the facing edges is then one strip."""
    t = pya.Trans(ORIENT[orient])
    bb, rb = dev.cell.bbox().transformed(t), PLACED[ref][3]
    x = (rb.center().x - bb.width() / 2) / 1000 + dx
    y = rb.top / 1000 - overlap if where == "over" else (rb.bottom - bb.height()) / 1000 + overlap
    return place(name, dev, x, y, orient, nets)


def riser(net, pins, to, grow=0.0):
    """A via stack from a pin (or the box round several) up into the plate or pin 'to' over it
    (g3 up into Cb3's bottom plate); both devices' pins join the net's network."""
    pins = pins.split()
    pl, tl = PIN[pins[0]][0], PIN[to][0]
    b = pya.Box()
    for p in pins:
        b += PIN[p][1]
    b = pya.Box(b.left + min(0, nm(grow)), b.bottom, b.right + max(0, nm(grow)), b.top)
    stack(net, b, pl, tl)
    c = b.center()
    for n, lay_ in [(p, pl) for p in pins] + [(to, tl)]:
        DEVPINS.setdefault(net, {}).setdefault(n.split(".")[0], []).append((lay_, c.x, c.y))


def rf():
    """The RF devices. South west: Cb3 over the cancelling stage, in two rows of two pieces
    mirrored about their shared source bus (gnd_cs), each M3 piece under its cascode piece; R3
    east of it. East: Csf- and Csf+ over the followers, mirrored about the sinks between them."""
    g3, cas = {"g": "g3", "s": "gnd_cs", "d": "s3"}, {"g": "vb_cas", "s": "s3", "d": "d3"}
    place("Cb3", mim(57, 56), 8, 1, nets={"top": "rfin", "bot": "g3"})
    m3, m3c = mos("nmos", 72, 0.13, NG["M3"] // 4, ear=1.5), mos("nmos", 60, 0.13, NG["M3c"] // 4, ear=0.6)
    place("M3b1", m3, 18.0, 9.0, "MX", g3)
    place("M3b2", m3, edge("M3b1", "r") + 0.6, 9.0, "MX", g3)
    for k in "12":
        rel(f"M3a{k}", m3, f"M3b{k}", "over", "R0", g3, overlap=-2.5)
        rel(f"M3ca{k}", m3c, f"M3a{k}", "over", "R0", cas)
        rel(f"M3cb{k}", m3c, f"M3b{k}", "under", "MX", cas)
    for r in ("M3a", "M3b"):   # g3: a stack from each pair of ears up into Cb3's bottom plate
        riser("g3", f"{r}1.gl", "Cb3.bot", -1.0)
        riser("g3", f"{r}1.gr {r}2.gl", "Cb3.bot")
        riser("g3", f"{r}2.gr", "Cb3.bot", 1.0)
    ring("RG3", 10.0, 3.5, 64.0, edge("M3ca1", "t") + 2.5)
    for a, b, net in (("M3a1.d", "M3a2.d", "s3"), ("M3b1.d", "M3b2.d", "s3"),
                      ("M3ca1.d", "M3ca2.d", "d3"), ("M3cb1.d", "M3cb2.d", "d3")):   # the pieces' buses joined
        strap(net, "Metal2", 0.5, [(a + ".r", a), (b + ".l", a)])
    for r in ("M3ca", "M3cb"):   # vb_cas: the cascode pieces' inner ears joined, the outer ones strapped
        strap("vb_cas", "Metal2", 0.6, [(f"{r}1.gr", f"{r}1.gr"), (f"{r}2.gl", f"{r}1.gr")])
    for r in ("M3ca", "M3cb"):   # and out west to a strap up to the bias
        strap("vb_cas", "Metal3", 0.6, [(r + "1.gl", r + "1.gl"), (15.8, r + "1.gl")])
    strap("vb_cas", "Metal3", 0.6, [(15.8, "M3cb1.gl"), (15.8, "M3ca1.gl"), (5.0, "M3ca1.gl")])
    xd = edge("M3a2", "r") + 4.5   # d3 down the east end, clear of the g3 stacks, to R3 east of Cb3
    place("R3", res(10, 2.41), 69.0, 3.0, nets={"a": "d3", "b": "n3"})
    strap("d3", "Metal3", 1.0, [(xd, "R3.a"), (xd, "M3ca2.d")])
    strap("d3", "Metal3", 1.0, [(xd, "R3.a"), ("R3.a.l+1", "R3.a")])
    for b in ("M3ca2.d", "M3cb2.d"):
        strap("d3", "Metal2", 0.5, [(b + ".r", b), (xd, b)])
    yc = (coord("M3a1.s.t", 1) + coord("M3b1.s.b", 1)) / 2000   # gnd_cs: one wide strip between the rows
    hc = (coord("M3a1.s.t", 1) - coord("M3b1.s.b", 1)) / 1000
    for lay_, x0 in (("Metal2", 13.0), ("Metal3", 18.3)):   # Metal2 alone under the vb_cas strap
        strap("gnd_cs", lay_, hc, [(x0, yc), (edge("M3a2", "r") + 1.5, yc)])
    for x in (13.0, edge("M3a2", "r") + 2.5):
        strap("gnd_cs", "Metal3", 2.4, [(x, 0.0), (x, yc)], port="gnd_cs")
    # n3: north on TopMetal1 beside Cb3, then west on Metal3 and Metal4 in the channel over it
    strap("n3", "TopMetal1", 3.0, [("R3.b.l+1.5", "R3.b"), ("R3.b.l+1.5", 62.5)], pad=2.0)
    for lay_ in ("Metal4", "Metal3"):
        strap("n3", lay_, 1.5, [(0.0 if lay_ == "Metal4" else 9.0, 62.5), ("R3.b.l+1.5", 62.5)], port="n3" if lay_ == "Metal4" else None, pad=2.5)

    # the input: Cb2 over M2 (with R2), Cg1 over M1; M1's drain east to R1's head and Csf+
    place("Cb2", mim(26, 26), 8, 64.5, nets={"top": "rfin", "bot": "g2"})
    place("Cg1", mim(26, 26), 37.5, 64.5, nets={"top": "y", "bot": "g1"})
    m1 = mos("nmos", 2 * NG["M1"], 0.13, NG["M1"], ear=1.5)
    place("M1", m1, 65.5 - m1.cell.bbox().height() / 1000, 65.5, "R270", {"g": "g1", "s": "rfin", "d": "d1"})
    riser("g1", "M1.gl", "Cg1.bot")
    riser("g1", "M1.gr", "Cg1.bot")
    place("R1", res(10, 7.51), 66.2, 65.3, nets={"a": "d1", "b": "n1"})
    strap("d1", "Metal2", 0.5, [("M1.d", "R1.a"), ("R1.a.l+0.6", "R1.a")])
    strap("rfin", "TopMetal1", 3.0, [("M1.s", 55.0), ("M1.s", 59.9)])
    strap("rfin", "Metal2", 0.5, [("M1.s", "M1.s.b"), ("M1.s", 59.9)], pad=2.0)
    strap("rfin", "TopMetal1", 6.0, [(21.6, 55.0), (21.6, 67.0)])   # Cb3's plate to Cb2's
    strap("rfin", "TopMetal1", 3.0, [(12.0, 20.0), (6.65, 20.0)])
    strap("rfin", "Metal4", 3.0, [(0.0, 20.0), (6.65, 20.0)], port="rfin", pad=1.5)
    m2 = mos("nmos", 2 * NG["M2"], 0.13, NG["M2"], ear=1.5)
    place("M2", m2, 35.2 - m2.cell.bbox().width() / 1000 - 1.0, 90.0 - m2.cell.bbox().height() / 1000,
          nets={"g": "g2", "s": "vss", "d": "d2"})
    riser("g2", "M2.gl", "Cb2.bot")
    riser("g2", "M2.gr", "Cb2.bot")
    place("R2", res(4, 4.35), 10.0, coord("M2.d", 1) / 1000 - 2.0, "R270", nets={"a": "vdd_bst", "b": "d2"})
    strap("d2", "Metal3", 1.0, [(0.0, "M2.d"), ("R2.b", "M2.d")], port="d2")
    strap("d2", "Metal2", 0.5, [("M2.d", "M2.d"), ("R2.b", "M2.d")])
    sf()


def sf():
    """The follower pair, mirrored about the sinks between them: Csf- over XMFN (its source up to
    outn), Csf+ over XMFP (its source down to outp); each gate resistor under its cap, its
    supply head out east; outputs and supplies east."""
    place("Csfn", mim(36.5, 36.5), 77, 1, nets={"top": "d3", "bot": "gn"})
    place("Csfp", mim(36.5, 36.5), 77, 50, nets={"top": "d1", "bot": "gp"})
    strap("d3", "TopMetal1", 2.0, [(80.0, "R3.a"), ("R3.a.r-3.9", "R3.a")], pad=2.0)
    strap("d1", "TopMetal1", 2.0, [(80.0, "R1.a"), ("R1.a.r-1.2", "R1.a")], pad=2.0)
    mf, ms = mos("nmos", 2 * NG["MF"], 0.13, NG["MF"], ear=1.5), mos("nmos", 2 * NG["MS"], 0.26, NG["MS"], ear=0.5)
    cx = 95.85
    w = mf.cell.bbox().width() / 1000
    place("MFN", mf, cx - w / 2, 37.5 - mf.cell.bbox().height() / 1000, "MX", {"g": "gn", "s": "outn", "d": "vdd_sf"})
    place("MFP", mf, cx - w / 2, 51.2, "R0", {"g": "gp", "s": "outp", "d": "vdd_sf"})
    for k, (f, c) in enumerate((("MFN", "Csfn"), ("MFP", "Csfp"))):
        riser("gn gp".split()[k], f + ".gl", c + ".bot")
        riser("gn gp".split()[k], f + ".gr", c + ".bot")
    ws = ms.cell.bbox().width() / 1000
    place("MSN", ms, cx - ws / 2, 39.6, "MX", {"g": "sbn", "s": "vss", "d": "outn"})
    rel("MSP", ms, "MSN", "over", "R0", {"g": "sbp", "s": "vss", "d": "outp"})
    for x in (-8.0, 0.0, 8.0):   # outputs: follower source to sink drain, three straps a side
        strap("outn", "Metal3", 1.5, [(cx + x, "MFN.s"), (cx + x, "MSN.d")], pad=0.5)
        strap("outp", "Metal3", 1.5, [(cx + x, "MFP.s"), (cx + x, "MSP.d")], pad=0.5)
    strap("outn", "Metal3", 2.0, [(131.0, "MSN.d"), ("MSN.d.r", "MSN.d")], port="outn", pad=0.5)
    strap("outp", "Metal3", 2.0, [(131.0, "MSP.d"), ("MSP.d.r", "MSP.d")], port="outp", pad=0.5)
    strap("vss", "Metal3", 2.0, [("MSN.s.l", "MSN.s"), (121.0, "MSN.s")], pad=0.5)
    strap("vss", "Metal4", 3.0, [(121.0, "MSN.s"), (121.0, 25.0)])
    strap("vss", "TopMetal1", 8.0, [(121.0, 0.0), (121.0, 25.0)], port="vss")
    for r, c, y in (("RGN", "Csfn", 4.0), ("RGP", "Csfp", 84.0)):   # gate resistors, supply head east
        place(r, res(0.5, 38.6), 78.5, y, "R270", {"a": "gn" if r == "RGN" else "gp", "b": "vdd_sf"})
        riser("gn" if r == "RGN" else "gp", r + ".a", c + ".bot", 0.5)
        strap("vdd_sf", "Metal3", 1.0, [(r + ".b", r + ".b"), (129.0, r + ".b")])
    for f in ("MFN", "MFP"):
        strap("vdd_sf", "Metal2", 0.5, [(f + ".d.r", f + ".d"), (116.0, f + ".d")])
        strap("vdd_sf", "Metal3", 2.0, [(116.0, f + ".d"), (129.0, f + ".d")], pad=1.5)
    strap("vdd_sf", "TopMetal1", 4.0, [(129.0, "RGN.b"), (129.0, TOPY)], pad=2.0, port="vdd_sf")


# The bias network and the bleed's bias, north of the RF band, under the bias lines' caps. A row:
# name, model (n, p: sg13_lv; r: rppd), w, l, ng (none for r), orientation, x ('+g': g um right of
# the last part; '^REF': over REF, source bus on its drain bus), y, then the nets by pin (d g s,
# a b, top bot).
BIAS = """
MNRa n 16 8 4 R0 8 105 y0 iref vss
MNRb n 16 8 4 R0 +1 105 y0 iref vss
MNRc n 16 8 4 R0 +1 105 y0 iref vss
MNP n 4 8 1 R0 8 117 qp iref vss
MNQ n 4 8 1 R0 +1 117 yq iref vss
MNA n 8 8 2 R0 +1 117 ya iref vss
MNBG n 4 8 1 R0 +1 117 ybg iref vss
MNBB n 4 8 1 R0 +1 117 ybb iref vss
MNBC n 4 8 1 R0 +1 117 ybc iref vss
MNBF n 4 8 1 R0 +1 117 ybf iref vss
MVC n 0.5 4 1 R0 +1 117 vc vc vss
MNRC n 24 0.5 12 R0 +1 117 iref vc y0
MNQC n 2 0.5 1 R0 ^MNQ - qq vc yq
MNAC n 4 0.5 2 R0 ^MNA - g vc ya
MNBGC n 2 0.5 1 R0 ^MNBG - vb_cg vc ybg
MNBBC n 2 0.5 1 R0 ^MNBB - vb_bst vc ybb
MNBCC n 2 0.5 1 R0 ^MNBC - vb_cs vc ybc
MNBFC n 2 0.5 1 R0 ^MNBF - vb_sf vc ybf
M1R n 8 0.13 4 R0 8 134 ecg vb_cg s1r
R1S r 20 1.36 R0 +1 134 s1r vss
M2R n 8 0.13 4 R0 +2 134 d2r vb_bst vss
M3R n 8 0.13 4 R0 +2 134 s3r vb_cs vss
M3CR n 7.95 0.13 3 R0 +2 134 d3r vb_cas s3r
MSR n 8 0.26 4 R0 +2 134 sfr vb_sf vss
MFR n 6.65 0.13 5 R0 +2 134 esf vdd_bias sfr
MCD n 0.67 0.13 1 R0 +2 134 wcd vb_cas q
R2B r 1 3.5 R90 +2 134 ebst d2r
R3B r 1 4.9 R90 +2 134 ecs d3r
RQ r 1 51.5 R90 8 141 q vss
RQV1 r 0.5 45.75 R90 8 144 vdd_bias rq1
RW1 r 1 38.4 R90 8 147 vb_cas rwm
RW2 r 1 38.4 R270 10 150 rwm wcd
RQV2 r 0.5 45.75 R90 62 141 rq1 rq2
RQV3 r 0.5 45.75 R90 62 144 rq2 rq3
RQV4 r 0.5 45.75 R90 62 147 rq3 q
MPD p 16 1 1 R0 8 153 qp qp vdd_bias
MPQ p 16 1 1 R0 +0.8 153 qq qq vdd_bias
MPVC p 16 1 1 R0 +0.8 153 vc qp vdd_bias
MPCAS p 64 1 4 R0 +0.8 153 vb_cas qq vdd_bias
MA p 64 2 2 R0 +0.8 153 g g vref
MBCG p 32 2 1 R0 +0.8 153 vb_cg g ecg
MBBST p 32 2 1 R0 +0.8 153 vb_bst g ebst
MBCS p 32 2 1 R0 +0.8 153 vb_cs g ecs
MBSF p 32 2 1 R0 +0.8 153 vb_sf g esf
NTB t 1 33 R0 +0.8 153 vdd_bias
RT r 0.5 38.26 R0 66 152 vdd_bias vref
R1T r 10.37 38.26 R0 +1 152 vdd_bias ecg
R2T r 12.39 38.26 R0 +1 152 vdd_bias ebst
R3T r 11.38 38.26 R0 +1 152 vdd_bias ecs
R4T r 12.39 38.26 R0 +1 152 vdd_bias esf
CCG c 36.5 36.5 R0 8 106 vb_cg vss
CBST c 36.5 36.5 R0 46.5 106 vb_bst vss
CCS c 36.5 36.5 R0 85 106 vb_cs vss
CCAS c 36.5 36.5 R0 8 153 vb_cas vss
CSF c 36.5 36.5 R0 46.5 153 vb_sf vss
CBP c 18 18 R0 85 153 sbp vss
CBN c 18 18 R0 85 172.5 sbn vss
BCF c 20 20 R0 105 153 bg vdd_cs
RBP r 0.5 18 R90 86 141 vb_sf sbp
RBN r 0.5 18 R90 106 141 vb_sf sbn
BP p 96 0.3 32 MX 18 25 s3 bg bs
NTP t 1 3 R0 +0.8 25 bs
BRS r 10 2.7 R0 +1.5 25 vdd_cs bs
BPA p 10 1 2 R0 18 34 kp kp vdd_cs
BPA2 p 10 1 2 R0 +0.8 34 kn kp vdd_cs
NTA t 1 5 R0 +0.8 34 vdd_cs
BPD p 1 0.3 1 R0 +3.5 34 bd bd bds
NTD t 1 1.5 R0 +0.8 34 bds
BC n 6 0.13 3 R0 18 43 kc vb_cs vss
BK n 2 0.13 1 R0 +1 43 kp vb_cas kc
BN1 n 8 0.3 4 R0 +1 43 kn kn vss
BN2 n 30 0.3 15 R0 +1 43 bd kn vss
BRX r 1 14.2 R90 34 49 vdd_cs kc
BRD r 1 28.5 R90 18 52 vdd_cs bds
BRF r 0.5 40 R90 18 55 bd bg
RG3 r 0.5 19 R270 10 49 vb_cs g3
RG1 r 0.5 19 MX 63 79.3 vb_cg g1
RG2 r 0.5 19 R270 7 66 vb_bst g2
"""


def table(text):
    last = None
    for line in text.strip().splitlines():
        w = line.split()
        name, m = w[0], w[1]
        dev = {"r": lambda: res(float(w[2]), float(w[3])), "c": lambda: mim(float(w[2]), float(w[3])),
               "t": lambda: tap("ntap1", float(w[2]), float(w[3]))}.get(m, lambda: mos(
            "nmos" if m == "n" else "pmos", float(w[2]), float(w[3]), int(w[4])))()
        k = 5 if m in "np" else 4
        orient, x, y, nets = w[k], w[k + 1], w[k + 2], w[k + 3:]
        nets = dict(zip({"r": "ab", "c": ("top", "bot"), "t": "t"}.get(m, "dgs"), nets))
        if x.startswith("^"):
            ref = x[1:]
            y = PLACED[ref][3].top / 1000 - 0.5
            x = (coord(ref + ".d", 0) - dev.pins["s"][1].center().x + dev.cell.bbox().left) / 1000
        elif x.startswith("+"):
            x = edge(last, "r") + float(x)
        place(name, dev, float(x), float(y), orient, nets)
        last = name


# Routes: 'net @Y M2 pins': a Metal3 track at y Y with a drop (Metal2 or Metal4) from each pin,
# 'PIN>dx' moving a drop dx um east; 'net LAYER W points': a strap through the points, each a pin
# or 'X,Y' (numbers or pin edges); '!' after the points makes the first one a port.
ROUTES = """
vss TopMetal1 4 2.25,0 2.25,199 !
vss @103.5 M2 MNRa.s MNRb.s MNRc.s 2.25,0
vss @115.5 M2 MNP.s MNQ.s MNA.s MNBG.s MNBB.s MNBC.s MNBF.s MVC.s 2.25,0 118,0
vss @133.2 M2 M2R.s M3R.s MSR.s 2.25,0
vss @133.2 M4 R1S.b
vss Metal3 0.5 2.25,86.2 M2.s,86.2
vss Metal3 1 2.25,RQ.b RQ.b
vss @42 M2 BC.s BN1.s BN2.s 2.25,0
vss Metal3 0.7 2.25,12 RG3w.t
iref @113 M2 MNRa.gl MNRb.gl MNRc.gl MNP.gr MNQ.gl MNA.gl MNBG.gl MNBB.gl MNBC.gl MNBF.gl 0,0
iref Metal3 0.5 0,113 1,113 !
iref @113 M4 MNRC.d
y0 @111.6 M2 MNRa.d MNRb.d MNRc.d MNRC.s
vc @127 M2 MNQC.gl MNAC.gl MNBGC.gl MNBBC.gl MNBCC.gl MNBFC.gl MNRC.gl MVC.d MVC.gl
vc @127 M4 MPVC.d
qp @172 M2 MPD.gl MPVC.gl
qp @172 M4 MNP.d
qp Metal2 0.5 MPD.gl MPD.gl,MPD.d MPD.d
qq @173 M2 MPQ.gl MPCAS.gl
qq @173 M4 MNQC.d
qq Metal2 0.5 MPQ.gl MPQ.gl,MPQ.d MPQ.d
vref @193.5 M2 RT.b
vref @193.5 M4 MA.s>0.5
g @188 M2 MA.gl MA.d MBCG.gl MBBST.gl MBCS.gl MBSF.gl
g @188 M4 MNAC.d
vdd_bias @152.2 M2 MPD.s MPQ.s MPVC.s MPCAS.s RT.a R1T.a R2T.a R3T.a R4T.a RQV1.a NTB.t
vdd_bias @152.2 M4 MFR.gl
vdd_bias Metal4 1.5 60,199 60,152.2 !
ecg @194.3 M2 R1T.b
ecg @194.3 M4 MBCG.s M1R.d
ebst @195.1 M2 R2T.b
ebst @195.1 M4 MBBST.s R2B.a
ecs @195.9 M2 R3T.b
ecs @195.9 M4 MBCS.s R3B.a
esf @196.7 M2 R4T.b
esf @196.7 M4 MBSF.s MFR.d>0.9
vb_cg @127.8 M2 MNBGC.d M1R.gl
vb_cg @127.8 M4 MBCG.d RG1.a
vb_bst @128.6 M2 MNBBC.d M2R.gl 7.3,0
vb_bst @128.6 M4 MBBST.d
vb_bst Metal2 0.5 RG2.a 7.3,RG2.a 7.3,128.6
vb_sf @129.4 M2 MNBFC.d MSR.gl
vb_sf @129.4 M4 MBSF.d RBP.a RBN.a
vb_cs @130.2 M2 MNBCC.d M3R.gl 6.0,0
vb_cs @130.2 M4 MBCS.d
vb_cs Metal3 0.5 RG3.a 6.0,RG3.a
vb_cs Metal3 0.5 BC.gl 6.0,BC.gl
vb_cs Metal2 0.5 6.0,BC.gl 6.0,130.2
vb_cas @131.0 M2 M3CR.gl MCD.gl 5.0,0
vb_cas @131.0 M4 RW1.a MPCAS.d
vb_cas Metal2 0.5 5.0,M3ca1.gl 5.0,131.0
vb_cas Metal2 0.5 BK.gl BK.gl,47.8
vb_cas Metal3 0.5 BK.gl,47.8 5.0,47.8
s1r Metal2 0.4 M1R.s R1S.a
d2r @138.8 M2 M2R.d R2B.b
d3r @139.6 M2 M3CR.d R3B.b
s3r Metal3 0.5 M3R.d M3CR.s,M3R.d M3CR.s
sfr Metal3 0.5 MSR.d MFR.s,MSR.d MFR.s
wcd @140.4 M2 MCD.d
wcd @140.4 M4 RW2.b>0.8
rwm Metal2 0.5 RW1.b RW1.b,RW2.a RW2.a
n1 Metal4 2 R1.b R1.b,95
n1 Metal3 3 0,95 R1.b,95 !
y TopMetal1 2 50,89 50,98.5 10,98.5
y Metal3 1 0,98.5 10,98.5 !
vdd_bst Metal2 0.5 R2.a R2.a,93
vdd_bst Metal3 0.5 R2.a,93 7.3,93
vdd_bst Metal4 1 7.3,199 7.3,93 !
vdd_cs Metal4 1 5.5,199 5.5,197.5 !
vdd_cs Metal3 1 5.5,197.5 110,197.5
vdd_cs Metal4 1 110,197.5 110,170
vdd_cs Metal4 1 5.5,197.5 5.5,64.5
vdd_cs Metal3 1 5.5,64.5 5.5,60.5
vdd_cs Metal4 1 5.5,60.5 5.5,33.5
vdd_cs Metal3 1 5.5,33.5 BPA2.s,33.5
vdd_cs @33.5 M2 BPA.s BPA2.s
vdd_cs @32.5 M2 BRS.a
vdd_cs Metal3 1 5.5,33.5 5.5,32.5 BRS.a,32.5
vdd_cs Metal2 0.5 NTA.t NTA.t,33.5
vdd_cs @51 M2 BRX.a BRD.a 5.5,0
s3 Metal2 0.5 M3a1.d M3a1.d.l-2,M3a1.d 14,BP.d BP.d
bs @31 M2 BP.s BRS.b NTP.t
bg @24 M2 BP.gl BP.gr
bg Metal3 0.5 BP.gl,24 16,24 16,BRF.b BRF.b
kc @48 M2 BC.d BK.s BRX.b
kp @41.8 M2 BK.d BPA.d BPA.gl BPA2.gl
kn @47.2 M2 BPA2.d BN1.d BN1.gl BN2.gl
bd @40.8 M2 BN2.d BPD.d BPD.gl
bd Metal3 0.5 BN2.d BRF.a,BN2.d BRF.a
bds Metal3 0.5 BPD.s BPD.s,33 37.7,33 NTD.t
bds Metal4 0.5 NTD.t BRD.b,NTD.t BRD.b
"""


def routes(text):
    for line in text.strip().splitlines():
        w = line.split()
        net, port = w[0], w[-1] == "!"
        w = w[:-1] if port else w
        if w[1].startswith("@"):
            y, drop = float(w[1][1:]), {"M2": "Metal2", "M4": "Metal4"}[w[2]]
            pins = [(q.split(">")[0], float(q.split(">")[1]) if ">" in q else 0.0) for q in w[3:] if "," not in q]
            ends = [float(q.split(",")[0]) for q in w[3:] if "," in q]
            xs = [coord(q, 0) / 1000 + dx for q, dx in pins] + ends
            if drop == "Metal2" or not any(wi["net"] == net and wi["layer"] == "Metal3" and on_wire(wi, point((xs[0], y))) for wi in WIRES):
                strap(net, "Metal3", 0.5, [(min(xs), y), (max(xs), y)], pad=2.0 if ends else 0.0)
            for q, dx in pins:
                strap(net, drop, 0.5, [(coord(q, 0) / 1000 + dx, q), (coord(q, 0) / 1000 + dx, y)])
        else:
            pts = [tuple(float(v) if v[0].isdigit() else v for v in q.split(",")) if "," in q else q for q in w[3:]]
            strap(net, w[1], float(w[2]), pts, port=net if port else None, pad=2.0 if w[1] == "TopMetal1" else 0.0)


# Finger counts of the RF devices (each row of their table grows in one direction with them)
NG = {"M1": 18, "M2": 24, "M3": 144, "M3c": 120, "MF": 40, "MS": 48}
TOPY = 199.0   # the north edge


def main(argv):
    out = Path(argv[argv.index("-o") + 1]) if "-o" in argv else ROOT / "build/layout/blunc_core.gds"
    rf()
    table(BIAS)
    routes(ROUTES)
    bad = check()
    for b in bad[:40]:
        print("short:", b)
    bb = TOP.bbox()
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    nets = {n: {"network": network(n)} for n in ROUTED if n in {w["net"] for w in WIRES} | set(DEVPINS)}
    size = [bb.width() / 1000, bb.height() / 1000]
    out.with_name("blunc_core.routes.json").write_text(json.dumps({"cell": "blunc_core", "size_um": size, "sheet_ohm": SHEET,
                                                                   "cut_ohm": CUT, "nets": nets}, indent=1))
    print(f"blunc_core: {size[0]:g} x {size[1]:g} um, {out}; {len(bad)} shorts")
    return 1 if bad else 0


ROUTED = ["rfin", "vss", "gnd_cs", "n1", "n3", "vdd_bst", "vdd_cs", "vdd_sf", "g3", "d3"]

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
