"""blunc_core placed by hand: the kit's PCells at the places of the placement table, joined by the
straps of the route table.

    $PYTHON_EXE layout/blunc_core.py blunc_core -o build/layout/blunc_core.gds

Writes the GDS and, beside it, blunc_core.routes.json: for the nets whose route resistance the
noise figure feels, the drawn network (metal segments and via arrays between nodes, the ports and
each device's pins), which blunc/routes.py turns into blocks/blunc_routes.spice.

Units are um. Layers: Metal1 inside devices; Metal2 the devices' buses (source stripes strapped
down across the gate bar to the source bus, drain stripes up to the drain bus, the gate bar's
ends widened into ears 'gl' and 'gr'); Metal3 mostly east-west, Metal4 mostly north-south; Metal5
and TopMetal1 the MIMs' plates and the wide feeds. A strap ending on another shape of its net gets
the via stack between their layers there.

South, the RF band: Cb3 in the south-west corner (its top plate the rfin port) with the
cancelling stage beside it, not under it, so that its gate plate sees neither s3 nor d3; R3
under the cascode; the follower column east (Csf- and Csf+ over their followers, the sinks between
them); Cb2 over M2 and Cg1 beside M1, R1 abutting M1's drain and Csf+'s plate. North, the bias
network under its capacitors, and the bleed's reference between the two.
"""
import json, os, sys
from itertools import combinations
from pathlib import Path

