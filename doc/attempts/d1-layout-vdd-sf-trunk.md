# Attempt: draw d1's side with less capacitance

Rows: sds21, nf, mm_sds21, mm_nf (doc/failures.md item 41, attempt 6).

Changed (layout only, no device or size): vdd_sf's trunk moved from under Csf+'s gate plate into
the gap between the two Csf; vb_cas's second trunk beside d1 removed; d1's track and trunk drawn
0.5 and 0.6 um wide (1.0 um before).

Judged by: DRC and LVS of the core (both clean); review_input at tt and sp and noise at ss_hot,
tt and ff_hot on the extracted core; the capacitance on each net summed from the extracted
netlist; a cut copy of the GDS extracted piece by piece.

Figures: C on d1 / gp / g1 30.2 / 33.4 / 21.2 fF before, 29.2 / 29.4 / 21.1 fF after; v(d1)/v(x)
at 5 GHz at tt 5.07 to 5.23; Sds21 at ss_hot / tt / ff_hot 4.57 / 5.64 / 4.48 dB before, 4.72 /
5.79 / 4.63 dB after (at least 6); NF at ss_hot / tt / ff_hot 4.72 / 3.80 / 4.81 dB before,
4.74 / 3.82 / 4.82 dB after (at most 4.5).

Why it stopped: what is left on d1, gp and g1 is the devices' own geometry: M1's drain stripes
(8 to 9 fF, 6 of it to rfin), Csf+'s top plate (7.6 fF) and R1's head (2.9 fF) on d1; Csf's
bottom plate to the substrate (14 fF) on gp; Cg1's plate (15 fF) on g1. With every wiring
capacitor deleted from a copy of the extracted netlist, v(d1)/v(x) at 5 GHz comes back from 5.07
to 8.06 at tt (the schematic's worst corner holds Sds21 9.99 dB and NF 3.77 dB); the routes
drawn here are the part that layout can move, and moving them gave 0.16. Not merged: within the
miss, and NF moved the wrong way.

Correction (review of the drawn core, design review D2 and D3): "the routes drawn here are the
part that layout can move" held only for d1's side as it was placed. Elsewhere the same drawing
put d3 beside g3 (13.7 fF) and g3 beside s3 (13.4 fF); deleting the first alone from a copy of the
extracted netlist gave back 0.7 dB of Sds21 at ss_hot. This record does not show sds21 or nf out
of reach, and no out_of_reach list names it any more.
