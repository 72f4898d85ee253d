"""Draw a blunc block from its subcircuit: kit PCells in rows, straight routes, ports at the edges.

    $PYTHON_EXE layout/blunc_core.py CELL [-o build/layout/CELL.gds] [--netlist FILE ...] [-v] [-p]
    klayout -zz -r layout/blunc_core.py -rd cell=CELL [-rd out=PATH] [-rd netlist=FILE]

Rows come from layout/floorplan.py. Channel c lies under row c (one more above the last row);
each pin drops, or rises, on a Metal2 strap (Metal4 from a MIM) to its net's Metal3 track in
the channel; a net in several channels, or with a north or south port, joins them on Metal4
trunks. MIMs may lie over the rows (overlays); a local net (an RF gate behind its coupling MIM)
has no track: each of its pins climbs on a via stack into the bottom plate of its MIM, which lies
over it. CELL.routes.json, beside the GDS, gives every
route's layer, box, length and width, each net's vias, and for the nets that the noise figure
feels a resistor network from the port to the devices with its power-equivalent resistance.
"""
import fnmatch
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
_paths = [Path(p) for p in os.environ.get("KLAYOUT_PATH", "").split(":") if p]
KIT = next((p for p in _paths if (p / "python/sg13g2_pycell_lib").is_dir()),
           Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout")
sys.path[:0] = [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python"), str(ROOT / "layout")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)
from floorplan import BLOCKS  # noqa: E402

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Metal1": (8, 0),
         "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
         "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
# tech LEF (sg13g2_tech.lef): ohm a square, ohm a cut
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103,
         "TopMetal1": 0.021, "TopMetal2": 0.0145}
CUT = {"Cont": 22.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2}
MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "rsil": 3, "cap_cmim": 2}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
TIE_EVERY = 12000      # nm of row between substrate or well ties (LU.a, LU.b: 20 um)
STRAP, TRACK, TRUNK = 260, 300, 300   # default route widths, nm
SPACE = 400            # between tracks, and between trunks (M3.e, M4.e: 0.24 um)
WIDE = 10000           # a route wider than this keeps 600 nm from the next (M3.f, M4.f)
EDGE = 1000            # margin to the block's edge
RING = 780             # ptap ring width, as a ptap1 tie
TM1_GAP = 1700         # TopMetal1 to another net's TopMetal1 (TM1.b: 1.64 um)
NETLIST = []           # files whose subcircuits replace those of the same name in blocks/


def nm(metres):
    """SI length to nm, on the kit's 5 nm grid."""
    return 5 * round(metres * 1e9 / 5)


def um(n):
    return f"{n / 1000:g}u"


def snap(v):
    return 5 * round(v / 5)


def gap(*widths):
    return 600 if max(widths) > WIDE else SPACE


# Netlist

def value(text, scope):
    """A SPICE value or {expression}, in SI units, with the .params in scope."""
    text = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                  lambda m: repr(float(m[1]) * SUFFIX.get((m[2] or "").lower(), 1)), text.strip().strip("{}'"), flags=re.I)
    return float(eval(text, {"__builtins__": {}}, {**vars(math), **scope}))


def parameters(words, scope):
    """{name: SI value} of 'name = value' pairs, each seeing scope and those before it."""
    out, known = {}, dict(scope)
    for name, expr in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", " ".join(words)):
        known[name] = out[name] = value(expr, known)
    return out


def subckts():
    found = {}
    for path in sorted((ROOT / "blocks").glob("*.spice")) + NETLIST:
        lines, current = [], None
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
        for words in (line.split() for line in lines):
            if words[0].lower() == ".subckt":
                current = {"ports": words[2:], "lines": []}
                found[words[1]] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    return found


def devices(cell, table, prefix="", nets=None, scope=None, shorts=None):
    """The cell's devices, flattened: {name: (model, nodes, {param: SI value})}. An ideal element
    has no drawn form: an R is drawn as the route that joins its nets (added to shorts), a C or L
    as nothing."""
    nets, scope = nets or {}, dict(scope or {})
    shorts = [] if shorts is None else shorts
    out = {}
    for words in table[cell]["lines"]:
        name, kind = prefix + words[0], words[0][0].lower()
        if words[0].lower() == ".param":
            scope.update(parameters(words[1:], scope))
        elif kind in "rcl":
            ends = [nets.get(n, prefix + n) for n in words[1:3]]
            print(f"note: {name} is an ideal element, drawn as " + ("a short" if kind == "r" else "nothing"))
            if kind == "r":
                shorts.append(ends)
        elif kind == "x":
            at = next(i for i, w in enumerate(words) if i > 0 and (w in MODELS or w in table))
            model, params = words[at], parameters(words[at + 1:], scope)
            nodes = [nets.get(n, prefix + n) for n in words[1:at]]
            if model in table:
                out.update(devices(model, table, name + "_", dict(zip(table[model]["ports"], nodes)), {**scope, **params}, shorts)[0])
            else:
                out[name] = (model, nodes, params)
        elif not words[0].startswith("."):
            raise SystemExit(f"{cell}: {words[0]} cannot be drawn")
    return out, shorts


# Parts: one kit PCell each, with the metal that brings its pins out. Built upright: a strap
# goes down (dir -1) from its pin's top (hi) or up (dir +1) from its pin's bottom (lo).

class Part:
    def __init__(self, name, kind, cell=None):
        self.name, self.kind, self.cell = name, kind, cell
        self.shapes = []        # (layer, Box), local
        self.straps = []        # a pin's route to its track, local
        self.box = pya.Box()    # footprint, local
        self.trans = pya.Trans()
        self.dx = self.dy = 0
        self.device = None      # the netlist device it draws (None: tie, dummy, gap)
        self.over = None        # ("over" or "under", row) for a MIM over the rows
        self.at = None          # a part to centre on (or align left or right edges with)
        self.at_edge = None
        self.well = None        # the net of the NWell it stands in

    def add(self, layer, box):
        self.shapes.append((layer, box))

    def cut(self, layer, box, **how):
        found = cuts(box, **how)
        self.shapes += [(layer, c) for c in found]
        return len(found)

    def strap(self, net, x, lo, hi, width, layer="Metal2", vias=None, pin="pin", way=-1):
        self.straps.append({"net": net, "x": x, "lo": lo, "hi": hi, "width": width, "layer": layer,
                            "vias": vias or {}, "pin": pin, "dir": way})

    def orient(self, mirror=False, flip=False):
        """Turned over about the vertical axis (mirror: the gate strap comes out on the right)
        and or the horizontal one (flip: pins that went down go up)."""
        t = pya.Trans({(False, False): pya.Trans.R0, (True, False): pya.Trans.M90,
                       (False, True): pya.Trans.M0, (True, True): pya.Trans.R180}[(mirror, flip)])
        self.trans = t * self.trans
        self.shapes = [(layer, box.transformed(t)) for layer, box in self.shapes]
        for s in self.straps:
            if mirror:
                s["x"] = -s["x"]
            if flip:
                s["lo"], s["hi"], s["dir"] = -s["hi"], -s["lo"], -s["dir"]
        self.box = self.box.transformed(t)

    def abs_box(self):
        return self.box.moved(self.dx, self.dy)


def boxes(cell, layer):
    index = cell.layout().find_layer(*LAYER[layer])
    if index is None:
        return []
    found = pya.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((p.bbox() for p in found.each()), key=lambda b: (b.left, b.bottom))


