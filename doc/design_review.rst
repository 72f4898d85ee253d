Design review of blunc: findings, fixes and the runs that cover them
=====================================================================

The project's review table, for the findings of the design review of the plan (R1 to R10),
the case of the second review of the plan, and the review of the first cut (F1 to F6), each
titled in the specification's design-review clause. Severity: *high* breaks a binding row of
the specification, *medium* an own row or the margin, *low* a printed figure.

Unless a row says otherwise, figures are from the **extracted core** (blunc_core as drawn by
layout/blunc_core.py, capacitance-only extraction, with the generated route resistances of
blocks/blunc_routes.spice), one `signoff sim signoff/blunc.toml BENCH --corner CORNER` for each
bench and corner on commit b14431d, listed as tt / ss_hot / ff_hot / ff_cold / ss_cold.
"Schematic" marks a run with `--schematic` (the hand-written blocks, no wiring). The per-device
noise terms (R2, R3, second review) come from one `signoff sim signoff/blunc.toml noise --corner
ss_hot --schematic` on commit b14431d, read with `python3 -m blunc.post noise --terms`, and only
from the schematic: the extracted netlist renumbers the devices, so the
noise bench's grouping by name cannot split it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it, and its figures
   * - R1
     - C at x twice its budget; S11 near -8 dB at tt and -7 dB at ss_hot
     - high
     - M3 cascoded, M3 at 144 fingers, L0 2.7 nH centred on the measured C at x
     - review_input (L0 removed, C = Im(Y)/w), row ``cx``: 486 / 481 / 507 / 499 / 433 fF against
       600 fF; blunc_core.toml's row ``cx`` on the core alone. sp, row ``s11``: -11.22 / -11.49 /
       -12.01 / -11.01 / -10.32 dB. Met.
   * - R2
     - the Cb3 divider starves M3 (k 0.55 to 0.64)
     - high
     - Cb3 57 x 56 um (4.8 pF); the balance written k*gm3*R3 = R1/Rs
     - review_input, row ``k_divider``: 0.874 / 0.890 / 0.886 / 0.854 / 0.885 (at least 0.85).
       Met. M3's noise term at ss_hot (schematic): 0.41 / 0.30 / 0.27 at 3.1 / 5 / 7 GHz.
   * - R3
     - cancellation only at the input resonance; the M1 group adds about 0.2 to F at the band
       edges
     - medium
     - C at x kept low and the resonance centred; the residual is the model's to carry
     - noise with ``--terms`` at ss_hot (schematic): M1 group (M1, M2, R2, Lb, M1's gate
       resistor) 0.21 / 0.14 / 0.32 at 3.1 / 5 / 7 GHz, over the 0.2 budgeted at 7 GHz. Open
       (signoff/pending ``m1group_edges``).
   * - R4
     - the drains do not track: d1 lags d3
     - high
     - L1 shunt peaking of d1, R1 and R3 from one rppd width, d1 short; equal normalised
       responses asked
     - review_input, drain phase at 7 GHz: -36.5 / -33.8 / -33.1 / -37.4 / -37.8 deg; sp, rows
       ``phase_balance`` (34.7 to 40.6 deg against 10) and ``gain_balance`` (2.39 to 3.19 dB
       against 1). Not met (doc/failures.md, items 27 and 39; pending).
   * - R5
     - follower gain of 0.6 not reachable
     - medium
     - budgeted at 0.5; 80 um followers at 2.4 mA, Csf 36.5 x 36.5 um
     - sf bench, printed row ``follower_gain``: 0.457 / 0.432 / 0.445 / 0.473 / 0.456 (0.45
       wanted). Not met at ss_hot and ff_hot (pending).
   * - R6
     - follower outputs at 0 V; sinks in triode
     - high
     - follower gates returned to vdd_sf through rppd; sinks mirrored from a sink replica
     - power, outputs 0.490 / 0.356 / 0.454 / 0.630 / 0.317 V, sinks 279 / 114 / 215 / 442 /
       121 mV beyond Vdsat; row ``headroom`` 155.5 / 111.5 / 127.2 / 169.7 / 103.7 mV; p1db gain
       error 0.131 to 0.168 dB. Met.
   * - R7
     - nmos-only bias; DIBL breaks the ratios
     - high
     - pmos mirrors; each replica's drain held at its device's drain voltage; four replica
       fingers a stage
     - power, rows ``ratio_cg``, ``ratio_boost``, ``ratio_cs``, ``ratio_sf``: all within -3.4 to
       +1.5 % at the five corners (10 % allowed). Met.
   * - R8
     - mu cannot certify stability; a failed operating point is silent
     - high
     - kick bench (input 50 ohm, open, shorted; floating load); every bench's post step fails
       an operating point that fell back to a transient (blunc/oplog.py)
     - kick, locked row ``ring``: 4.9e-4 / 4.9e-4 / 4.8e-4 / 4.9e-4 / 3.7e-4 against 0.01; mu
       1.86 worst (ss_hot). Fault ``boost_loop_rings`` (Lb ten times too large) must fail
       ``ring``: the faults check of ``signoff run``. tests/test_oplog.py. Met.
   * - R9
     - the model cannot reach 0.5 dB as planned
     - high
     - block fits on the netlist that signoff simulates: each device's drain and gate noise and
       their cross density from its block's own .noise at the macro's bias; transfers of every
       node from probe currents on the extracted macro at 5 GHz (the drains' complex responses
       and the nodes' impedances in them); R1's and R3's far ends probed
     - model bench, row ``model_nf``: 0.0035 / 0.0005 / 0.0022 / 0.0012 / 0.0044 dB (at most
       0.5; signoff run on commit 71dae12, extracted core). Term by term against the macro's own
       .noise, grouped by the same terms, within 4 % at tt but the bleed (11 %) and the input
       route (doc/datasheet.md).
       Met. With drain noise alone the sum agreed too, but M3's term read 35 % high and M1's
       40 % low (doc/failures.md, item 43).
   * - R10
     - NF counted the output loads' noise
     - high
     - source and loads noiseless in the deck; the source's noise enters as 4kT0Rs
     - tests/test_extraction.py: matched 3 dB and 6 dB pads read their loss within 0.05 dB.
       Met.
   * - 2nd review, case 1
     - a capacitance-only extraction hides the routes' resistance, and a narrow rfin looks
       better
     - high
     - each route that the noise figure feels gets its resistance from the drawn geometry
       (blunc/routes.py, tests/test_routes.py) as a noisy resistor outside the extracted core
     - blocks/blunc_routes.spice (generated by ``make routes``; signoff's rebuilt check holds it
       to the one just built): rfin 0.12, gnd 1.16, gnd_cs 0.30, n1 2.08, n3 1.42, vdd_bst 8.35,
       vdd_cs 1.35, vdd_sf 5.48 ohm. Wires' noise term 0.024 / 0.016 / 0.014 at 3.1 / 5 / 7 GHz
       (ss_hot, schematic). g3 (1.03 ohm) and d3 (2.48 ohm) lie inside the core and are not
       simulated (pending ``wire_resistance_inner``).
   * - F1
     - no margin for extraction: 20 % more gate capacitance takes Sds21 to 4.96 dB and NF to
       4.88 dB at ss_hot
     - high
     - margin on the schematic first; then the drawn core
     - ``make growth`` (schematic, each RF device's gate capacitances +20 %, commit b14431d):
       every binding row holds at ss_hot, ff_hot and ff_cold; S11 -9.99 / -10.43 / -9.74 dB,
       Sds21 8.72 / 8.41 / 10.41 dB, NF 3.82 / 3.90 / 2.74 dB, p1db 0.18 / 0.16 / 0.20 dB. Plain
       schematic, worst corner: Sds21 9.99 dB, NF 3.77 dB (ss_hot). On the extracted core
       Sds21 5.64 / 4.57 / 4.48 / 6.39 / 6.17 dB and NF 3.80 / 4.72 / 4.81 / 3.15 / 3.23 dB: the
       drawn core's wiring on d1's side takes more than the growth did (doc/failures.md, item
       39). Not met on the extracted core (pending ``blunc:spec:sds21``, ``blunc:spec:nf``).
   * - F2
     - one replica finger sets each stage current; 13 of 30 samples below 6 dB at ss_hot
     - high
     - four replica fingers a stage at the device's density; 4u/8u mirror units
     - power over 30 samples at tt: sigma/mean cg 0.025, boost 0.037, cs 0.040, sf 0.022 (0.04
       wanted); row ``mm_power`` highest 17.66 mW (met). sp and noise over 30 samples at
       ss_hot: rows ``mm_sds21`` lowest 4.41 dB and ``mm_nf`` highest 4.82 dB (not met: the
       nominal figures already miss, F1).
   * - F3
     - d1 lags d3 and spends the noise margin at 7 GHz
     - high
     - the boost's pole raised, equal normalised responses sought; five attempts
     - as R4; drain phase 33 to 38 deg at 7 GHz. Not met (doc/failures.md, item 27).
   * - F4
     - the bias loops are not shown to start or to be stable
     - high
     - the startup bench: supplies and iref ramped in 1 us, currents read at 20 us, then a
       10 % step of iref
     - startup, locked rows ``startup`` 2.34 / 3.04 / 1.53 / 1.73 / 3.43 % (at most 10) and
       ``bias_overshoot`` 4.78 / 4.12 / 4.22 / 5.30 / 4.75 % (at most 25); tests/test_startup.py
       (a known ramp, a known overshoot, a truncated file). Met.
   * - F5
     - the drawn core's route resistances vanish in a capacitance-only extraction
     - high
     - as the second review's case 1
     - as that row. The planted layout fault ``thin_m3_source_return`` (gnd_cs drawn 0.3 um
       wide) puts 24.1 ohm in M3's source return and fails ``ratio_cs`` (-55.4 % at tt, extracted core, the power run of
       a patched copy of commit a5e5f03). A narrow rfin, the review's example, was tried first and is no
       catch: its shared part read 0.43 ohm, carried by the TopMetal1 bar.
   * - F6
     - the cascode in triode at ff devices, 1.08 V, 85 C, high resistors
     - high
     - a bleed into s3 that follows the supply, and q that rises with the supply; ff_hot kept as
       the locked fifth corner
     - every binding row at ff_hot: S11 -12.01 dB, Sds21 4.48 dB (not met, F1), NF 4.81 dB (not
       met, F1), mu 1.91, p1db 0.115 dB; headroom 127.2 mV (met).

Crossings of the ranges
-----------------------

``make crossings`` ran power, review_input, sf, sp and noise once on the extracted hand-placed
core of commit 7108b62 at four crossings that the five corners leave out. Power is bound at tt
only, so its figures there are not judged.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - crossing
     - result
   * - ss, 1.32 V, -20 C, resistors wcs (ss_cold_hv)
     - every row held (Sds21 8.88 dB, NF 3.03 dB, headroom 236 mV); power 18.61 mW; s11_wide
       misses as at the corners.
   * - ss, 1.08 V, 85 C, resistors bcs (ss_hot_lowr)
     - gain imbalance 1.29 dB misses the own row gain_balance (pending
       ``crossing_ss_hot_lowr``); Sds21 6.62 dB, NF 4.32 dB, headroom 102.8 mV, phase imbalance
       3.3 degrees held.
   * - ff, 1.32 V, -20 C, resistors wcs (ff_cold_highr)
     - every row held; power 18.80 mW.
   * - tt, 1.08 V, 85 C (tt_hot_lv)
     - every row held: Sds21 6.57 dB, NF 4.31 dB, headroom 131.8 mV, gain imbalance 0.88 dB,
       follower gain 0.497.

Review of the drawn core (D1 to D9)
-----------------------------------

The findings of the review of the first drawn core, each with its fix on the hand-placed
redesign. Unless a row says otherwise, figures are from the **extracted** hand-placed core of
commit 6d26177, one `signoff sim signoff/blunc.toml sp noise review_input power nodes model kick
--corner tt,ss_hot,ff_hot,ff_cold,ss_cold --samples 0`, listed as tt / ss_hot / ff_hot /
ff_cold / ss_cold; mismatch rows from `--samples 30` on the same commit; wiring from the bench
`wiring` of signoff/blunc_core.toml on the same drawing. The sign-off run that the README names
repeats them on the final commit.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 28 35

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it, and its figures
   * - D1
     - every RF node's pole inside the band on the first drawn core; Sds21 4.48 dB at ff_hot
     - high
     - a budget of every RF node before drawing (doc/bandwidth.md); the core placed by hand
       (layout/blunc_core.py, 559 lines, no router): R1 abuts M1's drain, R3 the cascode's drain
       bus, M2 sits under Cb2; the input side at a higher current density (M1 8 fingers at
       0.75 mA), M3 at 120 fingers; the budgets of device metal and MIM plates that cannot be
       drawn smaller are listed, not eased
     - nodes at ss_hot: d1 134 fF (172 first drawn), d3 342 (380), s3 772 (934), C at x 459
       (475); Sds21 7.79 / 6.61 / 6.63 / 8.40 / 8.47 dB; NF 3.61 / 4.30 / 4.28 / 3.20 / 3.00 dB;
       wiring d1 15.7, rfin 35.7 fF met, g1 18.1, gp 34.4, gn 37.4, g3 93.8, d3 59.0, s3 103.1 fF
       over their budgets (rows wiring_*, pending, doc/layout.md)
   * - D2
     - d3 to g3 13.7 fF, a Miller load on M3's gate
     - high
     - d3 leaves the stage at its east end, g3 runs from Cb3 on the west along the source strip;
       a planted layout fault draws d3 along g3
     - couple_d3_g3 0.36 fF (at most 3); the fault ``d3_beside_g3`` reads 7.76 fF and fails
       that row (doc/layout.md); g3 to s3 8.4 fF, M3's gate bar under its own drain stripes,
       misses couple_g3_s3 (pending)
   * - D3
     - out-of-reach records that claimed levers which were not tried
     - medium
     - the out_of_reach lists are off every row; item 41 of doc/failures.md and the attempt
       records corrected; the rows are judged on the new design
     - sds21, nf, mm_sds21 and mm_nf met: mm_sds21 lowest 6.40 dB, mm_nf highest 4.43 dB (30
       samples at ss_hot)
   * - D4
     - the noise budget overrun in lines that nothing tracked (sinks, cascode)
     - medium
     - a budget at 3.1, 5 and 7 GHz by group (sinks included) in doc/bandwidth.md; the sinks at
       2.15 mA with their gates coupled to the other output, so that their gm adds to the gain;
       the bleed a fixed share of M3's current, so that the cascode keeps its gm
     - F - 1 at 7 GHz at ss_hot 1.69 (1.97 first drawn; budget 1.6: missed, pending
       noise_budget_7g); followers and sinks 0.51 (0.63), M1 group 0.40 (0.58)
   * - D5
     - headroom judged at nominal only, 3.7 mV of margin
     - medium
     - the power bench's probes draw no mismatch of their own; row mm_headroom (30 samples at
       ss_cold, at least 100 mV); the bleed's supply route redrawn (60 to 12 ohm) and R3 at 70
       ohm (doc/failures.md, items 67 and 69)
     - headroom 187 / 115 / 115 / 219 / 118 mV; mm_headroom lowest 109.9 mV (ss_cold)
   * - D6
     - series peaking of the drains broke stability (mu 0.30 at ff_cold)
     - high
     - no series peaking of the drains; shunt peaking only where the budget needs it (L1, L3,
       L2, each a blunc_ind outside the core), less capacitance first
     - mu, lowest in 0.1 to 20 GHz, 1.31 / 1.28 / 1.29 / 1.35 / 1.30; ring ratio at most
       6.7e-4 at the five corners
   * - D7
     - the boost lagged 51 to 82 degrees; the outputs 35 degrees apart
     - high
     - the boost's pole above the band: M1 at 8 fingers (less Cgd on g1), M2 at 16 fingers and
       1.4 mA into R2 245 ohm with L2 3 nH in its feed, Lb 0.3 nH; then L1 7 nH and L3 3.6 nH for
       the balance on the extracted core
     - A at ss_hot -23.3 / -40.1 / -47.4 degrees at 3.1 / 5 / 7 GHz; phase imbalance at most
       5.2 / 6.5 / 6.1 / 4.1 / 6.8 degrees, gain imbalance at most 0.67 / 0.87 / 0.55 / 0.55 /
       0.51 dB (rows phase_balance and gain_balance, their out_of_reach lists removed)
   * - D8
     - rfin has no pad or ESD protection in any budget
     - low (after the specification)
     - recorded as the first step after the specification: the specification's rows are judged
       without them; not built (pending input_pad_esd)
     - the review's measurement on the first drawn core: C at x 610 fF, NF 4.25 / 5.25 dB at tt /
       ss_hot, S11 -9.5 / -9.1 dB with the kit's diodes and 70 fF of pad; this design's C at x
       is at most 544 fF (ff_cold), so the same load would take it to about 690 fF, over its
       600 fF budget: the input needs room made for them
   * - D9
     - docs overstated the 5 % iref tolerance and inner routes: at 47.5 uA, or with those routes,
       NF misses 4.5 dB at ff, 1.32 V, 85 C
     - low
     - claims narrowed: README, datasheet, pending
     - none; corners and crossings omit it

