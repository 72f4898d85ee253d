# The drawn core

blunc_core (the five blocks of blocks/blunc_core.spice, without the five inductors) is placed by
hand in layout/blunc_core.py, a KLayout script of 559 lines for this circuit alone: a table of
placements (device or matched group, the kit PCell's parameters, position, orientation), a
table of routes (net, layer, points, width) and a few helpers (place a PCell, draw a strap with
the via stack at each end, draw a substrate-tie ring). There is no netlist-driven placement and
no router: every strap is written in the tables or beside the part it serves. `make layout`
writes build/layout/blunc_core.gds and blunc_core.routes.json beside it (both built, never
committed).

The cell is 183.4 um by 200.9 um (36,835 um2, from the GDS of commit 6d26177), inside the first
drawing's 190.5 x 256.6 um (25 % less area) but not the plan's 150 x 150 um: the five MIMs of
the RF band (Cb3 57 x 56 um, Cb2 and Cg1 26 x 26 um, the two Csf 36.5 x 36.5 um) and the bias
block's five decoupling MIMs (36.5 um square) set its size. The picture, doc/blunc_core.png, is
drawn from the GDS by layout/png.py (`make layout-png`).

![blunc_core](blunc_core.png)

Ports are labelled on metal at the edges: rfin on Cb3's plate at the west edge, with iref, y,
d2, n1, n3 and vdd_bst west; gnd_cs and vdd_cs south, beside the cancelling stage; outp and outn
east; vdd_bias and vdd_sf north; vss twice, at the foot of the east trunk and on the west edge
beside M2.
The two vss shapes are one pin, joined inside the core (through the bias block's vss track) and
by the macro's ground outside it; `blunc.routes` ties them, as the macro's ground does.

## Placement

South, the RF band:

1. **The cancelling stage** beside Cb3, not under it, so that Cb3's gate-side plate sees neither
   s3 nor d3: M3 in four pieces of 30 fingers, two rows mirrored about their shared source strip
   (gnd_cs, cut over its whole length to Metal3), each row under its cascode row (the cascode's
   source bus is M3's drain bus, s3, one strip); g3 from Cb3's plate along the strip on Metal5 to
   Metal4 columns at the outer gate ears. R3 abuts the lower cascode row's drain bus (d3 is a
   plate, not a route) and its supply head is cut over its width to TopMetal1. d3 leaves at the
   stage's east end, away from g3: the d3-g3 coupling reads 0.36 fF (13.7 fF on the first
   drawing).
2. **The bleed** (its pmos, reference and mirrors) north of the cancelling stage, s3 reaching it
   on one Metal4 strap.
3. **The follower column** east: Csf- over the n follower, Csf+ over the p follower, the two
   sinks between them sharing one source bus cut over its length, each sink's coupling MIM (10 x
   10 um, its gate to the other output) beside it with its plate leads clear of the other's.
4. **The input devices**: M2 under Cb2 (its gate ears climb into the plate), M1 beside Cg1 with
   R1 abutting M1's drain and a TopMetal1 strap from R1's head onto Csf+'s plate, so that d1 is
   15.7 fF of wiring; M1's source bus widened down to the rfin strip.

North, the bias network under its five decoupling MIMs: the mirrors and cascodes in rows of 4 um
/ 8 um units, the replicas, the long resistors turned, the pmos row with the comparators.

## Matching

The four M3 pieces and the four cascode pieces are one size and one orientation a row; the
follower pair is mirrored about the sinks, each follower under its own Csf; the two sinks are
mirrored about their shared source bus. Not as the plan asked: the follower pair and the sinks
are not interdigitated and have no dummies, and the replicas of the bias block lie in the bias
block, not beside their devices. Their mismatch is in the mismatch rows (the outputs' gain and
phase imbalance over 30 samples, the stage current spreads mm_i_*); the interdigitation stays
listed in signoff/pending (`sf_interdigitation`).

## Wiring against its budget

`python3 -m blunc.wiring` sums the extracted C lines on each RF net (plates and device metal
included); signoff/blunc_core.toml judges them against the architecture's budgets (rows
wiring_* and couple_*, bench `wiring`). Extraction of commit 84f3532 (fF; the wiring bench of its sign-off run):

| net | wiring | budget | what holds it |
|---|---|---|---|
| d1 | 15.7 | 20 | met |
| rfin | 35.7 | 40 | met |
| g1 | 18.1 | 15 | M1's gate ears and Cg1's plate lead; 10.5 of it to vss |
| gp, gn | 34.4, 37.4 | 20 | Csf's Metal5 plate alone, about 27 fF to the substrate |
| g3 | 93.8 | 70 | Cb3's Metal5 plate, 49.5 fF to vss, and M3's own gate metal to its source, 23.3 |
| d3 | 59.0 | 50 | the cascode's drain stripes beside its source stripes (s3, 32 fF) |
| s3 | 103.1 | 70 | device metal: the cascode's stripes (d3 32) and M3's (gnd_cs 31), the cascode's gate (16) |
| d3-g3 | 0.36 | 3 | met |
| g3-s3 | 8.4 | 3 | M3's gate bar under its drain stripes |
| d1-rfin | 2.1 | 3 | met |