def cuts(box, size=190, space=220, margin=50):  # Via1 to Via4; TopVia1 is 420, 420, 100
    """An array of via cuts in box, margin from its edges where there is room (else centred);
    a two-way array longer than three keeps 0.29 um apart along x, so that arrays that meet
    pass Vn.b1."""
    def places(lo, hi, space):
        n = max(1, (hi - lo - 2 * margin + space) // (size + space))
        start = snap((lo + hi) / 2 - (n * size + (n - 1) * space) / 2)
        return [start + k * (size + space) for k in range(n)]
    xs, ys = places(box.left, box.right, space), places(box.bottom, box.top, space)
    if size == 190 and min(len(xs), len(ys)) > 1 and max(len(xs), len(ys)) > 3:
        xs = places(box.left, box.right, 290)
    return [pya.Box(x, y, x + size, y + size) for x in xs for y in ys]


def mos(ly, name, model, nodes, params, width, way, opts, gate):
    """Fingers as the PCell draws them; each source or drain stripe gets a column of Via1 and its
    own strap; the gates a poly bar over the fingers' top ends, its Metal1 out to the left (and,
    for an RF device, to the right too, each feed a pad of several Via1)."""
    kind = "nmos" if "nmos" in model else "pmos"
    ng = round(params.get("ng", 1))
    if round(params.get("m", 1)) != 1:
        raise SystemExit(f"{name}: m > 1 is not drawn; give ng instead")
    finger = params["w"] * 1e9 / ng
    if abs(finger - 10 * round(finger / 10)) > 1e-3 or finger < 150:
        raise SystemExit(f"{name}: finger width {finger:g} nm is under 150 nm or no multiple of 10 nm")
    part = Part(name, kind, ly.create_cell(kind, "SG13_dev", {"w": um(10 * round(finger / 10) * ng), "l": um(nm(params["l"])), "ng": str(ng)}))
    active = max(boxes(part.cell, "Activ"), key=lambda b: b.area())
    wf = active.top
    stripes = [b for b in boxes(part.cell, "Metal1") if b.bottom >= 0]
    gates = boxes(part.cell, "GatPoly")
    if opts.get("tie"):
        return tied(ly, part, active, stripes, gates)
    d, g, s = nodes[:3]
    rf = bool(gate) and ng >= gate.get("min_ng", 1)
    bar = nm(gate["bar"] * 1e-6) if rf else 260       # gate Metal1 bar height
    sw = nm(gate["strap"] * 1e-6) if rf else STRAP    # gate strap width
    pitch = min((b.center().x - a.center().x for a, b in zip(stripes, stripes[1:])), default=10000)
    # an RF device whose source and drain leave on opposite sides has each stripe's strap and
    # Via1 on the half toward its side, so that source and drain straps never run side by side
    # ':full': the source's Via1 on whole stripes, the drain's on the quarter toward its side
    half = rf and gate.get("stagger") and way(s) != way(d)
    comb = []   # ':comb': the drain stripes joined on a Metal1 bus beyond their ends, strapped at its two ends
    for k, stripe in enumerate(stripes):
        net, cx = (s if k % 2 == 0 else d), stripe.center().x
        if opts.get("comb") and net == d:
            comb.append(stripe)
            continue
        q = snap(wf / 4) if opts.get("full") else snap(wf / 2)   # the part of a stripe a half strap takes
        if opts.get("full"):   # the drain on the quarter toward its side, whichever way the source leaves
            lo, hi = (0, wf) if net == s else (0, q) if way(net) < 0 else (wf - q, wf)
        else:
            lo, hi = (0, wf) if not half else (0, q) if way(net) < 0 else (wf - q, wf)
        part.add("Metal1", pya.Box(cx - 105, lo, cx + 105, hi))
        n = part.cut("Via1", pya.Box(cx - 95, lo, cx + 95, hi))
        part.strap(net, cx, lo, hi, max(STRAP, min(width(net, "strap"), pitch - 250)), vias={"Via1": n}, pin="sd", way=way(net))
    first, last = part.straps[0], part.straps[-1]
    room = 250 if sw > 390 else 220   # M2.e: 0.24 um beside a strap wider than 0.39 um
    both = [snap(first["x"] - first["width"] / 2 - room - sw / 2)]
    if rf and gate.get("feeds", 1) > 1:
        both.append(snap(last["x"] + last["width"] / 2 + room + sw / 2))
    if comb:
        if way(d) > 0 or len(both) < 2:
            raise SystemExit(f"{name}: a comb needs the drain leaving away from the gate bar, and two feeds")
        hb = 800
        for b in comb:
            part.add("Metal1", pya.Box(b.left, -300 - hb // 2, b.right, 0))
        part.add("Metal1", pya.Box(both[0] - sw // 2, -300 - hb, both[-1] + sw // 2, -300))
        for xg in both:
            n = part.cut("Via1", pya.Box(xg - sw // 2, -300 - hb, xg + sw // 2, -300))
            part.strap(d, xg, -300 - hb, -300, sw, vias={"Via1": n}, pin="sd", way=way(d))
    # ':feed=0' or ':feed=1': the left or the right feed alone (a piece reached from one side)
    feeds = both if "feed" not in opts or len(both) < 2 else [both[round(opts["feed"][0])]]
    contacts = [b.center().x for b in gates]
    top = wf + 210 + bar
    part.add("GatPoly", pya.Box(min(gates[0].left, contacts[0] - 150), wf + 180, max(gates[-1].right, contacts[-1] + 150), wf + 500))
    for cx in contacts:
        part.add("Cont", pya.Box(cx - 80, wf + 260, cx + 80, wf + 420))
    left = feeds[0] - sw // 2 - 15 if feeds[0] == both[0] else min(gates[0].left, contacts[0] - 130)
    right = feeds[-1] + sw // 2 + 15 if feeds[-1] == both[-1] and len(both) > 1 else max(gates[-1].right, contacts[-1] + 130)
    part.add("Metal1", pya.Box(left, wf + 210, right, top))
    for xg in feeds:
        n = part.cut("Via1", pya.Box(xg - sw // 2, wf + 210, xg + sw // 2, top)) if rf else part.cut("Via1", pya.Box(xg - 95, wf + 245, xg + 95, wf + 435))
        part.strap(g, xg, wf + 190, max(top + 20, wf + 490), sw, vias={"Via1": n}, pin="gate", way=way(g))
    part.box = pya.Box(min(both[0] - sw // 2, -310) - 200, -1300 if comb else -400, max(both[-1] + sw // 2 + 200, active.right + 510), top + 230)
    part.active = active
    part.height = wf
    return part


def tied(ly, part, active, stripes, gates):
    """A dummy nmos (':tie') tied on Metal1 to a ptap1 on its left: its stripes, its gate bar and
    the tie are one Metal1 plate, so it needs no strap (and no track)."""
    wf = active.top
    contacts = [b.center().x for b in gates]
    part.add("GatPoly", pya.Box(min(gates[0].left, contacts[0] - 150), wf + 180, max(gates[-1].right, contacts[-1] + 150), wf + 500))
    for cx in contacts:
        part.add("Cont", pya.Box(cx - 80, wf + 260, cx + 80, wf + 420))
    tap = ly.create_cell("ptap1", "SG13_dev", {"w": um(780), "l": um(wf)})
    part.extra = [(tap, pya.Trans(-1280, 0))]
    part.add("Metal1", pya.Box(-1140, 20, stripes[-1].right, wf - 20))
    part.add("Metal1", pya.Box(stripes[0].left, 0, stripes[-1].right, wf + 470))
    part.box = pya.Box(-1280 - 300, -400, active.right + 400, wf + 730)
    part.height = wf
    return part


def tie(ly, kind, net, height, way):
    """ptap1 beside nmos, ntap1 (1 um wide: NBL.a) beside pmos, as tall as the row's devices."""
    pcell, w = ("ptap1", 780) if kind == "nmos" else ("ntap1", 1000)
    part = Part(pcell, pcell, ly.create_cell(pcell, "SG13_dev", {"w": um(w), "l": um(max(height, w))}))
    pad = boxes(part.cell, "Metal1")[0]
    cx = pad.center().x
    n = part.cut("Via1", pya.Box(cx - 95, pad.bottom, cx + 95, pad.top))
    part.strap(net, cx, pad.bottom, pad.top, STRAP, vias={"Via1": n}, pin="tie", way=way(net))
    part.box = part.cell.bbox().enlarged(300, 200)
    return part


def resistor(ly, name, model, nodes, params, width, way, opts):
    """Straight (b = 0); the first node at the bottom head, the second at the top. A head whose
    strap leaves away from the body gets a strap as wide as the head, over a row of Via1; a strap
    that crosses the body runs beside the other's."""
    if params.get("b", 0):
        raise SystemExit(f"{name}: only straight resistors (b=0) are drawn")
    w = nm(params["w"])
    part = Part(name, model, ly.create_cell(model, "SG13_dev", {"w": um(w), "l": um(nm(params["l"])), "b": "0"}))
    low, high = sorted(boxes(part.cell, "Metal1"), key=lambda b: b.bottom)
    ways = [way(nodes[0]), way(nodes[1])]   # local: -1 down, +1 up
    across = [ways[0] > 0, ways[1] < 0]
    extra, grow = 0, [0, 0]
    lane = {0: 250, 1: w - 250}   # a crossing strap's place on a wide resistor
    for k, (net, pad) in enumerate(((nodes[0], low), (nodes[1], high))):
        if w < 980:
            if k == 0:
                x, sw = w // 2, STRAP
            else:              # the top head's strap beside the body
                x, sw = w + 400, STRAP
                part.add("Metal1", pya.Box(high.left, high.bottom, x + 145, high.top))
                extra = x + 545
        elif across[k] and all(across) and w >= 2000:
            sw = (w - 440) // 20 * 10
            x = 20 + sw // 2 if k == 0 else w - 20 - sw // 2
        elif across[k]:
            x, sw = lane[k], STRAP
        else:
            x0, x1 = 20, w - 20
            if across[1 - k]:   # the other head's strap passes over this head
                if lane[1 - k] < w // 2:
                    x0 = lane[1 - k] + STRAP // 2 + 400
                else:
                    x1 = lane[1 - k] - STRAP // 2 - 400
            if x1 - x0 < 600:
                x, sw = lane[k], STRAP
            else:               # a second row of Via1 on Metal1 added outside the head
                # ':hw=3': the first node's head strap 3 um wide
                sw = min(x1 - x0, 10000, nm(opts.get("hw", [10])[0] * 1e-6) if k == 0 else 10000) // 10 * 10
                x = snap((x0 + x1) / 2)
                pad = pya.Box(pad.left, pad.bottom - 410, pad.right, pad.top) if k == 0 else \
                    pya.Box(pad.left, pad.bottom, pad.right, pad.top + 410)
                part.add("Metal1", pad)
                part.add("Metal2", pya.Box(x - sw // 2, pad.bottom, x + sw // 2, pad.top))
                grow[k] = 410
        right = x + 125 if (w < 980 and k == 1) else pad.right - 20
        n = part.cut("Via1", pya.Box(max(x - sw // 2, pad.left + 20), pad.bottom, min(x + sw // 2, right), pad.top))
        part.strap(net, x, pad.bottom, pad.top, sw, vias={"Via1": n}, pin="head", way=ways[k])
    part.box = part.cell.bbox().enlarged(300, 200) + pya.Box(extra, 0, extra, 0)
    part.box = pya.Box(part.box.left, part.box.bottom - grow[0], part.box.right, part.box.top + grow[1])
    return part


def resistor_turned(ly, name, model, nodes, params, way):
    """A straight resistor turned a quarter (':rot'): the body lies along x, the first node's
    head on the right, the second's on the left, each with a strap up or down."""
    w = nm(params["w"])
    if params.get("b", 0):
        raise SystemExit(f"{name}: only straight resistors are turned")
    part = Part(name, model, ly.create_cell(model, "SG13_dev", {"w": um(w), "l": um(nm(params["l"])), "b": "0"}))
    part.trans = pya.Trans(pya.Trans.R90)
    heads = sorted(boxes(part.cell, "Metal1"), key=lambda b: b.bottom)
    sw = max(STRAP, min(w - 400, 1500) // 10 * 10)   # a wide resistor's strap may cover its body's end
    for net, head in zip(nodes[:2], heads):
        pad = head.transformed(part.trans)
        cx = pad.center().x
        n = part.cut("Via1", pya.Box(cx - 95, pad.bottom, cx + 95, pad.top))
        x = cx if sw == STRAP else snap(cx - (sw - 300) / 2 if cx > 0 else cx + (sw - 300) / 2)
        part.add("Metal2", pya.Box(x - sw // 2, pad.bottom, x + sw // 2, pad.top))
        part.strap(net, x, pad.bottom, pad.top, sw, vias={"Via1": n}, pin="head", way=way(net))
    part.box = part.cell.bbox().transformed(part.trans).enlarged(300, 200)
    return part


def cmim(ly, name, nodes, params, width, way, opts, local=()):
    """Top plate (the first node, as LVS reads it) through TopMetal1, TopVia1 and a Metal5 island
    below the cap; bottom plate straight down from its Metal5. opts t, b: the pins' places as
    fractions of the plate's width (several for a plate fed at several points)."""
    part = Part(name, "cmim", ly.create_cell("cmim", "SG13_dev", {"w": um(nm(params["w"])), "l": um(nm(params["l"]))}))
    plate = boxes(part.cell, "TopMetal1")[0]   # 40 nm over the MIM
    wt, wb = width(nodes[0], "pin"), width(nodes[1], "pin")   # the pins' via arrays grow with them
    off = max(min(2000, plate.width() // 4), (wt + wb) // 4 + 500)
    def inside(f, w, m):   # a fraction of the plate's width, the pin kept m inside the plate
        return snap(min(max(plate.left + f * plate.width(), plate.left + m + w // 2), plate.right - m - w // 2))
    tops = [] if opts.get("nt") or nodes[0] in local else [inside(f, wt, 620) for f in opts.get("t", [])] or [snap(plate.center().x - off)]
    # a bottom plate on a local net is reached from below by via stacks, and has no pin
    bots = [] if nodes[1] in local else [inside(f, wb, -200) for f in opts.get("b", [])] or [snap(plate.center().x + off)]
    pins = sorted([(x, wt) for x in tops] + [(x, wb) for x in bots])
    for (xa, wa), (xb, wb_) in zip(pins, pins[1:]):
        if xb - xa < (wa + wb_) // 2 + 1000:
            raise SystemExit(f"{name}: MIM pins at {xa} and {xb} nm are too close")
    for xt in tops:   # TopMetal1 from the plate down over the pin's island
        part.add("TopMetal1", pya.Box(xt - wt // 2 - 800, -1900, xt + wt // 2 + 800, plate.bottom + 100))
    for xt in tops:
        island = pya.Box(xt - wt // 2 - 200, -1600, xt + wt // 2 + 200, -850)
        part.add("Metal5", island)
        n = part.cut("TopVia1", island, size=420, space=420, margin=100)
        m = part.cut("Via4", pya.Box(xt - wt // 2, -1600, xt + wt // 2, -850))
        part.strap(nodes[0], xt, -1600, -850, wt, "Metal4", {"TopVia1": n, "Via4": m}, pin="top")
    for xb in bots:   # Via4 anywhere under the bottom plate's Metal5: a square array
        hb = max(-100, -600 + wb)
        m = part.cut("Via4", pya.Box(xb - wb // 2, -600, xb + wb // 2, hb))
        part.strap(nodes[1], xb, -600, hb, wb, "Metal4", {"Via4": m}, pin="bottom")
    part.box = part.cell.bbox().enlarged(500, 300)
    if tops or bots:   # room under the plate for the pins' islands and straps
        part.box += pya.Box(0, -2200, 0, -2200)
    part.plate = plate
    part.m5 = boxes(part.cell, "Metal5")[0]
    return part


def gap_part(n):
    part = Part("gap", "gap")
    part.box = pya.Box(0, 0, n, 0)
    return part


# The placement table

def parse_entry(entry):
    """'NAME[k/n]@REF:m,f,t=0.2/0.8,b=0.5' into (name, options)."""
    body, _, how = entry.partition(":")
    name, _, ref = body.partition("@")
    opts = {"mirror": False, "flip": False, "at": ref.strip() or None}
    for item in filter(None, (h.strip() for h in how.split(","))):
        key, eq, val = item.partition("=")
        if not eq and key in ("nt", "full", "rot", "top", "tie", "comb"):
            opts[key] = True
        elif not eq:
            opts["mirror"] |= "m" in key
            opts["flip"] |= "f" in key
        else:
            opts[key] = [float(v) for v in val.split("/")]
    return name.strip(), opts


def base_name(name):
    return re.sub(r"\[\d+/\d+\]$", "", name)


def entries(spec, found, bodies):
    """The table's rows as [{"parts": [(name, model, nodes, params, opts)], row options}]. A row is
    a list of entries or a dict with "parts" and options: "dir" ("down" or "up", where pins go),
    "up" and "down" (nets that go the other way), "ring" (a ptap ring round the row), "over" or
    "under" (MIMs over the rows: the bottom at row k's bottom, pins to the channel below it; or
    the top at row k's top, pins to the channel above it). An entry is a name or pattern (XM1R*
    takes XM1R1, XM1R2, ...), NAME[k/n] the k-th of n equal pieces of a device (for
    interdigitation), '~nmos w=2u l=0.13u ng=2' a dummy on the body net, '_2.5' a gap of 2.5 um;
    '@REF' centres it on REF where there is room; ':m' mirrors it, ':f' flips it, ':t=0.2/0.8'
    and ':b=0.5' place a MIM's top and bottom pins. A device that no entry takes joins the end
    of the row holding its model."""
    rows, taken, pieces = [], set(), {}
    default = [[n for n in found if found[n][0] == model] for model in MODELS]
    for row in spec.get("rows") or [r for r in default if r]:
        row = {"parts": row} if isinstance(row, list) else dict(row)
        out = []
        for entry in row["parts"]:
            if entry.startswith("_"):
                out.append(("gap", "gap", [], {"gap": float(entry[1:])}, {"mirror": False, "flip": False, "at": None}))
                continue
            if entry.startswith("~"):
                words = entry[1:].split()
                last = re.fullmatch(r"([^@:]*)(.*)", words[-1])   # '@REF' and ':options' after the last value
                words[-1], opts = last[1], parse_entry("x" + last[2])[1]
                model = "sg13_lv_" + words[0]
                out.append((f"dummy{len(taken) + sum(len(r['parts']) for r in rows) + len(out)}", model,
                            [bodies[model[-4:]]] * 4, parameters(words[1:], {}), opts))
                continue
            entry, opts = parse_entry(entry)
            piece = re.fullmatch(r"(.+)\[(\d+)/(\d+)\]", entry)
            if piece:
                model, nodes, params = found[piece[1]]
                k, n = int(piece[2]), int(piece[3])
                if round(params.get("ng", 1)) % n:
                    raise SystemExit(f"{entry}: {piece[1]} has {params.get('ng', 1):g} fingers, not a multiple of {n}")
                out.append((entry, model, nodes, dict(params, w=params["w"] / n, ng=params.get("ng", 1) / n), opts))
                taken.add(piece[1])
                pieces.setdefault((piece[1], n), []).append(k)
                continue
            took = [n for n in found if fnmatch.fnmatchcase(n, entry) and n not in taken]
            if not took:
                print(f"note: {entry} names no device")
            out += [(n, *found[n], opts) for n in took]
            taken.update(took)
        row["parts"] = out
        rows.append(row)
    for (name, n), ks in pieces.items():
        if sorted(ks) != list(range(1, n + 1)):
            raise SystemExit(f"{name}: the table places pieces {sorted(ks)} of {n}")
    for name, (model, nodes, params) in found.items():
        if name not in taken:
            row = next((r for r in rows if not ("over" in r or "under" in r) and any(e[1] == model for e in r["parts"])), None)
            if row is None:
                rows.append(row := {"parts": []})
            row["parts"].append((name, model, nodes, params, {"mirror": False, "flip": False, "at": None}))
            print(f"note: {name} ({model}) is in no row of the table; placed at the end of a row")
    return rows


def way_of(row):
    """The row's rule for where a net's straps go: -1 down, +1 up."""
    base = 1 if row.get("dir") == "up" else -1
    up, down = row.get("up", []), row.get("down", [])

    def way(net):
        if any(fnmatch.fnmatchcase(net, p) for p in down):
            return -1
        if any(fnmatch.fnmatchcase(net, p) for p in up):
            return 1
        return base
    return way


# The block

def draw(cell):
    table = subckts()
    spec = BLOCKS.get(cell, {})
    ports = table[cell]["ports"]
    side = {p: spec.get("ports", {}).get(p, "W") for p in ports}
    nets = spec.get("nets", {})

    def opt(net, key, default=None):
        return nets.get(net, {}).get(key, default)

    def width(net, use):
        if use == "pin":   # a MIM pin: its own width, else the trunk's
            return round(1000 * opt(net, "pin", 0)) or width(net, "trunk")
        return round(1000 * opt(net, use, 0)) or {"strap": STRAP, "track": TRACK, "trunk": TRUNK}[use]

    stacked = spec.get("local", {})   # net: the MIM whose bottom plate joins its pins by via stacks
    found, shorts = devices(cell, table)
    joined = {}   # an ideal R's two nets become one, named after a port where one is
    for a, b in shorts:
        group = joined.get(a, {a}) | joined.get(b, {b})
        for n in group:
            joined[n] = group
    name_of = {n: min(g, key=lambda m: (m not in ports, m)) for n, g in joined.items()}
    found = {k: (m, [name_of.get(n, n) for n in nodes], p) for k, (m, nodes, p) in found.items()}

    # one substrate net: two grounds that both tap the substrate are shorted. Wells may differ
    # from run to run of pmos; a dummy pmos takes the first.
    bodies, wells = {}, {}
    for kind, at in (("nmos", 3), ("pmos", 3), ("rppd", 2), ("rsil", 2)):
        seen = sorted({nodes[at] for model, nodes, _ in found.values() if model.endswith(kind)})
        if len(seen) > 1 and kind != "pmos":
            raise SystemExit(f"{cell}: {kind} bodies on several nets {seen}; one substrate net")
        bodies[kind] = seen[0] if seen else None
    for kind in ("rppd", "rsil"):
        if bodies[kind] and bodies["nmos"] and bodies[kind] != bodies["nmos"]:
            raise SystemExit(f"{cell}: {kind} body {bodies[kind]} is not the substrate net {bodies['nmos']}")

    ly = pya.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(cell)
    rows = entries(spec, found, bodies)
    gate = spec.get("gates")
    built_rows = []
    for row in rows:
        way = way_of(row)
        built = []
        for name, model, nodes, params, opts in row["parts"]:
            if "under" in row:
                opts = dict(opts, flip=True)
            if model == "gap":
                part = gap_part(nm(params["gap"] * 1e-6))
            else:
                local = (lambda w, f: (lambda net: -w(net) if f else w(net)))(way, opts["flip"])
                if model.startswith("sg13_lv"):
                    part = mos(ly, name, model, nodes, params, width, local, opts, gate)
                    wells[name] = nodes[3]
                elif model in ("rppd", "rsil") and opts.get("rot"):
                    part = resistor_turned(ly, name, model, nodes, params, local)
                elif model in ("rppd", "rsil"):
                    part = resistor(ly, name, model, nodes, params, width, local, opts)
                else:
                    part = cmim(ly, name, nodes, params, width, local, opts, stacked)
                part.device = None if name.startswith("dummy") else name
                part.nodes = nodes
                part.orient(opts["mirror"], opts["flip"])
            part.at, part.at_edge = opts["at"], None
            part.shift = nm(opts["y"][0] * 1e-6) if "y" in opts else 0   # a MIM's ':y=-2': 2 um lower
            part.pin_row = round(opts["ch"][0]) if "ch" in opts else None   # ':ch=2': pins to row 2's channel
            part.top = bool(opts.get("top"))
            if part.at and part.at[0] in "<>":
                part.at_edge, part.at = part.at[0], part.at[1:]
            built.append(part)
        if "over" in row or "under" in row:
            if any(p.kind != "cmim" for p in built if p.kind != "gap"):
                raise SystemExit(f"{cell}: only MIMs lie over the rows")
            for p in built:
                p.over = ("over", row["over"]) if "over" in row else ("under", row["under"])
        built_rows.append((row, built))
    overlays = [(row, built) for row, built in built_rows if "over" in row or "under" in row]

    # a row marked "wrap" wider than the widest other row is cut into as few rows of even width
    # as keep under it; overlays name the table's rows: over the first piece, under the last
    widths = [sum(p.box.width() for p in b) for r, b in built_rows if not ("over" in r or "under" in r or r.get("wrap"))]
    limit = max(widths, default=0)
    devrows, index, order = [], {}, []
    for row, built in built_rows:
        if "over" in row or "under" in row:
            order.append(("over", built, row))
            continue
        start = len(devrows)
        total = sum(p.box.width() for p in built)
        share = total / math.ceil(total / limit) if row.get("wrap") and limit and total > limit else None
        chunk, w = [], 0
        for p in built:
            if share and chunk and w + p.box.width() / 2 > share:
                devrows.append((row, chunk))
                chunk, w = [], 0
            chunk.append(p)
            w += p.box.width()
        devrows.append((row, chunk))
        index[len(index)] = (start, len(devrows) - 1)
        order += [("dev", r, row) for r in range(start, len(devrows))]
    for row, built in overlays:
        if "over" in row:
            row["over"] = index[row["over"]][0]
        else:
            row["under"] = index[row["under"]][1]
        for p in built:
            p.over = ("over", row["over"]) if "over" in row else ("under", row["under"])

    # ties every TIE_EVERY along a row, and after the last device of their kind; a ringed row
    # has its ring instead of ptap ties. A pmos tie goes in the well of its body's net: a run of
    # pmos on another body is another well.
    def key(p):
        return ("pmos", wells.get(p.name)) if p.kind == "pmos" else p.kind
    parts = []
    for row, built in devrows:
        way = way_of(row)
        out, run = [], {}
        height = {k: max([p.height for p in built if p.kind == k], default=0) for k in ("nmos", "pmos")}
        last = {}
        for i, p in enumerate(built):
            last[key(p)] = i
        # a ringed row has its ring; "ties": ["pmos"] leaves nmos to the ring of the row beside
        kinds = ("pmos",) if row.get("ring") else tuple(row.get("ties", ("nmos", "pmos")))
        for i, p in enumerate(built):
            k = key(p)
            if p.kind == "pmos":   # another body ends the well before
                for other in [o for o in run if o != k and isinstance(o, tuple)]:
                    run.pop(other)
            if k in run and run[k] + p.box.width() > TIE_EVERY:
                run.pop(k)
            body = wells.get(p.name, bodies.get(p.kind))
            if p.kind in kinds and k not in run:
                out.append(tie(ly, p.kind, body, height[p.kind], way))
                out[-1].well = body if p.kind == "pmos" else None
                run[k] = 0
            p.well = body if p.kind == "pmos" else None
            out.append(p)
            for o in run:
                run[o] += p.box.width()
            if i == last.get(k) and p.kind in kinds:
                out.append(tie(ly, p.kind, body, height[p.kind], way))
                out[-1].well = body if p.kind == "pmos" else None
                run.pop(k)
        if row.get("ring") and height["pmos"]:
            raise SystemExit(f"{cell}: a ringed row holds no pmos")
        parts.append(out)
    R = len(parts)
    placed = {}
    spans = {}   # a device's name: the box of all its pieces placed so far

    # x: left to right in each row, 1 um more where the well starts or ends; '@REF' centres a
    # part on REF where there is room; rows and overlays in the table's order
    def place_x(seq, x, free=False):
        well = False   # the well net of the part before (None: none)
        for p in seq:
            mine = getattr(p, "well", None)
            if well is not False and well != mine:
                x += 1000 if None in (well, mine) else 3500   # NW.b1, NBL.c between wells of two nets
            want = x - p.box.left
            if p.at:
                name, sign, shift = re.fullmatch(r"(.+?)(?:([+-])([\d.]+))?", p.at).groups()   # '@REF+1.5': 1.5 um east
                ref = spans.get(name) or (placed[name].abs_box() if name in placed else None)
                if ref is None:
                    raise SystemExit(f"{cell}: {p.name}@{p.at}: {name} is not placed before it")
                ref = ref.moved((-1 if sign == "-" else 1) * nm(float(shift or 0) * 1e-6), 0)
                at = snap(ref.center().x - p.box.center().x)
                if p.at_edge == "<":
                    at = ref.left - p.box.left
                elif p.at_edge == ">":
                    at = ref.right - p.box.right
                want = at if free else max(want, at)
            p.dx, well = want, mine
            x = max(x, p.dx + p.box.right)
            placed[p.name] = p
            if p.device:
                placed.setdefault(base_name(p.name), p)
                if base_name(p.name) != p.name:
                    spans[base_name(p.name)] = spans.get(base_name(p.name), pya.Box()) + p.abs_box()
        return x

    for what, item, row in order:
        if what == "over":
            place_x(item, 0, free=True)
        else:
            place_x(parts[item], RING + 200 if row.get("ring") else 0)
    xmin = -EDGE
    xmax = max(max(p.dx + p.box.right for p in parts[r]) + (RING + 200 if devrows[r][0].get("ring") else 0) for r in range(R))
    xmax = max([xmax] + [p.dx + p.box.right for _, b in overlays for p in b]) + EDGE

    # straps by channel (channel c lies under row c; channel R over the last row), in block x
    channel = [{} for _ in range(R + 1)]

    def add_strap(c, p, s):
        channel[c].setdefault(s["net"], []).append(dict(s, x=s["x"] + p.dx, part=p))

    stacks = []   # (row, part, strap) of a local net: a via stack up to its MIM's bottom plate
    for r, row in enumerate(parts):
        for p in row:
            for s in p.straps:
                if s["net"] in stacked:
                    stacks.append((r, p, s))
                else:
                    add_strap(r if s["dir"] < 0 else r + 1, p, s)
    for row, built in overlays:
        r = row.get("over", row.get("under"))
        for p in built:
            for s in p.straps:
                add_strap(index[p.pin_row][0] if p.pin_row is not None else r if "over" in row else r + 1, p, s)

    # a ringed row's ring: its two ends strap down to the substrate net's track below the row
    rings = {}
    for r, (row, _) in enumerate(devrows):
        if row.get("ring"):
            x0 = min(p.dx + p.box.left for p in parts[r]) - 200
            x1 = max(p.dx + p.box.right for p in parts[r]) + 200
            rings[r] = (x0, x1)
            sub = bodies["nmos"]
            d = way_of(row)(sub)
            for xs in (x0 - RING // 2, x1 + RING // 2):
                channel[r if d < 0 else r + 1].setdefault(sub, []).append(
                    {"net": sub, "x": xs, "lo": 0, "hi": 0, "width": 500, "layer": "Metal2",
                     "vias": {}, "pin": "tie", "dir": d, "part": None, "ring": True})

    # trunks, lanes and heights, again while a MIM's strap turns out to cross more rows and
    # channels than the trunks were kept clear of. Trunks on Metal4, clear of each other and of
    # the MIM straps; levels: 2c channel c, 2r+1 row r
    top_level = 2 * R
    reach = {}
    for rounds in range(6):
        blocked = []
        for c, ch in enumerate(channel):
            for ss in ch.values():
                for s in ss:
                    if s["layer"] == "Metal4":
                        lv = reach.get(id(s)) or ((2 * c, 2 * c + 1) if s["dir"] < 0 else (2 * c - 1, 2 * c))
                        blocked.append((s["x"] - s["width"] // 2, s["x"] + s["width"] // 2, *lv, s["net"]))
        trunks = {}

        def at_part(target):
            """A place in x: a number (nm), or on a part: "XM1", "XM1+3.5" or "XM1-2" (um)."""
            if not isinstance(target, str):
                return target
            ref, sign, shift = re.fullmatch(r"(.+?)(?:([+-])([\d.]+))?", target).groups()
            box = spans.get(ref) or placed[ref].abs_box()
            return box.center().x + (-1 if sign == "-" else 1) * nm(float(shift or 0) * 1e-6)

        def find_x(net, target, w, lo, hi):
            def clash(x, b_x0, b_x1, b_net):   # a shape of the same net may overlap, not come near
                near = x - w // 2 < b_x1 + gap(w, b_x1 - b_x0) and x + w // 2 > b_x0 - gap(w, b_x1 - b_x0)
                return near and (b_net != net or not (x - w // 2 < b_x1 and x + w // 2 > b_x0))
            for step in range(8000):
                x = snap(target + (step + 1) // 2 * 100 * (1 if step % 2 else -1))
                if xmin + w < x < xmax - w and not any(
                        lo <= b_hi and b_lo <= hi and clash(x, b_x0, b_x1, b_net) for b_x0, b_x1, b_lo, b_hi, b_net in blocked):
                    return x
            raise SystemExit(f"{cell}: no room for the trunk of {net}")

        for row, built in overlays:   # no trunk under the bottom plates named in "clear", at the levels they cover
            for p in built:
                if p.device and any(fnmatch.fnmatchcase(base_name(p.name), pat) for pat in spec.get("clear", [])):
                    lv = getattr(p, "levels", None)   # known from the round before
                    if lv:
                        blocked.append((p.dx + p.box.left + 500, p.dx + p.box.right - 500, *lv, None))
        for r, p, s in stacks:   # the stacks' Metal4 pads
            blocked.append((p.dx + s["x"] - max(s["width"] // 2, 310), p.dx + s["x"] + max(s["width"] // 2, 310), 2 * r + 1, 2 * r + 1, s["net"]))
        for net in sorted({n for ch in channel for n in ch}, key=lambda n: (-opt(n, "trunks", 1), -sum(n in ch for ch in channel), n)):
            chs = [c for c, ch in enumerate(channel) if net in ch]
            if len(chs) < 2 and side.get(net) not in ("N", "S"):
                continue
            lo = -1 if side.get(net) == "S" else 2 * chs[0]
            hi = top_level + 1 if side.get(net) == "N" else 2 * chs[-1]
            w = width(net, "trunk")
            xs = sorted(s["x"] for c in chs for s in channel[c][net])
            count = opt(net, "trunks", 1)
            targets = [xs[len(xs) // 2]] if count == 1 else [xs[0] + (xs[-1] - xs[0]) * (i + 0.5) / count for i in range(count)]
            for target in opt(net, "trunk_at", None) or targets:
                x = find_x(net, at_part(target), w, lo, hi)
                trunks.setdefault(net, []).append({"x": x, "width": w, "lo": lo, "hi": hi})
                blocked.append((x - w // 2, x + w // 2, lo, hi, net))
            edge = opt(net, "edge_trunks", 0)   # short ones from the edge to the nearest channel
            if edge and side.get(net) in ("N", "S"):
                c = chs[0] if side[net] == "S" else chs[-1]
                lo, hi = (-1, 2 * c) if side[net] == "S" else (2 * c, top_level + 1)
                xs = sorted(s["x"] for s in channel[c][net])
                spots = edge if isinstance(edge, list) else [xs[0] + (xs[-1] - xs[0]) * (i + 0.5) / edge for i in range(edge)]
                for target in spots:   # a count spread over the straps, or a list of places
                    x = find_x(net, at_part(target), w, lo, hi)
                    trunks.setdefault(net, []).append({"x": x, "width": w, "lo": lo, "hi": hi, "edge": True})
                    blocked.append((x - w // 2, x + w // 2, lo, hi, net))

        # tracks: one a net a channel, packed into lanes by the left-edge rule under vertical
        # constraints: where a strap rising from the row below meets, in x, another net's strap
        # falling from the row above, the first net's track lies lower. Nets whose straps come from
        # below are tried first, those from above last.
        port_channel = {n: max(range(len(channel)), key=lambda c: (len(channel[c].get(n, [])), -c)) for n in ports}
        lanes = []
        for c, ch in enumerate(channel):
            items = {}
            for net, ss in ch.items():
                x0 = min(s["x"] - s["width"] // 2 for s in ss)
                x1 = max(s["x"] + s["width"] // 2 for s in ss)
                # the track reaches the edge trunks that end in this channel, the nearest of the
                # main trunks (each spans all the net's channels), and all of these in the net's
                # top channel, which so joins them
                through = [t for t in trunks.get(net, []) if t["lo"] <= 2 * c <= t["hi"]]
                main = [t for t in through if not t.get("edge")]
                reach_ = [t for t in through if t.get("edge")]
                if c == max(k for k, ch_ in enumerate(channel) if net in ch_):
                    reach_ += main
                elif main:
                    reach_.append(min(main, key=lambda t: abs(t["x"] - (x0 + x1) / 2)))
                for t in reach_:
                    x0, x1 = min(x0, t["x"] - t["width"] // 2), max(x1, t["x"] + t["width"] // 2)
                if port_channel.get(net) == c and side[net] in ("W", "E") and not opt(net, "tm1"):
                    x0, x1 = (xmin, x1) if side[net] == "W" else (x0, xmax)
                if x1 - x0 < 800:   # M3.d: 0.144 um2 at least
                    x0, x1 = snap((x0 + x1) / 2 - 400), snap((x0 + x1) / 2 + 400)
                above = sum(s["dir"] < 0 for s in ss) / len(ss)
                side_ = opt(net, "lane", None)   # "near": the lane next to the row most of its straps come from
                if side_ == "near":
                    side_ = "top" if above > 0.5 else "low"
                key = {"low": 0, "high": 4}.get(side_, 1 if above < 0.34 else 3 if above > 0.66 else 2)
                items[net] = {"net": net, "x0": x0, "x1": x1, "width": width(net, "track"), "key": key, "top": side_ == "top"}
            below = {}
            for net, ss in ch.items():
                for s in ss:
                    if s["dir"] > 0:
                        below.setdefault(s["layer"], []).append((s["x"] - s["width"] // 2, s["x"] + s["width"] // 2, net))
            under = {n: set() for n in items}   # net: nets whose tracks must lie lower
            for net, ss in ch.items():
                for s in ss:
                    if s["dir"] < 0:
                        a0, a1 = s["x"] - s["width"] // 2, s["x"] + s["width"] // 2
                        for b0, b1, other in below.get(s["layer"], []):
                            if other != net and b0 < a1 + 250 and b1 > a0 - 250:
                                under[net].add(other)
            packed, done = [], {}
            todo = sorted(items.values(), key=lambda i: (i["key"], i["x0"], i["net"]))
            while todo:
                lane = []
                # a net with "lane": "top" waits for the others, so that its track lies highest
                waits = [{i["net"] for i in todo if i["top"] and any(not o["top"] for o in todo)}, set()]
                for skip in waits:
                    for item in todo:
                        if item["net"] not in skip and all(n in done for n in under[item["net"]]) and all(
                                o["x1"] + gap(o["width"], item["width"]) <= item["x0"] or item["x1"] + gap(o["width"], item["width"]) <= o["x0"]
                                for o in lane):
                            lane.append(item)
                    if lane:
                        break
                if not lane:
                    left = sorted(i["net"] for i in todo)
                    raise SystemExit(f"{cell}: channel {c}: the straps of {', '.join(left)} cross each other both ways; move a part")
                for item in lane:
                    done[item["net"]] = len(packed)
                todo = [i for i in todo if i["net"] not in done]
                packed.append(sorted(lane, key=lambda i: i["x0"]))
            lanes.append(packed)

        # y: from the bottom, each channel and then its row (a ringed row inside its ring); then the
        # overlays, each MIM as low (over) or as high (under) as the MIMs placed before it allow. A
        # row whose hanging MIMs would meet those standing below grows at its top, and all is placed
        # again.
        lift, push = [0] * R, [0] * (R + 1)
        for attempt in range(20):
            y, track, row_y, chan_y = EDGE, {}, [], []
            for c in range(R + 1):
                y += push[c]   # a row marked "above" starts, with its channel, over the MIMs it names
                c0 = y
                y += 400
                w = 0
                pad = 0
                for k, lane in enumerate(lanes[c]):   # a net's "space" keeps the lanes beside away from its track
                    w = max(i["width"] for i in lane)
                    more = max(round(1000 * opt(i["net"], "space", 0)) for i in lane)
                    y += max(pad, more) if k else 0
                    for item in lane:
                        item["y"] = y + w // 2
                        item["c"] = c
                        track[(c, item["net"])] = item
                    y += w + gap(w, w)
                    pad = more
                y += 400 - gap(w, w) if lanes[c] else 0
                chan_y.append((c0, y))
                if c == R:
                    break
                ring = RING + 200 if devrows[c][0].get("ring") else 0
                base = y
                y += ring
                tall = max(p.box.height() for p in parts[c])
                for p in parts[c]:   # ':top' aligns a part with the row's top
                    p.dy = y - p.box.bottom + (tall - p.box.height() if getattr(p, "top", False) else 0)
                y += tall + ring + lift[c]
                row_y.append((base, y))
            ymin, ymax = 0, y + EDGE
            laid, short, meets = [], 0, None
            # from the lowest row up (the table may name a MIM before those under it)
            for row, built in sorted(overlays, key=lambda rb: ("under" in rb[0], rb[0].get("over", 0))):
                for p in built:
                    if p.kind == "gap":
                        continue
                    b = p.box
                    x0, x1 = p.dx + b.left, p.dx + b.right
                    if "over" in row:
                        y0 = row_y[row["over"]][0]
                        for q in laid:
                            if q.over[0] == "over" and q.abs_box().left < x1 and q.abs_box().right > x0:
                                y0 = max(y0, q.abs_box().top + 600)   # TM1.b between their TopMetal1
                        p.dy = y0 - b.bottom + p.shift
                    else:
                        y1 = row_y[row["under"]][1]
                        for q in laid:
                            if q.over[0] == "under" and q.abs_box().left < x1 and q.abs_box().right > x0:
                                y1 = min(y1, q.abs_box().bottom)
                        p.dy = y1 - b.top + p.shift
                    for q in laid:
                        if q.abs_box().overlaps(p.abs_box()):
                            if q.over[0] == "over" and p.over[0] == "under":
                                short = max(short, q.abs_box().top - p.abs_box().bottom)
                            else:
                                meets = meets or f"{cell}: {p.name} over the rows meets {q.name}"
                    for r, row_parts in enumerate(parts):
                        for q in row_parts:
                            if q.kind == "cmim" and q.abs_box().overlaps(p.abs_box()):
                                meets = meets or f"{cell}: {p.name} over the rows meets {q.name}"
                    laid.append(p)
                    ymax = max(ymax, p.abs_box().top + EDGE)
            pushed = False
            for c, (row, _) in enumerate(devrows):
                tops = [q.abs_box().top for q in laid if base_name(q.name) in row.get("above", [])]
                if tops and max(tops) + 600 > chan_y[c][0]:
                    push[c] += snap(max(tops) + 600 - chan_y[c][0])
                    pushed = True
            if meets and not pushed:
                raise SystemExit(meets)
            if not short and not pushed:
                break
            if short:
                lift[min(row["under"] for row, _ in overlays if "under" in row)] += snap(short)
        else:
            raise SystemExit(f"{cell}: the MIMs over the rows do not fit")

        def level(v):
            for c, (a, b) in enumerate(chan_y):
                if a <= v <= b:
                    return 2 * c
            for r, (a, b) in enumerate(row_y):
                if a <= v <= b:
                    return 2 * r + 1
            return top_level
        now = {}
        for c, ch in enumerate(channel):
            for ss in ch.values():
                for s in ss:
                    if s["layer"] == "Metal4" and s["part"] is not None:
                        end_y = (s["hi"] if s["dir"] < 0 else s["lo"]) + s["part"].dy
                        ty = track[(c, s["net"])]["y"]
                        now[id(s)] = (level(min(ty, end_y)), level(max(ty, end_y)))
        covers = {}   # the levels each MIM's plate covers, for "clear"
        for row, built in overlays:
            for p in built:
                if p.device:
                    m5 = p.m5.transformed(p.trans).moved(p.dx, p.dy).enlarged(0, -1000)   # a plate's edge just over a channel leaves it
                    covers[p.name] = (level(m5.bottom), level(m5.top))
        same = all(getattr(p, "levels", None) == covers.get(p.name) for _, built in overlays for p in built if p.device)
        for _, built in overlays:
            for p in built:
                if p.device:
                    p.levels = covers[p.name]
        if same and all(reach.get(k, (99, -1))[0] <= v[0] and v[1] <= reach.get(k, (99, -1))[1] for k, v in now.items()):
            break
        reach = {k: (min(v[0], reach.get(k, v)[0]), max(v[1], reach.get(k, v)[1])) for k, v in now.items()}
    else:
        raise SystemExit(f"{cell}: the trunks find no places clear of the MIM straps")

    for c, ch in enumerate(channel):
        for ss in ch.values():
            for s in ss:
                if s["part"] is not None:
                    s["lo"] += s["part"].dy
                    s["hi"] += s["part"].dy

    # TopMetal1 bar taps (opt tm1): a via stack down to the net's track over each device that
    # hangs on it, in the widest stretch of its lane clear of other Metal4, the track grown to it
    taps_of = {}
    for net in ports:
        if not opt(net, "tm1"):
            continue
        c = port_channel[net]
        item = track[(c, net)]
        lane = next(ln for ln in lanes[c] if item in ln)
        lim0 = max([o["x1"] + gap(o["width"], item["width"]) for o in lane if o is not item and o["x1"] <= item["x0"]], default=xmin)
        lim1 = min([o["x0"] - gap(o["width"], item["width"]) for o in lane if o is not item and o["x0"] >= item["x1"]], default=xmax)
        busy = [(b[0] - 600, b[1] + 600) for b in blocked if b[2] <= 2 * c <= b[3] and b[4] != net]
        busy += [(s["x"] - s["width"] // 2 - 600, s["x"] + s["width"] // 2 + 600)
                 for n_, ss in channel[c].items() if n_ != net for s in ss if s["layer"] == "Metal4"]
        devs = {}
        for s in channel[c][net]:
            if s["part"] is not None and s["part"].kind != "cmim":
                devs.setdefault(s["part"].name, []).append(s)
        taps_of[net] = []
        for name, ss in devs.items():
            a0 = min(s["x"] - s["width"] // 2 for s in ss)
            b0 = max(s["x"] + s["width"] // 2 for s in ss)
            free = [(max(lim0, a0 - 8000), min(lim1, b0 + 8000))]
            for u, v in busy:
                free = [piece for f0, f1 in free for piece in ((f0, min(f1, u)), (max(f0, v), f1)) if piece[1] - piece[0] > 0]
            free = [(max(f0, a0 - 3000), min(f1, b0 + 3000)) for f0, f1 in free]
            free = [f for f in free if f[1] - f[0] >= 2000]
            if not free:
                print(f"note: no room for a TopMetal1 tap of {net} over {name}")
                continue
            a, b = max(free, key=lambda f: (min(f[1], b0) - max(f[0], a0), f[1] - f[0]))
            taps_of[net].append((snap(a), snap(b)))
            item["x0"], item["x1"] = min(item["x0"], snap(a)), max(item["x1"], snap(b))

    # drawing, and the report of each net's routes and vias
    layer = {name: ly.layer(*gds) for name, gds in LAYER.items()}
    report = {}
    graph = Graph()

    def route(net, use, name, box, vias, kind=None):
        entry = report.setdefault(net, {"routes": [], "vias": {}})
        for via, n in vias.items():
            entry["vias"][via] = entry["vias"].get(via, 0) + n
        if use:
            top.shapes(layer[name]).insert(box)
            long, short = max(box.width(), box.height()), min(box.width(), box.height())
            entry["routes"].append({"use": use, "kind": kind or use, "layer": name,
                                    "box_um": [v / 1000 for v in (box.left, box.bottom, box.right, box.top)],
                                    "length_um": long / 1000, "width_um": short / 1000, "squares": round(long / short, 2)})

    laid_cuts = {}   # layer: {grid cell: cut}; arrays of one net that meet keep their pitch

    def clear_of(name, cut, pitch=410):
        cells = laid_cuts.setdefault(name, {})
        gx, gy = cut.left // 1000, cut.bottom // 1000
        near = [o for i in (-1, 0, 1) for j in (-1, 0, 1) for o in cells.get((gx + i, gy + j), [])]
        wide = pitch + 70 if pitch == 410 else pitch   # 0.29 um along x next to another array
        if any(abs(cut.left - o.left) < wide and abs(cut.bottom - o.bottom) < pitch for o in near):
            return False
        cells.setdefault((gx, gy), []).append(cut)
        return True

    def via_array(name, box, **how):
        found = [c for c in cuts(box, **how) if clear_of(name, c, how.get("size", 190) + how.get("space", 220))]
        for c in found:
            top.shapes(layer[name]).insert(c)
        return len(found)

    for row in parts:
        for p in row:
            if p.cell is None:
                continue
            t = pya.Trans(p.dx, p.dy)
            top.insert(pya.CellInstArray(p.cell.cell_index(), t * p.trans))
            for c, tr in getattr(p, "extra", []):
                top.insert(pya.CellInstArray(c.cell_index(), t * p.trans * tr))
            for name, box in p.shapes:
                top.shapes(layer[name]).insert(box.transformed(t))
        run = []   # NWell over each run of pmos and ntap1 on one net, covering their own wells (NW.b) and gate bars
        for p in row + [None]:
            if p is not None and getattr(p, "well", None) and (not run or run[-1].well == p.well):
                run.append(p)
                continue
            if run:
                box = pya.Box()
                for q in run:
                    box += q.cell.bbox().transformed(pya.Trans(q.dx, q.dy) * q.trans)
                    box += q.abs_box().enlarged(0, -200)
                top.shapes(layer["NWell"]).insert(box)
                run = [p] if p is not None and getattr(p, "well", None) else []
    for p in laid:
        t = pya.Trans(p.dx, p.dy)
        top.insert(pya.CellInstArray(p.cell.cell_index(), t * p.trans))
        for name, box in p.shapes:
            top.shapes(layer[name]).insert(box.transformed(t))

    # local nets: each pin (a gate feed's Via1 pad, a resistor's head) climbs on a stack of
    # Metal2 to Metal4 pads straight up into its MIM's bottom plate, which lies over it
    for r, p, s in stacks:
        net = s["net"]
        mim = placed.get(stacked[net])
        if mim is None or mim.kind != "cmim":
            raise SystemExit(f"{cell}: local net {net}: {stacked[net]} is no MIM of the table")
        plate = mim.m5.transformed(mim.trans).moved(mim.dx, mim.dy)
        x, y0, y1 = p.dx + s["x"], p.dy + s["lo"], p.dy + s["hi"]
        hw, hh = max(s["width"] // 2, 310), max((y1 - y0) // 2, 310)
        pad = pya.Box(x - hw, snap((y0 + y1) / 2 - hh), x + hw, snap((y0 + y1) / 2 + hh))
        if s["pin"] == "gate" and net in spec.get("tall", []):   # the pads reach along the fingers: more cuts
            act = p.active.transformed(p.trans).moved(p.dx, p.dy)
            pad = pya.Box(pad.left, min(pad.bottom, max(act.bottom, plate.bottom + 200)),
                          pad.right, max(pad.top, min(act.top, plate.top - 200)))
        if not pad.inside(plate.enlarged(-200, -200)):
            raise SystemExit(f"{cell}: {p.name}'s {net} pin at ({x / 1000:g}, {y0 / 1000:g}) um is not under {mim.name}'s plate")
        n = {}
        for metal, via in (("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4")):
            top.shapes(layer[metal]).insert(pad)
            n[via] = via_array(via, pad)
        route(net, "stack", "Metal2", pad, {"Via1": s["vias"].get("Via1", 0), **n})
        graph.stack(net, p, s, x, mim, n)

    # rings: ptap1 sides round a ringed row, joined on Metal1; Via1 wherever a strap of the
    # substrate net crosses them, and a strap from each end down to the row's channel
    ring_boxes = {}
    for r, (x0, x1) in rings.items():
        sub = bodies["nmos"]
        y0, y1 = row_y[r]
        sides = [pya.Box(x0 - RING, y0, x0, y1), pya.Box(x1, y0, x1 + RING, y1),
                 pya.Box(x0, y0, x1, y0 + RING), pya.Box(x0, y1 - RING, x1, y1)]
        for b in sides:
            c = ly.create_cell("ptap1", "SG13_dev", {"w": um(b.width()), "l": um(b.height())})
            top.insert(pya.CellInstArray(c.cell_index(), pya.Trans(b.left, b.bottom)))
        metal = [b.enlarged(-140, -140) for b in sides]
        metal += [pya.Box(x0 - RING + 140, y0 + 140, x0 + 150, y0 + RING - 140), pya.Box(x1 - 150, y0 + 140, x1 + RING - 140, y0 + RING - 140),
                  pya.Box(x0 - RING + 140, y1 - RING + 140, x0 + 150, y1 - 140), pya.Box(x1 - 150, y1 - RING + 140, x1 + RING - 140, y1 - 140)]
        for b in metal:
            top.shapes(layer["Metal1"]).insert(b)
        ring_boxes[r] = (sub, metal[:4])
        for s in channel[r].get(sub, []) + channel[r + 1].get(sub, []):
            if s.get("ring") and s["x"] in (x0 - RING // 2, x1 + RING // 2):
                s["lo"], s["hi"] = y0 + 140, y1 - 140
                s["ring_via"] = pya.Box(s["x"] - 250, y0 + 140, s["x"] + 250, y1 - 140)

    for c, ch in enumerate(channel):
        for net, ss in ch.items():
            item = track[(c, net)]
            ty, tw = item["y"], item["width"]
            band = pya.Box(xmin, ty - tw // 2, xmax, ty + tw // 2)
            shapes = {}   # layer: [(strap, box)]; a net's straps closer than a space are joined
            for s in ss:
                half = s["width"] // 2
                box = pya.Box(s["x"] - half, ty - tw // 2, s["x"] + half, s["hi"]) if s["dir"] < 0 else \
                    pya.Box(s["x"] - half, s["lo"], s["x"] + half, ty + tw // 2)
                shapes.setdefault(s["layer"], []).append((s, box))
            for name, got in shapes.items():
                via = "Via2" if name == "Metal2" else "Via3"
                boxes_x = sorted((b for _, b in got), key=lambda b: b.left)
                for a_, b_ in zip(boxes_x, boxes_x[1:]):   # a notch under a space: filled
                    y0_, y1_ = max(a_.bottom, b_.bottom), min(a_.top, b_.top)
                    if 0 < b_.left - a_.right < 300 and y1_ > y0_:
                        top.shapes(layer[name]).insert(pya.Box(a_.right, y0_, b_.left, y1_))
                placed_cuts = []
                for _, b_ in sorted(got, key=lambda t: -t[1].width()):
                    for cut in cuts(b_ & band):
                        if clear_of(via, cut):
                            placed_cuts.append(cut)
                for cut in placed_cuts:
                    top.shapes(layer[via]).insert(cut)
                for s, box in got:
                    n = sum(1 for cut in placed_cuts if box.contains(cut.center()))
                    vias = dict(s["vias"])
                    if "ring_via" in s:
                        vias["Via1"] = via_array("Via1", s["ring_via"])
                    for r, (sub, sides) in ring_boxes.items():   # crossing a ring of its own net
                        if net == sub and "ring_via" not in s and name == "Metal2":
                            for side_box in sides[2:]:
                                hit = box & side_box
                                if not hit.empty() and hit.width() >= 190:
                                    vias["Via1"] = vias.get("Via1", 0) + via_array("Via1", hit)
                    route(net, "strap", name, box, {**vias, via: n})
                    graph.strap(net, c, s, box, via, n, ty, tw)
            route(net, "track", "Metal3", pya.Box(item["x0"], ty - tw // 2, item["x1"], ty + tw // 2), {})
            graph.track(net, c, item)
    for net, ts in trunks.items():
        for k, t in enumerate(ts):
            x0, x1 = t["x"] - t["width"] // 2, t["x"] + t["width"] // 2
            ys = [track[(c, net)] for c in range(len(channel)) if (c, net) in track and t["lo"] <= 2 * c <= t["hi"]]
            ys = [i for i in ys if i["x0"] <= x0 and x1 <= i["x1"]]   # the tracks that reach it
            t["y0"] = ymin if t["lo"] < 0 else min(i["y"] - i["width"] // 2 for i in ys)
            t["y1"] = ymax if t["hi"] > top_level else max(i["y"] + i["width"] // 2 for i in ys)
            n = 0
            for i in ys:
                m = via_array("Via3", pya.Box(x0, i["y"] - i["width"] // 2, x1, i["y"] + i["width"] // 2))
                graph.crossing(net, k, t, i, m)
                n += m
            route(net, "trunk", "Metal4", pya.Box(x0, t["y0"], x1, t["y1"]), {"Via3": n})
            t["k"] = k

    # a TopMetal1 port bar (opt tm1): from the west edge over the net's track in its port channel,
    # with via stacks down to the track where devices hang on it, and narrow stubs up to the plates
    # of its MIMs over the rows (neighbours on the net joined plate to plate)
    for net in ports:
        w_tm1 = round(1000 * opt(net, "tm1", 0))
        if not w_tm1:
            continue
        mims = [p for p in laid if p.nodes[0] == net]
        c = port_channel[net]
        item = track[(c, net)]
        floor_tm1 = min([p.abs_box().bottom + 300 for p in laid] + [ymax]) - TM1_GAP   # under every MIM's TopMetal1
        yb = min(floor_tm1, max(item["y"] + w_tm1 // 2, ymin + 300 + w_tm1))
        ya = yb - w_tm1
        taps = taps_of[net]
        standing = [p for p in mims if not any(q is not p and q.nodes[0] != net and q.abs_box().left < p.abs_box().right
                                                and q.abs_box().right > p.abs_box().left and q.abs_box().top <= p.abs_box().bottom
                                                for q in laid)]
        standing.sort(key=lambda p: p.abs_box().left)
        plates = {p.name: p.plate.transformed(p.trans).moved(p.dx, p.dy) for p in mims}
        stubbed, bridged = [], []
        for p in standing:   # a neighbour on the net, with no MIM between: plate to plate
            left = [q for q in stubbed if plates[q.name].right < plates[p.name].left]
            q = left[-1] if left else None
            if q is not None and not any(o.abs_box().left < plates[p.name].left and o.abs_box().right > plates[q.name].right
                                         and o not in (p, q) and o.abs_box().top > p.abs_box().bottom for o in laid):
                bridged.append((q, p))
            stubbed.append(p)
        first = {q for _, q in bridged}
        stubs = [p for p in standing if p not in first]
        bar_x1 = max([plates[p.name].left + w_tm1 for p in stubs] + [b for _, b in taps])
        bar = pya.Box(xmin, ya, bar_x1, yb)
        route(net, "port", "TopMetal1", bar, {}, "bar")
        graph.bar(net, bar)
        for p in stubs:
            plate = plates[p.name]
            stub = pya.Box(plate.left, yb - 100, plate.left + w_tm1, plate.bottom)
            route(net, "strap", "TopMetal1", stub, {}, "stub")
            graph.stub(net, p, stub)
        for q, p in bridged:
            a_, b_ = plates[q.name], plates[p.name]
            y0_ = max(q.abs_box().bottom, p.abs_box().bottom) + 300
            bridge = pya.Box(a_.right - 100, y0_, b_.left + 100, min(a_.bottom, b_.bottom) + 100)
            route(net, "track", "TopMetal1", bridge, {}, "bridge")
            graph.wire(net, f"P:{q.name}:top", f"P:{p.name}:top", "TopMetal1", bridge.width(), bridge.height())
            graph.pins.setdefault(net, {}).setdefault(p.name, [f"P:{p.name}:top"])
        for p in mims:   # a MIM standing on another is reached by its pins alone
            if p not in standing and not any(s_["pin"] == "top" for s_ in p.straps):
                raise SystemExit(f"{cell}: {p.name} stands on another MIM: give it a top pin (no ':nt')")
        for a, b in taps:
            ty0, ty1 = item["y"] - item["width"] // 2, item["y"] + item["width"] // 2
            m4 = pya.Box(a, min(ty0, ya), b, max(ty1, yb))
            n3 = via_array("Via3", pya.Box(a, ty0, b, ty1))
            m5 = pya.Box(a, ya, b, yb)
            top.shapes(layer["Metal5"]).insert(m5)
            n4 = via_array("Via4", m5)
            nt = via_array("TopVia1", m5.enlarged(-420, -420), size=420, space=420, margin=0)
            route(net, "trunk", "Metal4", m4, {"Via3": n3, "Via4": n4, "TopVia1": nt}, "tap")
            graph.tap(net, c, item, (a + b) // 2, m4, n3, n4, nt, ya, yb)

    # ports: a pin shape and a label on the route's metal, at the edge
    for net in ports:
        pins = []
        if opt(net, "tm1"):
            b = next(r for r in report[net]["routes"] if r["kind"] == "bar")["box_um"]
            pins.append((pya.Box(xmin, round(b[1] * 1000), xmin + 500, round(b[3] * 1000)), 126))
            graph.port(net, graph.point(net, "B", xmin))
        elif side[net] in ("N", "S"):
            if net not in trunks:
                raise SystemExit(f"{cell}: {net} has no trunk to its {side[net]} port")
            for k, t in enumerate(trunks[net]):
                y = t["y1"] - 500 if side[net] == "N" else t["y0"]
                pins.append((pya.Box(t["x"] - t["width"] // 2, y, t["x"] + t["width"] // 2, y + 500), 50))
                graph.port(net, graph.point(net, f"K{k}", t["y1"] if side[net] == "N" else t["y0"], "Metal4", t["width"]))
        else:
            item = track[(port_channel[net], net)]
            x = xmin if side[net] == "W" else xmax - 500
            pins.append((pya.Box(x, item["y"] - item["width"] // 2, x + 500, item["y"] + item["width"] // 2), 30))
            graph.port(net, graph.point(net, f"T{port_channel[net]}", xmin if side[net] == "W" else xmax, "Metal3", item["width"]))
        for box, metal in pins:
            top.shapes(ly.layer(metal, 2)).insert(box)
            top.shapes(ly.layer(metal, 25)).insert(pya.Text(net, pya.Trans(box.center().x, box.center().y)))
        report.setdefault(net, {"routes": [], "vias": {}})["port_um"] = [[b.center().x / 1000, b.center().y / 1000] for b, _ in pins]

    asks = {}   # nets the netlist joins (gnd_cs to gnd, x to rfin) pool their groups
    for net, ask in spec.get("resistance", {}).items():
        mine = asks.setdefault((name_of.get(net, net), ask.get("from", "port")), [])
        mine += [g for g in ask["to"] if g not in mine]
    for (net, source), groups in asks.items():
        if net in report:
            report[net]["resistance"] = graph.resistance(net, {"from": source, "to": groups})
            report[net]["network"] = graph.export(net)
    plan = [[(p.name, round((p.dx + p.box.left) / 1000, 1), round((p.dx + p.box.right) / 1000, 1)) for p in row if p.device]
            for row in parts] + [[(p.name, round((p.dx + p.box.left) / 1000, 1), round((p.dx + p.box.right) / 1000, 1),
                                   round((p.dy + p.box.bottom) / 1000, 1), round((p.dy + p.box.top) / 1000, 1)) for p in laid]]
    report["_plan"] = {"rows_um": [[round(a / 1000, 1), round(b / 1000, 1)] for a, b in row_y], "parts": plan,
                       "trunks": {n: [(round(t["x"] / 1000, 1), t["width"] / 1000, t["lo"], t["hi"]) for t in ts] for n, ts in trunks.items()},
                       "lanes": [[[(i["net"], round(i["x0"] / 1000), round(i["x1"] / 1000), i["width"] / 1000) for i in lane] for lane in ch] for ch in lanes]}
    return ly, report, (xmin, ymin, xmax, ymax)


# Route resistance: each net's drawn routes as a resistor network (segments between the points
# where straps, trunks, taps and ports meet; via arrays as their cuts in parallel) from its port
# to the device pins (Via1 on a stripe or a head, a MIM's plate; the device's own contacts and
# Metal1 are the device's). A group's resistance is the power-equivalent one: the network's
# dissipation when a unit current leaves the port and splits equally among the group's pins.

class Graph:
    def __init__(self):
        self.edges = {}    # net: [(a, b, ohms, what)]
        self.pins = {}     # net: {device: [node]}
        self.ports = {}    # net: [node]
        self.lines = {}    # (net, name): (layer, width, horizontal, {position})
        self.done = set()

    def _add(self, net, a, b, ohms, what):
        self.edges.setdefault(net, []).append((a, b, ohms, what))

    def wire(self, net, a, b, layer, length, width):
        length = max(length, 1)
        self._add(net, a, b, SHEET[layer] * length / width, {"layer": layer, "length_um": round(length / 1000, 3), "width_um": width / 1000})

    def via(self, net, a, b, name, n):
        if n:
            self._add(net, a, b, CUT[name] / n, {"via": name, "cuts": n})

    def point(self, net, line, at, layer=None, width=None):
        """A node on a straight route (a track, a trunk, the bar), at a position along it."""
        key = (net, line)
        if key not in self.lines:
            self.lines[key] = [layer, width, set()]
        self.lines[key][2].add(at)
        return f"{line}:{at}"

    def track(self, net, c, item):
        self.point(net, f"T{c}", item["x0"], "Metal3", item["width"])

    def strap(self, net, c, s, box, via, n, ty, tw):
        at = self.point(net, f"T{c}", s["x"], "Metal3", tw)
        mid = f"S{id(s)}"
        self.via(net, at, mid, via, n)
        p = s["part"]
        pin_y = (s["lo"] + s["hi"]) / 2 if s["pin"] in ("sd", "head", "tie") else (s["hi"] if s["dir"] < 0 else s["lo"])
        length = abs(pin_y - ty)
        if p is None or p.device is None:
            self.wire(net, mid, f"X{id(s)}", s["layer"], length, s["width"])
            return
        if s["pin"] in ("top", "bottom"):
            end = f"P:{p.name}:{s['pin']}"
            self.wire(net, mid, f"I{id(s)}", "Metal4", length, s["width"])
            if s["pin"] == "top":
                self.via(net, f"I{id(s)}", f"J{id(s)}", "Via4", s["vias"]["Via4"])
                self.via(net, f"J{id(s)}", end, "TopVia1", s["vias"]["TopVia1"])
            else:
                self.via(net, f"I{id(s)}", end, "Via4", s["vias"]["Via4"])
        else:
            end = f"P:{p.name}:{s['pin']}:{s['x']}"
            self.wire(net, mid, f"I{id(s)}", s["layer"], length, s["width"])
            self.via(net, f"I{id(s)}", end, "Via1", s["vias"].get("Via1", 0))
        self.pins.setdefault(net, {}).setdefault(p.name, [])
        if end not in self.pins[net][p.name]:
            self.pins[net][p.name].append(end)

    def stack(self, net, p, s, x, mim, n):
        pin, end = f"P:{p.name}:{s['pin']}:{x}", f"P:{mim.name}:bottom"
        self.via(net, pin, f"Q2:{id(s)}", "Via1", s["vias"].get("Via1", 0))
        self.via(net, f"Q2:{id(s)}", f"Q3:{id(s)}", "Via2", n["Via2"])
        self.via(net, f"Q3:{id(s)}", f"Q4:{id(s)}", "Via3", n["Via3"])
        self.via(net, f"Q4:{id(s)}", end, "Via4", n["Via4"])
        for name, node in ((p.name, pin), (mim.name, end)):
            self.pins.setdefault(net, {}).setdefault(name, [])
            if node not in self.pins[net][name]:
                self.pins[net][name].append(node)

    def crossing(self, net, k, t, item, n):
        a = self.point(net, f"T{item['c']}", t["x"], "Metal3", item["width"])
        b = self.point(net, f"K{k}", item["y"], "Metal4", t["width"])
        self.via(net, a, b, "Via3", n)

    def bar(self, net, box):
        self.point(net, "B", box.left, "TopMetal1", box.height())

    def stub(self, net, p, box):
        at = self.point(net, "B", box.center().x)
        end = f"P:{p.name}:top"
        self.wire(net, at, end, "TopMetal1", box.height() / 2, box.width())
        self.pins.setdefault(net, {}).setdefault(p.name, [])
        if end not in self.pins[net][p.name]:
            self.pins[net][p.name].append(end)

    def tap(self, net, c, item, x, m4, n3, n4, nt, ya, yb):
        at = self.point(net, f"T{c}", x, "Metal3", item["width"])
        self.via(net, at, f"U{x}", "Via3", n3)
        self.wire(net, f"U{x}", f"V{x}", "Metal4", abs((ya + yb) / 2 - item["y"]), m4.width())
        self.via(net, f"V{x}", f"W{x}", "Via4", n4)
        self.via(net, f"W{x}", self.point(net, "B", x), "TopVia1", nt)

    def port(self, net, node):
        self.ports.setdefault(net, []).append(node)

    def finish(self, net):
        """The segments along each straight route, once all its points are known."""
        if net in self.done:
            return
        self.done.add(net)
        for (n, line), (layer, width, at) in list(self.lines.items()):
            if n == net:
                xs = sorted(at)
                for a, b in zip(xs, xs[1:]):
                    self.wire(net, f"{line}:{a}", f"{line}:{b}", layer, b - a, width)

    def export(self, net):
        self.finish(net)
        return {"ports": self.ports.get(net, []), "pins": self.pins.get(net, {}),
                "edges": [[a, b, round(ohms, 5), what] for a, b, ohms, what in self.edges.get(net, [])]}

    def solve(self, net, sources, sinks):
        """Power-equivalent resistance from the sources (shorted) to the sinks, each drawing an
        equal share of a unit current; and the largest drop at a sink (None without numpy)."""
        try:
            import numpy as np
        except ImportError:
            return None
        self.finish(net)
        edges = self.edges.get(net, [])
        adj = {}
        for a, b, _, _ in edges:
            adj.setdefault(a, []).append(b)
            adj.setdefault(b, []).append(a)
        ground = set(sources)
        seen, todo = set(ground), list(ground)
        while todo:
            for m in adj.get(todo.pop(), []):
                if m not in seen:
                    seen.add(m)
                    todo.append(m)
        sinks = [s for s in sinks if s in seen and s not in ground]
        if not sinks:
            return None
        free = sorted(n for n in seen if n not in ground)
        index = {n: i for i, n in enumerate(free)}
        g = np.zeros((len(free), len(free)))
        for a, b, ohms, _ in edges:
            if a not in seen:
                continue
            y = 1 / max(ohms, 1e-6)
            for u, v in ((a, b), (b, a)):
                if u in index:
                    g[index[u], index[u]] += y
                    if v in index:
                        g[index[u], index[v]] -= y
        current = np.zeros(len(free))
        for s in sinks:
            current[index[s]] += 1 / len(sinks)
        volts = np.linalg.solve(g, current)
        return float(current @ volts), float(max(volts[index[s]] for s in sinks))

    def resistance(self, net, ask):
        """{group: ohms} for the groups asked: {"from": "port" or a device, "to": [patterns]}."""
        pins = self.pins.get(net, {})

        def match(pattern):
            return [n for p, ns in pins.items() if fnmatch.fnmatchcase(base_name(p), pattern) for n in ns]
        sources = self.ports.get(net, []) if ask.get("from", "port") == "port" else match(ask["from"])
        out = {}
        for group in ask["to"]:
            sinks = match(group)
            got = self.solve(net, sources, sinks) if sources and sinks else None
            out[group] = None if got is None else {"ohms": round(got[0], 4), "worst_pin_drop_ohms": round(got[1], 4), "pins": len(sinks)}
        return {"from": ask.get("from", "port"), "to": out}


def main(argv):
    cell = argv[0]
    out = Path(argv[argv.index("-o") + 1]) if "-o" in argv else ROOT / "build/layout" / f"{cell}.gds"
    NETLIST.extend(Path(argv[i + 1]).resolve() for i, a in enumerate(argv) if a == "--netlist")
    ly, report, (x0, y0, x1, y1) = draw(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    size = [(x1 - x0) / 1000, (y1 - y0) / 1000]
    out.with_name(f"{cell}.routes.json").write_text(json.dumps({"cell": cell, "size_um": size, "sheet_ohm": SHEET, "cut_ohm": CUT, "nets": report}, indent=1))
    print(f"{cell}: {size[0]:g} x {size[1]:g} um, {out}")
    shown = BLOCKS.get(cell, {}).get("nets", {})   # the routes that the noise figure feels; -v: all
    plan = report.pop("_plan")
    if "-p" in argv:
        for c, ch in enumerate(plan["lanes"]):
            print(f"channel {c}: {len(ch)} lanes")
            for lane in ch:
                print("   ", " | ".join(f"{n} {a}..{b} w{w:g}" for n, a, b, w in lane))
        for n, ts in sorted(plan["trunks"].items()):
            print(f"trunks {n}: " + ", ".join(f"x {x} w {w:g} levels {lo}..{hi}" for x, w, lo, hi in ts))
        for r, row in enumerate(plan["parts"]):
            print(f"row {r} " + (f"y {plan['rows_um'][r]}" if r < len(plan["rows_um"]) else "over the rows"))
            for item in row:
                print("   ", *item)
    for net, entry in sorted(n for n in report.items() if "-v" in argv or n[0] in shown):
        length = {}
        for r in entry["routes"]:
            length[r["layer"]] = length.get(r["layer"], 0) + r["length_um"]
        print(f"  {net:12s} " + " ".join(f"{k} {v:.1f} um" for k, v in sorted(length.items()))
              + "; vias " + " ".join(f"{k} {v}" for k, v in sorted(entry["vias"].items())))
        for group, got in entry.get("resistance", {}).get("to", {}).items():
            print(f"      {entry['resistance']['from']} to {group}: " + ("not reached" if got is None else f"{got['ohms']:.3f} ohm ({got['pins']} pins)"))


if __name__ == "__main__":
    if "cell" in globals():   # klayout -rd cell=NAME
        main([cell] + (["-o", out] if "out" in globals() else [])  # noqa: F821
             + (["--netlist", netlist] if "netlist" in globals() else []))  # noqa: F821
    else:
        main(sys.argv[1:])