The lesser findings: the core is now 183.4 x 200.9 um (36,835 um2, 25 % less than 190.5 x 256.6
um), not the plan's 150 x 150 um (pending area_plan); the inner d3 route has one figure,
0.212 ohm, written by blunc.routes in blocks/blunc_routes.spice; ratio_cs's text says that it
reads the vdd_cs pin with the bleed's replica, and ratio_sf's text and its post step agree (86 x
iref, 43 a side); blunc_core.toml judges C at x at all five corners; the reference current's
tolerance is stated: 50 uA within 5 % (47.5 to 52.5 uA) holds power within 18 mW at tt
(15.20 / 16.85 / 18.49 mW at 45 / 50 / 55 uA, power bench at tt with --at iref, commit
bcbf5a9, extracted core); the model's M1-residual fault is now seen by row model_m1group.

Planted faults
--------------

Each is a patch that signoff's faults check applies to a copy of the project, whose first lines
say that it is a deliberate test bug; those that touch the core rebuild its GDS, routes and LVS
netlist in the copy. Figures from `signoff sim` of the named bench on patched copies of commit
e1ebf41 (extracted core), each row judged as the faults check judges it; the faults check of the
sign-off run of signoff/blunc.toml on commit 84f3532 caught four of its five: sds21_5g_low
4.56 dB at ss_hot, headroom 52.9 mV at ff_hot, ratio_cs -19.1 % at ss_cold, model_m1group 55.4 %
at ss_cold.