The misses are device metal and MIM plates, not routes: M3 and the cascode are 240 um each, and
their Metal1 and Metal2 stripes alone hold about 80 fF on s3; a 36.5 um Metal5 plate holds about
27 fF. They stay listed in signoff/pending with these reasons. With them the extracted core holds
the specification's rows (doc/bandwidth.md).

## Route resistance

The sign-off extraction is capacitance only. For each route that the noise figure feels, the
script writes its drawn network (metal segments with layer, length and width; via arrays with
their cuts; a MIM's plate between the straps on it) and `python3 -m blunc.routes` solves it:
R = Rsh * length / width for each segment and R_cut / cuts for each via array (the kit's tech
LEF figures: 20 ohm a cut for Via1 to Via4, 4 ohm for TopVia1), then the resistance from the
port to the devices' pins tied together. `make routes` writes blocks/blunc_routes.spice
(committed, generated, saying so), a noisy resistor per macro pin between the macro and the
core, outside the extracted core. signoff's rebuilt check compares it with the one just built.
The cuts dominate every route: a stack is drawn over the whole bus or head it serves.

Route resistances (blocks/blunc_routes.spice, from the GDS of commit 6d26177):

| route | ohm | feeds |
|---|---|---|
| rfin | 0.018 | M1's source, Cb3, Cb2 (the part they share) |
| gnd (the core's vss) | 1.014 | M2's source, the sinks |
| gnd_cs | 0.780 | M3's source |
| n1 | 3.349 | R1 |
| n3 | 1.645 | R3 |
| vdd_bst | 5.819 | R2 |
| vdd_cs | 12.32 | the bleed of the cancelling stage |
| vdd_sf | 6.981 | the followers' drains |

The core's ground pin is named vss, so its route reaches every bench (ngspice takes any node
named gnd for its ground; doc/failures.md, item 46). Not simulated: routes whose both ends lie
inside the core, written as comments under blunc_routes: g3, from Cb3's plate to M3's gates,
2.127 ohm; d3, from R3 to the cascode's drains, 0.212 ohm; M1's own branch of rfin, 2.312 ohm.
The model (blunc/model.py) carries their noise beside its sum; they stay listed in
signoff/pending (`wire_resistance_inner`).

## Checks

DRC (the kit's main and extra rules) and LVS (Magic's extraction against
build/lvs/blunc_core.spice, which make writes from the five blocks) are checks of
`signoff run signoff/blunc_core.toml`, which CI runs; that configuration also holds the row
`cx` (C at x of the drawn core alone, at the five corners, at most 600 fF) and the wiring rows.
The extracted netlist that every bench of signoff/blunc.toml simulates comes from the same GDS.

Planted layout faults (each a patch that a test applies to a copy, tests/faults/):

- `d3_beside_g3`: d3's TopMetal1 strap drawn on along M3's gate strap from x 62 um: the d3-g3
  coupling reads 7.76 fF and row couple_d3_g3 fails (`signoff sim signoff/blunc_core.toml
  wiring` on a patched copy of commit e1ebf41).
- `thin_m3_source_return`: gnd_cs drawn to its pin as a 0.3 um strap: its route reads 4.82 ohm
  and row ratio_cs fails (-18.3 % at ss_hot, power bench on a patched copy of commit e1ebf41).
- `m3_gate_on_bias` and `r3_off_balance` redraw M3's gate and R3 with the schematic; see
  doc/design_review.rst.

## Ports against the architecture's table

The blocks' and the core's ports differ from the architecture's table of blocks, each for a
reason written beside it in the blocks: every block's ground is named vss (a pin named gnd is
ngspice's ground, so a route in series with it would reach no bench); blunc_cs has vdd_cs (the
bleed's supply) and gnd_cs (M3's own source return, with its own route to the macro's gnd);
blunc_cg, blunc_boost, blunc_cs and blunc_sf bring their internal RF nets (g1, g2, g3 and s3, gp,
gn, sbp, sbn) out as ports, so that the core's nets keep those names for LVS, the wiring bench
and the probes of the benches; the core has vdd_cs and gnd_cs besides the table's pins, and its
ground pin is vss. The macro adds L2 (R2's feed, from vdd_bst) to the table's four inductors,
and blunc_routes between the macro's pins and the core's.
