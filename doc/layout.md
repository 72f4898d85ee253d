# The drawn core

blunc_core (the five blocks of blocks/blunc_core.spice, without the four inductors) is drawn
by layout/blunc_core.py, a KLayout script that places the kit's PCells (sg13_lv_nmos,
sg13_lv_pmos, rppd, cmim, ptap1) one at a time in the rows of layout/floorplan.py and draws
straight routes: Metal2 straps from each pin, Metal3 tracks in the channels between rows,
Metal4 trunks between channels, TopMetal1 for rfin. `make layout` writes
build/layout/blunc_core.gds (never committed) and blunc_core.routes.json beside it. The
script has grown to about 1500 lines, longer than the short script that was planned: it holds
the router, the via stacks of the local nets and the route-resistance networks as well as the
placement.

The cell is 190.5 um by 256.6 um (48,889 um2, read from the GDS of commit b14431d). The picture,
doc/blunc_core.png, is drawn from the GDS by layout/png.py (`make layout-png`).

![blunc_core](blunc_core.png)

Ports are labelled on metal at the edges: rfin and iref west; outp and outn east; y, d2, n1,
n3, gnd and gnd_cs south, where the inductors and the ground pins sit; vdd_bst, vdd_sf,
vdd_bias and vdd_cs north.

## What the layout keeps

1. **The input devices under their coupling MIMs.** M3 (four pieces) under Cb3, M1 under Cg1,
   M2 under Cb2: each RF gate is a local net that climbs on via stacks into its MIM's bottom
   plate, with no track in a channel. The MIMs' top plates are on x (Cb3, Cb2) and y (Cg1):
   the substrate-side plate is on the gate side, where the capacitance only loads the gate
   through its divider, never on x.
2. **d1 and d3 short and alike.** R1 and R3 lie side by side between Cb3 and Cg1, from one
   rppd width (10 um) and one orientation; d1 and d3 go straight up to the Csf plates over
   the followers. The drains are matched by their normalised responses, not by equal wire
   lengths (design review R4).
3. **Matching.** The followers side by side and the sinks side by side, each pair mirrored
   about the cell's axis with tied dummies at both ends; each replica of the bias block beside
   its device in the same orientation (M1's, M2's and M3's in row 0, the sinks' in row 3).
   The pairs are not interdigitated, as the plan asked: with the outputs' straps on one
   Metal2 layer, interdigitated fingers would have each output's strap cross the other's.
   Their mismatch is in the mismatch rows (the outputs' gain and phase imbalance over 30
   samples); the interdigitation stays listed in signoff/pending (`sf_interdigitation`).
4. **Substrate ties.** One ptap ring holds the input devices (M3, M1, M2 and their replicas);
   M3's ring also holds the cascode row's nmos.
5. **Route resistance is simulated, not only capacitance** (second review of the plan,
   case 1; design review F5). The sign-off extraction is capacitance only. For each route
   that the noise figure feels, the script writes its drawn network (metal segments with
   layer, length and width; via arrays with their cuts) and `python3 -m blunc.routes` solves
   it: R = Rsh * length / width for each segment and R_cut / cuts for each via array (the
   kit's tech LEF figures), then the resistance from the port to the devices' pins tied
   together. `make routes` writes blocks/blunc_routes.spice (committed, generated, saying
   so), a noisy resistor per macro pin between the macro and the core, outside the extracted
   core. signoff's rebuilt check compares it with the one just built.

Route resistances of the drawn core (blocks/blunc_routes.spice, from the GDS built by
`make layout` on commit b14431d):

| route | ohm | feeds |
|---|---|---|
| rfin | 0.119 | M1's source, Cb3, Cb2 (the part they share) |
| gnd | 1.155 | M2's source, the sinks |
| gnd_cs | 0.302 | M3's source |
| n1 | 2.076 | R1 |
| n3 | 1.423 | R3 |
| vdd_bst | 8.349 | R2 |
| vdd_cs | 1.351 | the bleed of the cancelling stage |
| vdd_sf | 5.481 | the followers' drains |

Not simulated: routes whose both ends lie inside the core, which a macro pin cannot split out of
a capacitance-only extraction. blunc.routes writes them as comments under blunc_routes
(`* inner ...` in blocks/blunc_routes.spice): M3's gate net g3, from Cb3's plate to M3's gates,
1.032 ohm; d3, from R3 to the cascode's drains, 2.359 ohm; M1's own branch of rfin beyond the
shared 0.12 ohm, 1.579 ohm. No bench simulates them; the model (blunc/model.py) carries their
noise beside its sum, 0.05 dB of NF at 5 GHz at each corner (model bench of the signoff run
on commit 71dae12, extracted core). The ground route Rgnd is drawn and written but reaches no bench either:
ngspice takes every node named gnd for its ground (doc/failures.md, item 46). These stay listed
in signoff/pending (`wire_resistance_inner`, `gnd_route`).

## Checks

DRC (the kit's main and extra rules) and LVS (Magic's extraction against
build/lvs/blunc_core.spice, which make writes from the five blocks) are checks of
`signoff run signoff/blunc_core.toml`, which CI runs; that configuration also holds the row
`cx` (C at x of the drawn core alone, at most 600 fF). The extracted netlist that every bench
of signoff/blunc.toml simulates comes from the same GDS.

A planted layout fault, tests/faults/thin_m3_source_return.patch, draws gnd_cs with 0.3 um
tracks and trunks: its route resistance reads 24.1 ohm and the row ratio_cs fails
(M3's current -55.4 % against its ratio of iref at tt, extracted core, `signoff sim signoff/blunc.toml power
--corner tt` on a patched copy of commit a5e5f03, Cb3 then 55 x 54 um). A narrow rfin route was tried first and is no catch: with rfin's
tracks and trunks at 0.3 um its shared part read 0.43 ohm (blunc.routes on a patched copy's GDS before commit b14431d), since the TopMetal1 bar carries it.