- ``m3_gate_on_bias``: M3's gate wired to its bias line instead of to Cb3, in the schematic and
  the drawing. It fails ``sds21_5g_low``: 4.50 dB at 5 GHz at ss_hot (at least 6).
- ``thin_m3_source_return``: gnd_cs drawn to its pin as a 0.3 um strap (4.82 ohm). It fails
  ``ratio_cs``: -18.3 % at ss_hot (within 10).
- ``r3_off_balance``: R3 drawn 20 % high (8.33 um wide). It fails ``headroom``: the cascode 36.5
  mV beyond Vdsat at ff_hot (at least 100; run on commit e1ebf41 with R3 at 67 ohm, the patch
  since regenerated for 70 ohm).
- ``model_drops_m1_residual``: the model without M1's residual term. It fails
  ``model_m1group``: 49.1 % at ss_hot (at most 20; the model holds 3.3 % or less at the five
  corners).
- ``d3_beside_g3`` (signoff/blunc_core.toml): d3 drawn along g3. It fails ``couple_d3_g3``:
  7.76 fF (at most 3).
- ``boost_loop_rings``: Lb 40 nH. Not caught on this design: the ring ratio reads 0.0040 at
  ff_cold (at most 0.01) in the faults check of the sign-off run on commit 84f3532 (0.0107, caught,
  with L0 at 2.4 nH on commit 5da37bf); the redesigned loop is well damped (doc/failures.md, item
  70). A listed miss in signoff/pending.