KIT = next((Path(p) for p in os.environ.get("KLAYOUT_PATH", "").split(":") if p and (Path(p) / "python/sg13g2_pycell_lib").is_dir()),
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
SHEET = {"Metal1": 0.135, **dict.fromkeys(METALS[1:5], 0.103), "TopMetal1": 0.021, "TopMetal2": 0.0145}
CUT = {"Cont": 22.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2}
SIDE = {"l": "left", "r": "right", "b": "bottom", "t": "top"}
ORIENT = {"R0": pya.Trans.R0, "R90": pya.Trans.R90, "R270": pya.Trans.R270, "MX": pya.Trans.M0}
ROUTED = ["rfin", "vss", "gnd_cs", "n1", "n3", "vdd_bst", "vdd_cs", "vdd_sf", "g3", "d3"]

ly = pya.Layout()
TOP = ly.create_cell("blunc_core")
DRAWN, PIN, WIRES, VIA_EDGES, PORTS, DEVPINS, PLACED = [], {}, [], [], {}, {}, {}

def nm(v): return 5 * round(v * 200)   # um to nm on the 5 nm grid

def cuts(b, size=190, space=220, margin=50):
    """Via cuts filling b, margin inside it (one centred if no room); arrays over 3 long 0.29 um apart along x (Vn.b1)."""
    def places(lo, hi, sp):
        n = max(1, (hi - lo - 2 * margin + sp) // (size + sp))
        start = 5 * round(((lo + hi) / 2 - (n * size + (n - 1) * sp) / 2) / 5)
        return [start + k * (size + sp) for k in range(n)]
    xs, ys = places(b.left, b.right, space), places(b.bottom, b.top, space)
    if size == 190 and min(len(xs), len(ys)) > 1 and max(len(xs), len(ys)) > 3: xs = places(b.left, b.right, 290)
    return [pya.Box(x, y, x + size, y + size) for x in xs for y in ys]

def draw(layer, b, net=None):
    TOP.shapes(ly.layer(*LAYER[layer])).insert(b)
    DRAWN.append((layer, b, net))

def stack(net, b, lo, hi, at=None):
    """Pads on each metal from lo to hi over box b, cuts between (TopVia1 0.42 um, 0.42 um inside TopMetal1)."""
    i, j = sorted((METALS.index(lo), METALS.index(hi)))
    c = b.center()
    for k in range(i, j + 1):   # a pad under 0.16 um2 grown to 0.45 um square (M3.d, M4.d)
        draw(METALS[k], b + pya.Box(c, c).enlarged(225, 225) if k > i and b.width() * b.height() < 160000 else b, net)
    for k in range(i, j):
        cs = cuts(b.enlarged(-320, -320), 420, 420, 420) if VIAS[k] == "TopVia1" else cuts(b)
        for v in cs: draw(VIAS[k], v)
        p = at or c
        VIA_EDGES.append((net, (METALS[k], p.x, p.y), (METALS[k + 1], p.x, p.y), VIAS[k], len(cs)))

class Dev:
    """A kit PCell in a cell of its own with the metal that brings its pins out, placeable in any orientation;
    pins are named boxes in the cell's coordinates (a pin on the PCell's own metal: its first shape there)."""
    def __init__(self, pcell, w, l, pins=(), **more):
        self.cell = ly.create_cell(f"{pcell}_{len(ly.top_cells())}")
        self.pc = ly.create_cell(pcell, "SG13_dev", {"w": f"{nm(w) / 1000:g}u", "l": f"{nm(l) / 1000:g}u", **more})
        self.cell.insert(pya.CellInstArray(self.pc.cell_index(), pya.Trans()))
        self.local, self.kind = [], pcell
        self.pins = {p: (layer, self.boxes(layer)[0]) for p, layer in pins}

    def add(self, layer, b, role=None, via=None, pin=None):
        self.cell.shapes(ly.layer(*LAYER[layer])).insert(b)
        self.local.append((layer, b, role))
        for c in cuts(b) if via else []: self.cell.shapes(ly.layer(*LAYER[via])).insert(c)
        if pin: self.pins[pin] = (layer, b)

    def boxes(self, layer):
        r = pya.Region(self.pc.begin_shapes_rec(ly.layer(*LAYER[layer]))).merged()
        return sorted((p.bbox() for p in r.each()), key=lambda b: (b.left, b.bottom))

def mos(kind, w, l, ng, ear=0.5, bus=0.5):
    """ng fingers of w/ng um. Gate bar 0.7 um under the fingers, widened at both ends into ears of Metal1
    and Metal2 ('gl', 'gr'); each source stripe strapped on Metal2 from its lower half down across the bar
    to the source bus 's', each drain stripe from its upper half up to the drain bus 'd', so that source
    and drain straps never run side by side."""
    d = Dev(kind, w, l, ng=str(ng))
    wf = max(d.boxes("Activ"), key=lambda b: b.area()).top
    xs = [s.center().x for s in d.boxes("Metal1") if s.bottom >= 0]
    gates = d.boxes("GatPoly")
    b0, e, hb = -910, nm(ear), nm(bus)
    for k, x in enumerate(xs):
        lo, hi = (0, wf) if wf < 1000 else (0, wf // 2) if k % 2 == 0 else (wf // 2, wf)
        d.add("Metal1", pya.Box(x - 105, lo, x + 105, hi))
        d.add("Metal2", pya.Box(x - 95, lo, x + 95, hi), None, "Via1")
        d.add("Metal2", pya.Box(x - 130, b0 - hb, x + 130, hi) if k % 2 == 0 else pya.Box(x - 130, lo, x + 130, wf + hb), "sd"[k % 2])
    d.add("Metal2", pya.Box(xs[0] - 130, b0 - hb, xs[0::2][-1] + 130, b0), "s", pin="s")   # the buses span their stripes
    d.add("Metal2", pya.Box(xs[1] - 130, wf, xs[1::2][-1] + 130, wf + hb), "d", pin="d")
    cx = [g.center().x for g in gates]
    d.add("GatPoly", pya.Box(min(gates[0].left, cx[0] - 150), -500, max(gates[-1].right, cx[-1] + 150), -180))
    for x in cx: d.add("Cont", pya.Box(x - 80, -420, x + 80, -260))
    left, right = pya.Box(xs[0] - 400 - e, b0, xs[0] - 400, wf), pya.Box(xs[-1] + 400, b0, xs[-1] + 400 + e, wf)
    d.add("Metal1", pya.Box(left.left, b0, right.right, -210), "g")
    for name, b in (("gl", left), ("gr", right)):
        d.add("Metal1", b, "g")
        d.add("Metal2", pya.Box(b.left, b0 + 250, b.right, wf - 250), "g", "Via1", name)   # clear of the buses beside it
    d.pins["gbar"] = ("Metal1", pya.Box(left.left, b0, right.right, -210))
    return d

def res(w, l, pad=0.5):
    """A straight rppd; heads 'a' (first node, bottom) and 'b' (top) on Metal2 over Via1."""
    d = Dev("rppd", w, l, b="0")
    for name, h in zip("ab", sorted(d.boxes("Metal1"), key=lambda b: b.bottom)):
        grow = max(0, (nm(pad) - h.height()) // 2)
        p = pya.Box(h.left, h.bottom - grow, h.right, h.top + grow) if h.width() > 400 else h.enlarged(20, grow)
        d.add("Metal1", p)
        d.add("Metal2", p, name, "Via1", name)
    return d

def mim(w, l):   # 'top' the TopMetal1 plate (first node), 'bot' the Metal5 bottom plate
    return Dev("cmim", w, l, (("top", "TopMetal1"), ("bot", "Metal5")))

def tap(kind, w, l):   # a ptap1 or ntap1, its Metal1 pin 't' (an ntap1 at least 1 um each way: NBL.a)
    return Dev(kind, w, l, (("t", "Metal1"),))

def place(name, dev, x, y, orient="R0", nets={}):
    """dev turned by orient, its footprint's lower left corner at (x, y) um; nets by pin."""
    t = pya.Trans(ORIENT[orient])
    t = pya.Trans(nm(x) - dev.cell.bbox().transformed(t).left, nm(y) - dev.cell.bbox().transformed(t).bottom) * t
    TOP.insert(pya.CellInstArray(dev.cell.cell_index(), t))
    DRAWN.extend((layer, b.transformed(t), nets.get(role)) for layer, b, role in dev.local if role)
    for p, (layer, b) in dev.pins.items():
        PIN[f"{name}.{p}"] = (layer, b.transformed(t), nets.get("g" if p in ("gl", "gr", "gbar") else p))
        DRAWN.append(PIN[f"{name}.{p}"])
    PLACED[name] = (dev, t, nets, dev.cell.bbox().transformed(t))

def rel(name, dev, ref, where, nets, orient="R0", overlap=0.5):
    """dev centred on the part ref, over or under it by overlap um: a bus on the facing edges is one strip."""
    bb, rb = dev.cell.bbox().transformed(pya.Trans(ORIENT[orient])), PLACED[ref][3]
    y = rb.top / 1000 - overlap if where == "over" else (rb.bottom - bb.height()) / 1000 + overlap
    place(name, dev, (rb.center().x - bb.width() / 2) / 1000, y, orient, nets)

def edge(name, side):   # an edge of a placed part in um: 'l', 'r', 'b', 't'
    return getattr(PLACED[name][3], SIDE[side]) / 1000

def coord(v, axis):
    """A number (um), or 'DEV.pin' (its centre), 'DEV.pin.l' (an edge), each with an optional +/-um."""
    if not isinstance(v, str): return nm(v)
    for sign in "+-":
        if sign in v[1:]:
            head, _, off = v.rpartition(sign)
            return coord(head, axis) + nm(float(sign + off))
    parts = v.split(".")
    b = PIN[".".join(parts[:2])][1]
    return getattr(b, SIDE[parts[2]]) if len(parts) == 3 else b.center().x if axis == 0 else b.center().y

def point(p):   # a pin's centre, or (x, y)
    return pya.Point(*(coord(v, k) for k, v in enumerate((p, p) if isinstance(p, str) else p)))

def on_wire(wire, p):
    w = wire["width"] // 2
    return any(min(a.x, b.x) - w <= p.x <= max(a.x, b.x) + w and min(a.y, b.y) - w <= p.y <= max(a.y, b.y) + w
               for a, b in zip(wire["pts"], wire["pts"][1:]))

def strap(net, layer, width, pts, port=None, pad=0.0, link=True):
    """A strap of width um on layer through pts (a corner where two points differ in x and y: along x first);
    at each end, the via stack to the shapes of its net there. port: a label and pin at the first point."""
    w = nm(width)
    path = [point(pts[0])]
    for q in map(point, pts[1:]):
        if q.x != path[-1].x and q.y != path[-1].y: path.append(pya.Point(q.x, path[-1].y))
        path.append(q)
    for a, b in zip(path, path[1:]): draw(layer, pya.Box(a, b).enlarged(w // 2, w // 2), net)
    WIRES.append({"net": net, "layer": layer, "width": w, "pts": path})
    h = max(w, nm(pad)) // 2
    for k, end in enumerate((path[0], path[-1]) if link else ()):   # the first end tries pins first, the last wires
        on = [(n, pl, pb) for n, (pl, pb, pn) in PIN.items() if pn == net and pb.contains(end)]
        same = [n for n, pl, pb in on if pl == layer]
        wires = [wi for wi in WIRES[:-1] if wi["net"] == net and wi["layer"] != layer and on_wire(wi, end)]
        if same:   # on a pin of its own layer (and, at the last end, on a wire of another); a port is no pin
            if not (port and k == 0):
                DEVPINS.setdefault(net, {}).setdefault(same[0].split(".")[0], []).append((layer, end.x, end.y))
            if k == 0 or not wires: continue
        pins = [(n, pl, pb) for n, pl, pb in on if pl != layer and not (
            pl == "TopMetal1" and METALS.index(layer) < 4 or pl == "Metal5" and METALS.index(layer) < 3)]
        sq = pya.Box(end, end).enlarged(h, h)
        if pins and (k == 0 or not wires):
            n, pl, pb = pins[0]
            stack(net, sq if "TopMetal1" in (pl, layer) else sq & pb, pl, layer, end)
            DEVPINS.setdefault(net, {}).setdefault(n.split(".")[0], []).append((pl, end.x, end.y))
        elif wires: stack(net, sq, wires[0]["layer"], layer, end)
    if port:
        p, g = path[0], LAYER[layer][0]
        TOP.shapes(ly.layer(g, 2)).insert(pya.Box(p, p).enlarged(w // 2, w // 2))
        TOP.shapes(ly.layer(g, 25)).insert(pya.Text(port, pya.Trans(p.x, p.y)))
        PORTS.setdefault(net, []).append((layer, p.x, p.y))

def riser(net, pins, to):
    """A via stack from each pin up into the plate or pin 'to' over it; both pins join the net."""
    for p in pins.split():
        (pl, b, _), tl = PIN[p], PIN[to][0]
        stack(net, b, pl, tl)
        for n, layer in ((p, pl), (to, tl)):
            DEVPINS.setdefault(net, {}).setdefault(n.split(".")[0], []).append((layer, b.center().x, b.center().y))

def ring(name, x0, y0, x1, y1, w=0.78):
    """A ptap ring (substrate ties) inside the box x0 y0 x1 y1 um; its sides are pins n s e w."""
    for side, (a, b, c, d) in {"s": (x0, y0, x1, y0 + w), "n": (x0, y1 - w, x1, y1),
                               "w": (x0, y0 + w, x0 + w, y1 - w), "e": (x1 - w, y0 + w, x1, y1 - w)}.items():
        place(f"{name}{side}", tap("ptap1", c - a, d - b), a, b, nets={"t": "vss"})
    for a, b, c, d in ((x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
        draw("Metal1", pya.Box(nm(a + 0.1), nm(b + 0.14), nm(c - 0.1), nm(d - 0.14)), "vss")

def network(net):
    """The net's network: nodes (layer, x, y), straps split at the nodes on them, via stacks, device pins."""
    name = lambda q: f"{q[0]}:{q[1]}:{q[2]}"  # noqa: E731
    seg = lambda u, v, layer, length, width: [name(u), name(v), round(SHEET[layer] * length / width, 5),  # noqa: E731
                                              {"layer": layer, "length_um": length / 1000, "width_um": width / 1000}]
    nodes = {(w["layer"], p.x, p.y) for w in WIRES if w["net"] == net for p in w["pts"]}
    nodes |= {q for qs in DEVPINS.get(net, {}).values() for q in qs}
    edges = []
    for n, a, b, via, k in VIA_EDGES:
        if n == net and k:
            nodes |= {a, b}
            edges.append([name(a), name(b), round(CUT[via] / k, 5), {"via": via, "cuts": k}])
    for d, qs in DEVPINS.get(net, {}).items():   # a MIM's plate joins the straps that end on it
        if PLACED[d][0].kind == "cmim":
            for u, v in zip(qs, qs[1:]):
                plate = next(pb for p_, (pl, pb, pn) in PIN.items() if p_.startswith(d + ".") and pl == u[0])
                edges.append(seg(u, v, u[0], max(abs(u[1] - v[1]) + abs(u[2] - v[2]), 1), min(plate.width(), plate.height())))
    for w in (w for w in WIRES if w["net"] == net):
        for a, b in zip(w["pts"], w["pts"][1:]):
            along = 0 if a.y == b.y else 1
            on = sorted({q for q in nodes if q[0] == w["layer"] and on_wire({"width": w["width"], "pts": [a, b]}, pya.Point(q[1], q[2]))},
                        key=lambda q: (q[1 + along], q))
            for u, v in zip(on, on[1:]):
                edges.append(seg(u, v, w["layer"], max(abs(v[1 + along] - u[1 + along]), 1), w["width"]))
    return {"ports": [name(q) for q in PORTS.get(net, [])], "edges": edges,
            "pins": {block(d): [name(q) for q in qs] for d, qs in DEVPINS.get(net, {}).items()}}

def block(name):
    """A part's device in the schematic as blunc.routes names it; M3, M3c in pieces [k/4]; taps keep their names."""
    piece = {"a1": 1, "a2": 2, "b1": 3, "b2": 4}
    if name[:2] == "M3" and name[-2:] in piece: return f"Xcs_X{name[:-2]}[{piece[name[-2:]]}/4]"
    blk = next((b for b, names in BLOCK.items() if name in names.split()), "bias")
    return name if blk == "bias" and name[:2] in ("TS", "TB", "NT", "RG") else f"X{blk}_X{ {'Csfn': 'CSN', 'Csfp': 'CSP'}.get(name, name)}"

BLOCK = {"cg": "M1 R1 Cg1 Rg1", "boost": "M2 R2 Cb2 Rg2", "sf": "MFN MFP MSN MSP Csfn Csfp RGN RGP CBN CBP RBN RBP",
         "cs": "Cb3 Rg3 R3 BC BK BPA BPA2 BN1 BN2 BPD BRD BRF BCF BP BRS"}

def check():
    """Shapes of two nets on one metal closer than its space: the net names, before any DRC run."""
    found = []
    for layer in METALS:
        by = {}
        for l_, b, n in (d for d in DRAWN if d[0] == layer and d[2]): by.setdefault(n, pya.Region()).insert(b)
        grown = {n: r.sized(SPACE[layer] - 5) for n, r in by.items()}
        for a, b in combinations(sorted(by), 2):
            hit = grown[a] & by[b]
            if not hit.is_empty():
                c = next(hit.each()).bbox().center()
                found.append(f"{layer}: {a} / {b} at ({c.x / 1000:g}, {c.y / 1000:g})")
    return found

# Finger counts of the RF devices: each is one number, and each row grows in one direction with it
# (M3 and M3c in four pieces, two a row, east; M1 north; M2, the followers and the sinks east).
NG = {"M1": 8, "M2": 16, "M3": 120, "M3c": 120, "MF": 40, "MS": 48}
X0, YB = 70.12, 9.6     # the cancelling stage's south-west corner (M3b1) and Csf-'s x below
TOPY = 199.0           # the north edge
XV = XS = 0.0         # the vss trunk and the sink gates' feeds (set by sf)

def rf():
    """The RF band, south of y 97."""
    place("Cb3", mim(57, 56), 1, 6, nets={"top": "rfin", "bot": "g3"})
    strap("rfin", "TopMetal1", 6, [(3, 33), (8, 33)], port="rfin")
    # M3 rows mirrored about their shared source strip (gnd_cs), each under its cascode row
    g3, cas = {"g": "g3", "s": "gnd_cs", "d": "s3"}, {"g": "vb_cas", "s": "s3", "d": "d3"}
    m3, m3c = (mos("nmos", NG[m] // 2, 0.13, NG[m] // 4, ear=e) for m, e in (("M3", 1.5), ("M3c", 0.6)))
    place("M3b1", m3, X0, YB, "MX", g3)
    place("M3b2", m3, edge("M3b1", "r") + 0.6, YB, "MX", g3)
    for k in "12":
        rel(f"M3a{k}", m3, f"M3b{k}", "over", g3, overlap=-2.5)
        rel(f"M3ca{k}", m3c, f"M3a{k}", "over", cas)
        rel(f"M3cb{k}", m3c, f"M3b{k}", "under", cas, "MX")
    xe = edge("M3b2", "r")
    ring("RG3", X0 - 4.2, 0.2, xe + 4.6, edge("M3ca1", "t") + 1.6)
    strip = pya.Box(coord("M3b1.s.l", 0), coord("M3b1.s.b", 1), coord("M3b2.s.r", 0), coord("M3a1.s.t", 1))
    yc, hc = (strip.top + strip.bottom) / 2000, strip.height() / 1000
    stack("gnd_cs", strip, "Metal2", "Metal3")
    strap("gnd_cs", "Metal3", hc, [(X0 - 1.7, yc), (strip.right / 1000 - hc / 2, yc)])
    strap("gnd_cs", "Metal3", 3.0, [(X0 - 2.0, 1.7), (X0 - 2.0, yc)], port="gnd_cs")
    DEVPINS.setdefault("gnd_cs", {}).update({k: [("Metal3", coord(k + ".s", 0), nm(yc))] for k in ("M3a1", "M3a2", "M3b1", "M3b2")})
    # g3: Cb3's plate east along the strip on Metal5, down Metal4 columns to the outer ears
    for a, b in (("M3b1.gl", "M3a1.gl"), ("M3b2.gr", "M3a2.gr")): strap("g3", "Metal4", 1.5, [a, b])
    strap("g3", "Metal5", 4.0, [(58.0, yc), ("M3b2.gr-2", yc)], link=False)   # drawn 4 um wide, counted 2 um
    strap("g3", "Metal5", 2.0, [(58.0, yc), ("M3b2.gr", yc)])
    stack("g3", pya.Box(coord("M3b1.gl", 0), nm(yc), coord("M3b1.gl", 0), nm(yc)).enlarged(750, 1000), "Metal4", "Metal5")
    # vb_cas: the cascode pieces' inner ears bridged, the outer ones west to Metal4 beside Cb3
    for r in ("M3ca", "M3cb"):
        strap("vb_cas", "Metal2", 0.6, [f"{r}1.gr", (f"{r}2.gl", f"{r}1.gr")])
        strap("vb_cas", "Metal2", 0.5, [f"{r}1.gl", (60.3, f"{r}1.gl")])
    strap("vb_cas", "Metal4", 0.8, [(60.3, "M3cb1.gl"), (60.3, "M3ca1.gl")])
    strap("vb_cas", "Metal4", 0.8, [(60.3, "M3ca1.gl"), (60.3, 65.2)])
    # s3 and d3 joined at the east end, s3 on to the bleed, d3 to Csf-'s plate; R3 under the cascode
    xs, xd = xe + 1.2, xe + 3.3
    for r, n in (("M3b2", "s3"), ("M3a2", "s3"), ("M3cb2", "d3"), ("M3ca2", "d3")):
        strap(n, "Metal2", 0.5, [(r + ".d.r", r + ".d"), (xs + 0.3 if n == "s3" else xd + 0.5, r + ".d")])
    strap("s3", "Metal4", 1.0, [(xs, "M3b2.d"), (xs, "M3a2.d")])
    for r, n in (("M3b", "s3"), ("M3a", "s3"), ("M3cb", "d3"), ("M3ca", "d3")):   # the two columns' buses joined
        strap(n, "Metal2", 0.5, [(r + "1.d.r-0.3", r + "1.d"), (r + "2.d.l+0.3", r + "1.d")])
    strap("d3", "Metal3", 1.5, [(xd, "M3cb2.d"), (xd, "M3ca2.d")])
    place("R3", res(10, 2.45, 1.7), X0 + 2, 1.55, "MX", nets={"a": "d3", "b": "n3"})
    draw("Metal2", pya.Box(coord("R3.a.l", 0), coord("R3.a.t", 1), coord("R3.a.r", 0), coord("M3cb1.d.b", 1)), "d3")   # R3 abuts the drain bus
    strap("d3", "Metal2", 0.5, ["R3.a", ("R3.a", "M3cb1.d")])
    stack("n3", PIN["R3.b"][1], "Metal2", "TopMetal1")   # R3's supply head cut over its width
    DEVPINS["n3"] = {"R3": [("Metal2", coord("R3.b", 0), coord("R3.b", 1))]}
    strap("n3", "TopMetal1", 3.0, [(1.5, "R3.b"), "R3.b"], port="n3", link=False)
    xc = xd + 3.2
    place("Csfn", mim(36.5, 36.5), xc, 1, nets={"top": "d3", "bot": "gn"})
    strap("d3", "TopMetal1", 2.0, [(xd, yc), (xc + 2, yc)], pad=2.0)
    sf(xc + 18.85)

def sf(cx):
    """The follower pair, mirrored about the sinks between them: Csf- over XMFN (its source up to outn), Csf+
    over XMFP (its source down to outp); each gate resistor under its cap, its supply head out east;
    outputs east, vdd_sf up the east edge."""
    mf, ms = mos("nmos", 2 * NG["MF"], 0.13, NG["MF"], ear=1.5), mos("nmos", 2 * NG["MS"], 0.26, NG["MS"])
    w, ws, hf = mf.cell.bbox().width() / 1000, ms.cell.bbox().width() / 1000, mf.cell.bbox().height() / 1000
    global XV, XS
    xw = cx + 35.5   # vdd_sf up the east edge, vss beside it; the sinks' coupling caps between
    XV, XS = xw + 6.7, cx + 25
    place("MFN", mf, cx - w / 2, 37.1 - hf, "MX", {"g": "gn", "s": "outn", "d": "vdd_sf"})
    place("MSN", ms, cx - ws / 2, 39.3, "MX", {"g": "sbn", "s": "vss", "d": "outn"})
    rel("MSP", ms, "MSN", "over", {"g": "sbp", "s": "vss", "d": "outp"})
    place("Csfp", mim(36.5, 36.5), cx - 18.85, edge("MSP", "t") + 1.2, nets={"top": "d1", "bot": "gp"})
    place("MFP", mf, cx - w / 2, edge("MSP", "t") + 2.0, "R0", {"g": "gp", "s": "outp", "d": "vdd_sf"})
    strap("vss", "TopMetal1", 6.0, [(XV, 3.0), (XV, TOPY - 2)], port="vss")
    for k, y in enumerate((edge("MFN", "t") + 0.5, edge("MSP", "t") + 0.5)):   # substrate ties beside the sinks
        place(f"TS{k}", tap("ptap1", ws, 0.78), cx - ws / 2, y, nets={"t": "vss"})
    for f, c, n in (("MFN", "Csfn", "gn"), ("MFP", "Csfp", "gp")): riser(n, f"{f}.gl {f}.gr", c + ".bot")
    for x in (-8.0, 0.0, 8.0):   # outputs: follower source to sink drain, three straps a side
        strap("outn", "Metal3", 1.5, [(cx + x, "MFN.s"), (cx + x, "MSN.d")], pad=0.5)
        strap("outp", "Metal3", 1.5, [(cx + x, "MFP.s"), (cx + x, "MSP.d")], pad=0.5)
    for n, s in (("outn", "MSN"), ("outp", "MSP")):
        strap(n, "Metal3", 2.0, [(xw + 10.5, s + ".d"), (s + ".d.r-0.5", s + ".d")], port=n, pad=0.5)
    for r, c, y, n in (("RGN", "Csfn", 4.0, "gn"), ("RGP", "Csfp", edge("Csfp", "t") - 4.0, "gp")):   # gate resistors
        place(r, res(0.5, 38.6), cx - 17.5, y, "R270", {"a": n, "b": "vdd_sf"})
        riser(n, r + ".a", c + ".bot")
    strap("vdd_sf", "TopMetal1", 4.0, [(xw, TOPY - 2), (xw, "RGN.b")], port="vdd_sf")
    for r in ("RGN", "RGP"): strap("vdd_sf", "Metal3", 1.0, [r + ".b", (xw, r + ".b")], pad=2.0)
    for f in ("MFN", "MFP"): strap("vdd_sf", "Metal2", 0.5, [(f + ".d.r-0.5", f + ".d"), (xw, f + ".d")], pad=2.0)
    # Cb: each sink's gate to the other output, beside its own sink (CBN under, CBP over), each
    # plate's lead clear of the other's; sbp's bias feed comes down over CBP, sbn's beside it.
    place("CBN", mim(10, 10), cx + 20, 25.5, nets={"top": "sbn", "bot": "outp"})
    place("CBP", mim(10, 10), cx + 20, 50.0, nets={"top": "sbp", "bot": "outn"})
    for n, s, x, y0, y1, leg, yf in (("sbn", "MSN", cx + 30, 31, 39, cx + 32.5, 182), ("sbp", "MSP", cx + 25, 56, 48.3, cx + 25, 162)):
        strap(n, "Metal4", 0.5, [(leg, s + ".gr"), (leg, yf)])
        strap(n, "Metal3", 0.5, [(leg, s + ".gr"), s + ".gr"])
        strap(n, "Metal4", 0.5, [(x, y1), (x, s + ".gr")])
        strap(n, "TopMetal1", 2.0, [(x, y0), (x, y1)], pad=2.0)
    strap("outp", "Metal4", 1.0, [(cx + 22, 31), (cx + 22, "MSP.d")])
    strap("outn", "Metal4", 1.0, [(cx + 28, 56), (cx + 28, "MSN.d")])
    strap("vss", "Metal2", 0.5, [("RG3s.t.r-0.5", "RG3s.t"), (XV, "RG3s.t")], pad=3.0)
    bus, y = PIN["MSN.s"][1] + PIN["MSP.s"][1], coord("MSN.s", 1)   # the sinks' shared source bus, cut over its length
    stack("vss", bus, "Metal2", "Metal3")
    DEVPINS.setdefault("vss", {}).update({k: [("Metal2", bus.center().x, bus.center().y)] for k in ("MSN", "MSP")})
    strap("vss", "Metal3", 2.0, [("MSN.s.l+0.5", "MSN.s"), (XV, "MSN.s")], link=False)
    stack("vss", pya.Box(nm(XV), y, nm(XV), y).enlarged(3000, 1000), "Metal3", "TopMetal1")
    for k in range(2):   # the sinks' ties up to their source strap, east of the vdd_sf trunk
        strap("vss", "Metal2", 0.4, [(f"TS{k}.t.r-0.5", f"TS{k}.t"), (xw + 2.7, f"TS{k}.t"), (xw + 2.7, "MSN.s")])

def inputs():
    """Cb2 over M2 and Cg1 beside M1, north of Cb3 and its rfin strip; R1 between M1's drain and
    Csf+; the gate resistors' bias heads north of their plates; y, d2 and n1 west."""
    place("Cb2", mim(26, 26), 41, 68.0, nets={"top": "rfin", "bot": "g2"})
    place("Cg1", mim(26, 26), 70, 68.0, nets={"top": "y", "bot": "g1"})
    strap("rfin", "TopMetal1", 3.0, [(45.0, 63.5), (98.0, 63.5)])
    strap("rfin", "TopMetal1", 6.0, [(50.0, 62.0), (50.0, 69.5)])   # Cb3's plate to Cb2's
    place("M1", mos("nmos", 2 * NG["M1"], 0.13, NG["M1"], ear=1.5), 99.0, 70.5, "R270", {"g": "g1", "s": "rfin", "d": "d1"})
    for e in ("M1.gl", "M1.gr"):   # g1: Cg1's plate out over M1's ears
        strap("g1", "Metal5", 1.5, [(96.5, e), e])
    strap("rfin", "Metal2", 0.5, ["M1.s", (98.5, "M1.s")])   # M1's source bus widened west, down to the rfin strip
    strap("rfin", "Metal2", 1.5, [(98.5, "M1.s"), (98.5, 63.5)], pad=4.0)
    place("R1", res(5, 3.622, 1.0), edge("M1", "r") + 0.5, 69.1, nets={"a": "d1", "b": "n1"})
    strap("d1", "Metal2", 0.5, ["M1.d", ("M1.d", "R1.a"), ("R1.a.l+0.6", "R1.a")])
    ring("RG1", 97.6, 67.5, edge("R1", "r") + 1.1, edge("M1", "t") + 1.6)
    strap("d1", "TopMetal1", 2.0, [("R1.a.r-1.2", "R1.a"), ("Csfp.top.l+1.5", "R1.a")], pad=2.0)
    strap("n1", "TopMetal1", 3.0, [(1.5, 101.6), ("R1.b.l+1.5", 101.6), ("R1.b.l+1.5", "R1.b")], port="n1", pad=3.0)
    strap("y", "TopMetal1", 2.5, [(1.5, 97.1), (83.0, 97.1), (83.0, 93.5)], port="y")
    place("M2", mos("nmos", 2 * NG["M2"], 0.13, NG["M2"], ear=1.5, bus=1.5), 43.0, 88.5, "MX", {"g": "g2", "s": "vss", "d": "d2"})
    ring("RG2", 41.4, 86.9, edge("M2", "r") + 1.6, edge("M2", "t") + 1.6)
    b = PIN["M2.s"][1]   # M2's source: its bus cut over its length, west to the core's second vss pin
    strap("vss", "Metal2", 0.5, ["M2.s", ("M2.s", "RG2n.t")])
    stack("vss", b, "Metal2", "Metal3")
    DEVPINS.setdefault("vss", {})["M2"] = [("Metal2", b.center().x, b.center().y)]
    yv = b.top / 1000 + 1.8
    strap("vss", "Metal3", 2 * (yv - b.center().y / 1000) + 0.1, [(0.5, yv), (b.right / 1000, yv)], port="vss", link=False)
    strap("vss", "Metal4", 1.0, [(38.0, yv), (38.0, 103.2)])   # and north to the bias block's vss track
    riser("g2", "M2.gl M2.gr", "Cb2.bot")
    place("R2", res(4, 3.505, 1.0), 34.5, 80.5, nets={"a": "vdd_bst", "b": "d2"})
    strap("d2", "Metal2", 0.5, [("M2.d.l+0.3", "M2.d"), (40.3, "M2.d")])
    strap("d2", "Metal3", 1.0, [(1.5, "M2.d"), (40.3, "M2.d")], port="d2", pad=1.0)
    strap("d2", "Metal3", 1.0, ["R2.b", ("R2.b", "M2.d")])
    for r, c, x, y, n, g in (("Rg1", "Cg1", 95.0, 76.5, "vb_cg", "g1"), ("Rg2", "Cb2", 62.0, 76.5, "vb_bst", "g2"),
                             ("Rg3", "Cb3", 30.0, 44.5, "vb_cs", "g3")):
        place(r, res(0.5, 19), x, y, "MX", {"a": n, "b": g})
        riser(g, r + ".b", c + ".bot")

# Placement table. A row (rows split by newlines or ';'): name, kind (n, p: sg13_lv nmos, pmos; r: rppd;
# c: cmim; t, s: ntap1, ptap1), w, l, ng (n and p only), orientation, x ('+g': g um east of the last part;
# '^REF': over REF, its source bus on REF's drain bus), y, then the nets by pin (d g s; a b; top bot; t).
# The bias network, north of the RF band: mirrors and cascodes in rows of 4u/8u units, the
# replicas, the long resistors turned, the pmos row with the comparators and the top resistors,
# all under the bias lines' capacitors. The bleed's reference north of the cancelling stage.
PARTS = """
MNRa n 16 8 4 R0 10 105 y0 iref vss; MNRb n 16 8 4 R0 +1 105 y0 iref vss; MNRc n 16 8 4 R0 +1 105 y0 iref vss
TB0 s 108 0.78 R0 10 103.6 vss; MNP n 4 8 1 R0 10 117 qp iref vss; MNQ n 4 8 1 R0 +1 117 yq iref vss
MNA n 8 8 2 R0 +1 117 ya iref vss; MNBG n 4 8 1 R0 +1 117 ybg iref vss; MNBB n 4 8 1 R0 +1 117 ybb iref vss
MNBC n 4 8 1 R0 +1 117 ybc iref vss; MNBF n 4 8 1 R0 +1 117 ybf iref vss; MVC n 0.5 4 1 R0 +1 117 vc vc vss
MNRC n 24 0.5 12 R0 +1 117 iref vc y0; MNQC n 2 0.5 1 R0 ^MNQ - qq vc yq; MNAC n 4 0.5 2 R0 ^MNA - g vc ya
MNBGC n 2 0.5 1 R0 ^MNBG - vb_cg vc ybg; MNBBC n 2 0.5 1 R0 ^MNBB - vb_bst vc ybb; MNBCC n 2 0.5 1 R0 ^MNBC - vb_cs vc ybc
MNBFC n 2 0.5 1 R0 ^MNBF - vb_sf vc ybf; TB1 s 108 0.78 R0 10 132.2 vss; M1R n 4 0.13 2 R0 10 134 ecg vb_cg s1r
R1S r 20 0.9 R0 +1 134 s1r vss; M2R n 4 0.13 2 R0 +2 134 d2r vb_bst vss; M3R n 8 0.13 4 R0 43.08 134 s3r vb_cs vss
M3CR n 10.56 0.13 3 R0 +2 134 d3r vb_cas s3r; MSR n 8 0.26 4 R0 +2 134 sfr vb_sf vss
MFR n 6.65 0.13 5 R0 +2 134 esf vdd_bias sfr; MCD n 2 0.13 1 R0 +2 134 wcd vb_cas q; R2B r 1 4.08 R90 70.69 134 ebst d2r
R3B r 1 4.39 R90 +2 134 ecs d3r; RQ r 1 22.4 R90 10 141 q vss; RQV1 r 0.5 18.3 R270 10 144 vdd_bias rq1
RQV2 r 0.5 18.3 R270 31 144 rq1 rq2; RQV3 r 0.5 18.3 R270 52 144 rq2 rq3; RQV4 r 0.5 18.3 R270 73 144 rq3 q
RW1 r 1 15.1 R90 10 147 vb_cas rwm; RW2 r 1 15.1 R270 36 147 rwm wcd; RBP r 0.5 18 R270 86 141 vb_sf sbp
RBN r 0.5 18 R270 106 141 vb_sf sbn; NTS t 82 1 R0 10 150.5 vdd_bias; MPD p 16 1 1 R0 10 153 qp qp vdd_bias
MPQ p 32 1 2 R0 +0.8 153 qq qq vdd_bias; MPVC p 16 1 1 R0 +0.8 153 vc qp vdd_bias
MPCAS p 320 1 20 R0 +0.8 153 vb_cas qq vdd_bias; MA p 64 2 2 R0 +0.8 153 g g vref; MBCG p 32 2 1 R0 +0.8 153 vb_cg g ecg
MBBST p 32 2 1 R0 +0.8 153 vb_bst g ebst; MBCS p 32 2 1 R0 +0.8 153 vb_cs g ecs; MBSF p 32 2 1 R0 +0.8 153 vb_sf g esf
NTN t 82 1 R0 10 187.5 vdd_bias; RT r 0.5 38.26 R0 95 152 vdd_bias vref; R1T r 11.63 38.26 R0 +1 152 vdd_bias ecg
R2T r 10.87 38.26 R0 +1 152 vdd_bias ebst; R3T r 13.61 38.26 R0 +1 152 vdd_bias ecs; R4T r 11.13 38.26 R0 +1 152 vdd_bias esf
CCG c 36.5 36.5 R0 10 106 vb_cg vss; CBST c 36.5 36.5 R0 50 106 vb_bst vss; CCS c 36.5 36.5 R0 90 106 vb_cs vss
CCAS c 36.5 36.5 R0 10 153 vb_cas vss; CSF c 36.5 36.5 R0 50 153 vb_sf vss
BP p 96 0.3 32 MX 85.3 26.2 s3 bg bs; NTP t 22 1 R0 86 31.7 bs; BRS r 10 2.7 MX 97 33.4 vdd_cs bs
BRD r 1 28.5 R90 62 34.5 vdd_cs bds; BRF r 0.5 40 R90 62 38 bd bg; BCF c 20 20 R0 89 39.6 bg vdd_cs; TBL s 24 0.78 R0 62 39.8 vss
BC n 2 0.13 1 R0 62 42.1 kc vb_cs vss; BK n 2 0.13 1 MX +1 42.1 kp vb_cas kc; BN1 n 8 0.3 4 R0 +1 42.1 kn kn vss
BN2 n 14 0.3 7 R0 +1 42.1 bd kn vss; BPA p 10 1 2 R0 62 49.6 kp kp vdd_cs; BPA2 p 5 1 1 R0 +0.8 49.6 kn kp vdd_cs
NTA t 1 5 R0 +0.8 49.6 vdd_cs; BPD p 1 0.3 1 R0 +4 49.6 bd bd bds; NTD t 1 2 R0 +0.8 49.6 bds
"""

def table(text):
    kind, pins = {"n": "nmos", "p": "pmos", "t": "ntap1", "s": "ptap1"}, {"r": "ab", "c": ("top", "bot"), "t": "t", "s": "t"}
    for w in (row.split() for row in text.replace(";", "\n").strip().splitlines()):
        name, m, a, b, k = w[0], w[1], float(w[2]), float(w[3]), 5 if w[1] in "np" else 4
        dev = mos(kind[m], a, b, int(w[4])) if m in "np" else res(a, b) if m == "r" else mim(a, b) if m == "c" else tap(kind[m], a, b)
        orient, x, y, nets = w[k], w[k + 1], w[k + 2], dict(zip(pins.get(m, "dgs"), w[k + 3:]))
        if x.startswith("^"):
            ref, y = x[1:], edge(x[1:], "t") - 0.5
            x = (coord(ref + ".d", 0) - dev.pins["s"][1].center().x + dev.cell.bbox().left) / 1000
        elif x.startswith("+"):
            x = edge(list(PLACED)[-1], "r") + float(x)
        place(name, dev, float(x), float(y), orient, nets)

# Route table (rows split by newlines or ';'). 'net @Y M2 pins M4 pins': a Metal3 track at y Y with a
# drop on Metal2 or Metal4 from each pin, 'PIN>dx' moving a drop dx um east, 'X,0' stretching the track
# to x X; 'net LAYER W points': a strap through the points, each a pin or 'X,Y' (numbers or pin edges),
# '!' making the first point a port; 'net island P Q points': TopMetal1 from P on a MIM's top plate to
# Q, down to Metal4 there and on through the points; 'net via LO HI X,Y ...': stacks. XV: the vss
# trunk's x (east edge).
ROUTES = """
vss @103.2 M2 MNRa.s MNRb.s MNRc.s TB0.t>5 XV,0; vss @115.6 M2 MNP.s MNQ.s MNA.s MNBG.s MNBB.s MNBC.s MNBF.s MVC.s XV,0
vss @133.0 M2 M2R.s M3R.s MSR.s TB1.t XV,0 M4 R1S.b RQ.b; vss @189.6 M4 13,0 XV,0
vss via Metal3 Metal5 15,133 53,133 93,133 13,189.6 52,189.6 92,189.6; vss Metal4 1 RG1n.t RG1n.t,103.2
vss @41.2 M2 BC.s BN1.s BN2.s TBL.t 84,0; vss Metal4 1 84,41.2 84,RG3n.t
iref @113 M2 MNRa.gl MNRb.gl MNRc.gl MNP.gr MNQ.gr MNA.gl MNBG.gr MNBB.gr MNBC.gr MNBF.gr 1,0; iref Metal3 0.5 1,113 2,113 !
iref @113 M4 MNRC.d; y0 @111.6 M2 MNRa.d MNRb.d MNRc.d MNRC.s>2
vc @127 M2 MNQC.gl MNAC.gl MNBGC.gl MNBBC.gl MNBCC.gl MNBFC.gl MNRC.gl MVC.d M4 MPVC.d; vc Metal2 0.3 MVC.gr MVC.gr,MVC.d MVC.d
qp @172 M2 MPD.gl MPVC.gl M4 MNP.d; qp Metal2 0.5 MPD.gl MPD.gl,MPD.d MPD.d; qq @173 M2 MPQ.gl MPCAS.gl M4 MNQC.d
qq Metal2 0.5 MPQ.gl MPQ.gl,MPQ.d MPQ.d; vref @193.5 M2 RT.b M4 MA.s>0.5
g @188 M2 MA.gl MA.d MBCG.gl MBBST.gl MBCS.gl MBSF.gl M4 MNAC.d
vdd_bias @152.2 M2 MPD.s MPQ.s MPVC.s MPCAS.s RT.a R1T.a R2T.a R3T.a R4T.a NTS.t M4 MFR.gl NTN.t>35 RQV1.a
vdd_bias Metal4 1.5 60,197.5 60,152.2 !; ecg @194.3 M2 R1T.b M4 MBCG.s M1R.d; ebst @195.1 M2 R2T.b M4 MBBST.s R2B.a
ecs @195.9 M2 R3T.b M4 MBCS.s R3B.a; esf @196.7 M2 R4T.b M4 MBSF.s MFR.d
vb_cg @127.8 M2 MNBGC.d M1R.gl M4 MBCG.d Rg1.a; vb_cg island 35,142 35,145.3 35,127.8
vb_bst @128.6 M2 MNBBC.d M2R.gl M4 MBBST.d Rg2.a; vb_bst island 70,142 70,145.3 70,128.6
vb_sf @129.4 M2 MNBFC.d MSR.gl M4 MBSF.d RBP.a RBN.a; vb_sf island 79.1,189.5 79.1,192.3 79.1,180
vb_cs @130.2 M2 MNBCC.d M3R.gl 6,0 115,0 M4 MBCS.d; vb_cs island 115,142 115,145.3 115,130.2; vb_cs Metal4 0.8 6,130.2 6,Rg3.a
vb_cs Metal3 0.5 6,Rg3.a 62.25,Rg3.a; vb_cs Metal3 0.5 Rg3.a 6,Rg3.a; vb_cs Metal4 0.8 62.25,Rg3.a BC.gl
vb_cas @131.4 M2 M3CR.gl MCD.gl 4.5,0 M4 RW1.a MPCAS.d; vb_cas island 38.02,189.5 38.02,192.3 38.02,160
vb_cas Metal4 0.8 4.5,131.4 4.5,65.2; vb_cas Metal3 0.5 4.5,65.2 60.3,65.2; vb_cas Metal3 0.5 60.3,42.9 BK.gl,42.9
s1r Metal2 0.4 M1R.s R1S.a; d2r @138.8 M2 M2R.d R2B.b; d3r @139.6 M2 M3CR.d R3B.b; s3r Metal3 0.5 M3R.d M3CR.s,M3R.d M3CR.s
sfr Metal3 0.5 MSR.d 61.6,MSR.d 61.6,MFR.s; wcd @140.4 M2 MCD.d M4 RW2.b; rwm Metal2 0.5 RW1.b RW1.b,146 RW2.a,146 RW2.a
q @143.2 M2 RQ.a RQV4.b M4 MCD.s; rq1 Metal2 0.4 RQV1.b RQV2.a; rq2 Metal2 0.4 RQV2.b RQV3.a; rq3 Metal2 0.4 RQV3.b RQV4.a
sbp Metal4 0.5 RBP.b RBP.b,162; sbp Metal3 0.5 RBP.b,162 XS,162; sbn Metal4 0.5 RBN.b RBN.b,182; sbn Metal3 0.5 RBN.b,182 XN,182
vdd_bst Metal3 1.5 0.5,R2.a R2.a !
vdd_cs Metal3 1 63.8,66.2 91.39,66.2; vdd_cs Metal4 0.5 64.28,66.2 BPA.s; vdd_cs Metal4 0.5 68.26,66.2 BPA2.s
vdd_cs Metal4 0.5 72.08,66.2 NTA.t; vdd_cs Metal4 0.8 91.39,66.2 BRD.a; vdd_cs Metal3 0.5 91.39,37 98.2,37; vdd_cs Metal3 1 95.8,37 114.3,37; vdd_cs Metal4 1.5 114.3,0.8 114.3,37 !
vdd_cs Metal4 0.8 96.5,37 96.5,45; kc Metal2 0.3 BC.d BK.s; kp @47.0 M2 BPA.gl BPA2.gl M4 BK.d
kp Metal2 0.3 BPA.gl BPA.gl,BPA.d BPA.d; kn @48.0 M2 BN1.d BN1.gl BN2.gl M4 BPA2.d; bd @53.2 M2 BPD.d M4 BN2.d BRF.a
bd Metal2 0.3 BPD.gl BPD.gl,BPD.d BPD.d; bds Metal2 0.3 BPD.s NTD.t,BPD.s NTD.t; bds Metal4 0.5 NTD.t NTD.t,35.2 BRD.b
bg Metal3 0.5 BRF.b 61,BRF.b 61,32.8 BP.gl,32.8 BP.gl; bg island 107.8,41 107.8,38 BP.gr,38 BP.gr
bs Metal2 0.5 BRS.b BRS.b,BP.s; bs Metal2 0.5 NTP.t-3,NTP.t NTP.t-3,BP.s; s3 Metal4 1 110.12,M3a2.d 110.12,BP.d BP.d.r-0.5,BP.d
"""

def routes(text):
    text = text.replace("XV", f"{XV:g}").replace("XS", f"{XS:g}").replace("XN", f"{XS + 7.5:g}").replace(";", "\n")
    lines = [row.split() for row in text.strip().splitlines()]
    drop = lambda q: coord(q.split(">")[0], 0) / 1000 + (float(q.split(">")[1]) if ">" in q else 0.0)  # noqa: E731
    span = {}   # '@Y' lines: one Metal3 track a net and y, over all its drops and ends
    for w in (w for w in lines if w[1][0] == "@"):
        qs = [q for q in w[2:] if q not in ("M2", "M4")]
        xs = [float(q.split(",")[0]) if "," in q else drop(q) for q in qs]
        lo, hi, end = span.get((w[0], w[1]), (1e9, -1e9, False))
        span[(w[0], w[1])] = (min(lo, *xs), max(hi, *xs), end or any("," in q for q in qs))
    for (net, y), (lo, hi, end) in span.items():
        strap(net, "Metal3", 0.5, [(lo, float(y[1:])), (hi, float(y[1:]))], pad=2.0 if end else 0.0, link=end)
    for w in lines:
        net, kind, port = w[0], w[1], w[-1] == "!"
        pts = [tuple(float(v) if v[0].isdigit() else v for v in q.split(",")) if "," in q else q for q in w[2:len(w) - port]]
        if kind == "island":   # a MIM's top plate out on TopMetal1 to a stack down to Metal4 there
            strap(net, "Metal4", 0.5, pts[1:])
            strap(net, "TopMetal1", 2.0, pts[:2], pad=2.0)
        elif kind == "via":
            for x, y in pts[2:]: stack(net, pya.Box(nm(x), nm(y), nm(x), nm(y)).enlarged(500, 500), w[2], w[3])
        elif kind[0] == "@":
            for q in w[2:]:
                if q in ("M2", "M4"): layer = "Metal" + q[1]
                elif "," not in q: strap(net, layer, 0.5, [(drop(q), q.split(">")[0]), (drop(q), float(kind[1:]))])
        else: strap(net, kind, float(w[2]), pts[1:], port=net if port else None)

def main(argv):
    out = Path(argv[argv.index("-o") + 1]) if "-o" in argv else Path(__file__).resolve().parent.parent / "build/layout/blunc_core.gds"
    rf()
    inputs()
    table(PARTS)
    for group in ("BP NTP", "BPA BPA2 NTA", "BPD NTD", "NTS MPD MPQ MPVC MPCAS MA MBCG MBBST MBCS MBSF NTN"):
        draw("NWell", sum((PLACED[n][3] for n in group.split()), pya.Box()))   # one NWell a body net
    routes(ROUTES)
    bad = check()
    for b in bad[:40]: print("short:", b)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    nets = {n: {"network": network(n)} for n in ROUTED if n in {w["net"] for w in WIRES} | set(DEVPINS)}
    size = [TOP.bbox().width() / 1000, TOP.bbox().height() / 1000]
    out.with_name("blunc_core.routes.json").write_text(json.dumps({"cell": "blunc_core", "size_um": size, "sheet_ohm": SHEET,
                                                                   "cut_ohm": CUT, "nets": nets}, indent=1))
    print(f"blunc_core: {size[0]:g} x {size[1]:g} um, {out}; {len(bad)} shorts")
    return 1 if bad else 0

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
