# Design failures

Each failure met while building blunc, with its cause and its fix. Figures are from the
schematic at tt (`signoff sim signoff/blunc.toml BENCH --corner tt`) unless a corner is named.

## First cut

1. **Input resonance far above the band.** With L0 = 1.8 nH (the plan's value for 0.6 pF at x),
   S11 was -6.6 dB at 3.1 GHz and best near 6 GHz. Cause: C at x was 0.38 pF, not 0.6 pF; the
   cascode holds M3's Miller share down more than the plan assumed. Fix: L0 = 3.0 nH, which
   resonates x at the band's centre; S11 came to -12.5 dB worst in band.
2. **Boost gain A of 1.8, not 2.5.** Cause: R2 = 230 ohm in parallel with M2's output
   conductance, the Cb2 divider and the bias resistor's load. Fix: R2 = 300 ohm; A = 2.35.
3. **d3 short of d1 (k*gm3*R3 about 3.6 against R1/Rs = 5).** Cause: gm3 53 mS at 4.9 mA with
   288 um, and k = 0.80 with Cb3 = 2.5 pF. Fix: M3 360 um at 6.6 mA (70 mS), Cb3 = 3.5 pF
   (k = 0.85).
4. **d1 rolled off to 2.6 at 7 GHz (4.1 at 3.1 GHz), Sds21 6.3 dB at 7 GHz.** Cause: a 190 um
   follower put 141 fF on d1, so R1*C_d1 was about 47 ps; more shunt peaking (L1 up to 11 nH)
   raised the low band and left 7 GHz where it was. Fix: 120 um followers (97 fF, gain 0.468
   from d1 against 0.486) and L1 = 5 nH; Sds21 7.9 dB at 7 GHz, NF 3.37 dB worst.
5. **Follower gain 0.449 in its first cut.** Cause: a 120 um follower at 23.5 mS against the
   20 mS port and the body effect, behind a 1.5 pF Csf. Fix: Csf 2.0 pF (the follower size
   then went back to 120 um for d1's sake, item 4).
6. **Sink current 5% low at tt and 14.5% low at ss_cold from a plain diode replica.** Cause:
   the replica sits at Vds = Vgs (0.78 V), the sink at the output (0.4 to 0.6 V); DIBL at
   L = 0.13 um. Fix: the bias block holds each replica's drain at its device's drain voltage.
7. **Transients stalled at their first step ('timestep too small', trouble at a port's branch).**
   Cause: the ideal DC blocks of 1 F and then 100 nF against the port sources. Fix: 1 nF
   blocks (0.03 ohm at 5 GHz, 1.6 ohm at 0.1 GHz).
8. **The kick post step found no v(x) or v(y).** Cause: the deck wrote v(rfin) and v(xdut.y).
   Fix: the deck writes the two nodes under the contract's names, x and y.
9. **The raw reader refused the review noise file ('a variable is named twice').** Cause:
   names with spaces (a resistor's 'body thermal noise') were cut at the first space, and
   ngspice names the PSP flicker term twice. Fix: names are read between tabs; a caller may
   number true duplicates (`duplicates="number"`).
10. **`sp lin 2 f1 f2` gave one point.** Cause: ngspice 45's linear sweep of two points.
    Fix: the decks use three or more points and the post step refuses a missing point.
11. **Replicas fed from pmos mirrors (the planned bias chain) lost 8 to 10 % of their current.**
    Cause: the common-gate replica's drain must sit only 0.125 V below vdd (M1's drain), where
    a pmos source with 0.15 V across it gives 8 to 10 % less than its diode. Fix: each replica
    draws from vdd_bias through an rppd copy of its stage's load, tapped 0.125 V below vdd; a
    pmos comparator holds the tap at a reference drop (iref/6 through 15 kOhm) by moving the
    replica's gate (blocks/blunc_bias.spice). Ratios within 3.8 % at every corner (power bench).
12. **Bias sinks moved 12 to 17 % per volt of Vds even at L = 2 to 5 um.** Fix: every precise
    sink of the bias block is cascoded, its bottom at the reference diode's Vds.
13. **The cs replica on a full 2 um finger under its cascode copy read -2.4 to -4.6 %.** Cause:
    its cascode copy ran at 2/3 of M3c's current density, so M3R's drain sat 31 mV high.
    Fix: a 1.33 um cascode finger at M3c's density; -0.8 to +1.2 %.
14. **Comparators at L = 1 um put the sf ratio at -4.4 % at ss_cold** (1.5 to 3.6 mV offsets).
    Fix: L = 2 um, W/L = 16. L = 4 um was worse (its gate line starved its sink); reverted.
15. **vb_cas from a plain diode gave M3 134 to 149 mV of margin at tt and ff_cold and left the
    cascode short.** Cause: the diode's Vds (0.68 V) against M3c's (0.23 to 0.51 V), fed from
    an uncascoded sink that ran 7 to 16 % high. Fix: RW holds the diode's Vds near M3c's, with
    its own cascoded feed; RQ 12 kOhm puts M3 105 mV beyond Vdsat at tt.
16. **A start-up trap in the bias reference.** Cascoding the sink that feeds the pmos diode
    would let the cascode bias, that diode and its sink rest at zero together; an operating
    point cannot show it. Fix: that sink is left uncascoded; vb_cas has its own cascoded
    branch.
17. **The cascode M3c is short of headroom at the slow corners: -0.7 mV beyond Vdsat at
    ss_hot, 45 mV at ss_cold** (power bench, row `headroom`). Cause: the balance condition
    k*gm3*R3 = R1/Rs with gm3/I3 about 10.5 fixes I3*R3 near 0.53 V, and at 1.08 V that leaves
    about 0.55 V for M3 and M3c together. Fixed with margin (below, items 20 to 25).
18. **headroom_min_mv read 67 mV where the cascode had -0.7 mV.** Cause: ngspice's
    `compose v values a b c` read '... 67.97 -0.69 ...' as a subtraction. Fix: the bench
    fills the vector element by element before vecmin.
19. **A faulted copy's noise run was refused at ss_hot** ('singular matrix: check node
    xdut.xcore.xboost.g2'), so the planted fault was no catch. Cause: the op-log check failed
    every singular-matrix warning, including the one that ngspice's dynamic gmin stepping
    recovers from at the first Newton step. Fix: that warning passes when the gmin or source
    stepping that follows completes (blunc/oplog.py; a test for each case); any other
    singular matrix still fails.

## Margin, corners and mismatch

Figures are from the schematic, `signoff sim signoff/blunc.toml BENCH --corner CORNER`, one
bench at one corner, unless a line says otherwise.

20. **A pmos bleed into d3 beside R3 cost more than it gave.** With only 0.35 to 0.45 V across
    it, its noise term was 0.06 to 0.16, and its capacitance and output conductance cut h3 at tt
    by 13 to 25 %. Fix: the bleed feeds s3, M3's drain under the cascode, where it has 0.7 V.
21. **A fixed bleed of 2.5 mA into s3 raised C at x by 17 to 25 fF and NF at tt by 0.3 dB.**
    Cause: the cascode, carrying less current, lets M3's drain swing more (Miller). k fell to
    0.83 at ff_cold. Fix: the bleed follows the supply through a replica of the load (XBC,
    XBK, XBRX): 0.7 mA at tt, 1.3 to 2.7 mA at 1.08 V, none at 1.32 V.
22. **A plain pmos bleed was noisy** (short-channel pmos, about 1.7 times M3's noise per mS;
    0.09 to 0.1 at 2.5 mA). Fix: 77 ohm of source degeneration (XBRS), a quarter less.
23. **Rejected bleeds.** A series resistor into s3 with the bleed's capacitance to ground stole
    8 to 15 % of M3's signal; a resistor from vdd_cs put the most bleed at ff_cold, where k
    fell to 0.83; a longer-L copy of M3 for the bleed's replica broke corner tracking
    (reverse short-channel effect); a pull-down on g3 against M3's DIBL loaded vb_cs until the
    bias loop lost M3's current (6 to 18 % low).
24. **M3's current ratio reached +10.4 % at ff_hot** with one bias version: the bleed lifts s3
    65 mV above the replica's drain (DIBL, +5.6 %) and the bleed's own replica current adds.
    Fix: the bleed's reference diode at 1/96 of it; +5.4 % at ff_hot now.
25. **M3 had 94 mV beyond Vdsat at ff_cold** once it carried 6.6 mA in 144 fingers. Cause: q,
    M3's drain voltage, was 25 uA times a resistor, blind to the supply, and raising it took
    the cascode below 100 mV at ff_hot. Fix: q rises with the supply through RQV (94 kOhm from
    vdd_bias): 136 mV at ff_cold, cascode 107 mV at ff_hot.
26. **Sds21 and NF margins short at ss_hot and ff_hot: NF 4.33 and 4.68 dB, Sds21 6.25 and
    5.24 dB.** Causes, from the noise bench's terms and .ac probes of the drains: v(d1) reached
    only 0.8 of R1/Rs times v(x) ((1+A)*gm1*Rs = 0.8 with 12 M1 fingers), and v(d3) about 0.8
    of what cancels M1's noise (h3 = Z1*(1 + j*B*Rs)/Rs), so R1's and the output stage's terms
    were 1.6 times their budget; d1 and d3 rolled off 2 to 3 dB by 7 GHz; C at x (0.49 pF,
    0.6 pF of it M3's input through Cb3) made B*Rs about 0.55 at the band edges. Fixes: M1 at
    15 fingers, L1 8 nH, L3 2.1 nH, 100 um followers, M3 at 144 fingers with R3 86 ohm, L0
    2.7 nH: NF 3.74 / 3.77 dB and Sds21 8.3 / 7.9 dB at ss_hot / ff_hot.
27. **The outputs stay 37 to 45 degrees and 2 to 2.6 dB out of balance (rows phase_balance,
    gain_balance: at most 10 degrees and 1 dB).** Cause: the boost's gain A lags 20 to 56
    degrees across the band, a delay of about 20 ps set by M1's gate capacitance seen through
    the boost ((Cgs1/gm1)/(gm2*Rs), and Cgd1 multiplied by v(d1)/v(g1)), not by R2*C_d2.
    Balance needs h3 = (1+A)*gm1*Z1 and cancellation needs h3 = Z1*(1 + j*B*Rs)/Rs, so the two
    part by the phase of (1+A)*gm1*Rs wherever the boost lags. Attempts, each an .ac and noise
    run at tt and ss_hot: (1) M2 at half its width: A lagged 24 degrees at 3.1 GHz against 26;
    (2) A near 1 with R2 = 100 ohm and M1 at 24 fingers: A still lagged 24 degrees at 3.1 GHz
    (M1's gate load grows as A falls), phase imbalance 16 to 22 degrees, S11 -9.1 dB; (3) a
    cascode on M1 to take Cgd1 off the boost: d1 lagged 84 degrees at 7 GHz (the cascode node's
    pole at 0.6 mA); (4) twice the boost's current (2.4 mA, R2 150 ohm, 1.4 mW more, over the
    power limit with the bias): phase imbalance 27 degrees; (5) extra capacitance on d3 to
    equalise the drains' normalised responses: 17 degrees, but NF 4.6 dB at ss_hot (M1's
    noise no longer cancels at 7 GHz). Not met; the rows stay pending as unmet, with the
    schematic's worst figures.
28. **The extraction-growth run missed NF at ff_hot (4.59 dB) with 180 M3 fingers.** Cause:
    20 % more gate capacitance on M3 added about 0.1 pF at x. Fix: M3 at 144 fingers and
    L0 2.7 nH; the growth run then holds every binding row (design_review.rst, F1).
29. **Mirrors spread every stage by 2.5 %.** Cause: 1u/2u nmos units. Fix: 4u/8u units, 0.7 %.
30. **Every stage read 12.5 % high when the reference diode used 16 um fingers.** Cause: at
    L = 8 um, Vth moves 35 mV between 4 um and 16 um fingers. Fix: every unit is one 4 um finger.
31. **L = 4 um units read +2 % at ff_hot** (the reference cascode in triode at a unit Vgs of
    0.24 V, and low output resistance). Fix: L = 8 um units at iref/12.
32. **ngspice stopped with 'Parameter W is out of bounds'.** Cause: the cascode replica's width
    expression had the wrong units. Fix: corrected; widths are rounded to the 10 nm grid,
    which the layout script also needs.
33. **The cg ratio read -2.4 % in the macro against -0.4 % on device copies.** Cause: x sits
    2.3 mV above ground (L0's series resistance). Fix: R1S puts the replica's source there.
34. **The cg ratio read -1.9 % after L1 went to 8 nH.** Cause: the replicas' tap drop (0.125 V)
    no longer matched the stage's 0.165 V. Fix: vt = 0.165 V.
35. **Four replica fingers a stage at L = 0.13 um cost about 1 mA and failed mm_power.** Cause:
    each sink finger carried 125 uA. Fix: sinks of 40 fingers at L = 0.26 um (same W/L, four
    times the area), so four replica fingers take 240 uA; followers at 2.4 mA. mm_power
    16.2 to 17.7 mW over 30 samples at tt.
36. **The startup post read cg +24 %.** Cause: its own default ratios (cg 10) after M1 went to
    12.5 x iref. Fix: the ratios are given on the bench's post line, as for power, with no
    default.
37. **Replica fingers under 4 % spread are not reachable at L = 0.13 um within the power
    limit.** The stage devices themselves draw one length offset a device in the schematic
    (about 2 % of current for M1, M2 and M3), and the replicas add about 4 % for four fingers:
    mm_i_cg 0.046, mm_i_boost 0.048, mm_i_cs 0.038, mm_i_sf 0.029 (30 samples at tt). Each
    drawn finger extracts as its own device, which averages the stage devices' share.

## The drawn core

Figures are from the extracted core (layout/blunc_core.py, `signoff extract`, capacitance
only) with the route resistances of blocks/blunc_routes.spice, `signoff sim
signoff/blunc.toml BENCH --corner CORNER`, one bench at one corner, unless a line says
otherwise.

38. **Sds21 at 5 GHz fell from 9.17 dB on the schematic (signoff run on commit 11235fa) to 2.0
    dB on the first extracted core at tt (sp, on the layout before commit 50f88c6).** Cause:
    the first placement put each coupling MIM beside its device, so the RF gate nets and the
    drains ran long routes with their capacitance to the substrate and to each other. Fix: the
    coupling MIMs over their devices with the gate nets on via stacks under them, the gate
    resistors turned under their MIMs, the cascode over M3, the followers side by side
    (layout/floorplan.py): 8.0 dB at 5 GHz at tt (sp, extracted, commit 50f88c6).
39. **Sds21 at 7 GHz stays under 6 dB on the extracted core (row sds21), and NF over 4.5 dB
    at ss_hot and ff_hot (row nf).** The plain schematic holds both with margin at its worst
    corner (Sds21 9.99 dB at ss_hot, NF 3.77 dB at ss_hot; `signoff sim ... --schematic` on
    commit b14431d); the extracted core reads 4.57 dB and 4.72 dB at ss_hot. Cause: the
    wiring capacitance of the drawn core on d1's side. With every wiring capacitor deleted from
    the extracted netlist (a copy of the review_input run at tt), v(d1)/v(x) at 5 GHz comes back
    from 5.07 to 8.06 and C at x from 480 to 262 fF; deleting only d1's 30 fF gives 6.22, only
    the follower gate gp's 33 fF 5.95, only g1's 21 fF 5.61, only rfin's 62 fF 5.38. R1 with
    L1's peaking is steep in C_d1 near 5 GHz, so 60 to 80 fF more on d1 (through Csf) costs a
    third of v(d1), and M1's noise is left uncancelled at 7 GHz.
    Attempts after item 38, each judged by sp runs on the extracted core: (1) R1 250 to 200 ohm
    with R3 86 to 69 ohm (the balance k*gm3*R3 = R1/Rs kept), R1*C_d1 a fifth shorter; (2) L1,
    L3 and L0 retuned; a later sweep at ss_hot on this commit's extracted core (L1 3 to 8 nH, L3
    2 and 3 nH) gave at best Sds21 4.88 dB with L1 5 nH and L3 3 nH, but NF 4.94 dB there,
    against 4.57 dB and 4.72 dB with L1 8 nH; (3) 80 um followers for 100 um, less capacitance
    on d1 (the follower gain falls to 0.43 at ss_hot, row follower_gain); (4) M1 at 18 fingers
    for 15, with L3 at 3 nH; (5) Cb3 55 x 54, 57 x 56 and 58 x 57 um (k at ff_cold 0.846, 0.854,
    0.858; Sds21 at tt 5.71, 5.64, 5.60 dB): k against C at x. The figures of attempts 1, 3 and 4
    alone were not kept. Not met: the rows stay pending with the worst corner's figure. What
    is left is the layout of d1's side: d1, gp and g1 drawn with less capacitance (shorter
    routes from M1's drain and R1 to the Csf plate, the Csf bottom plate and the follower gates'
    straps away from the ground tracks), or the Csf made smaller so that its bottom plate adds
    less.
40. **The crossings bench named a bench, bias, that had been folded into power.** The
    crossings run stopped at each crossing's bias step. Fix: benches/crossings.py runs power,
    review_input, sf, sp and noise.
41. **Attempt 6 on d1's side (layout) gained 0.15 dB of Sds21 and lost 0.02 dB of NF.** vdd_sf's
    trunk moved between the two Csf (its Metal3 track had run under Csf+'s gate plate, 7.4 fF on
    gp against 2.8 fF on gn), vb_cas's second trunk removed, d1's track and trunk narrowed to 0.5
    and 0.6 um: gp 33.4 to 29.4 fF, d1 30.2 to 29.2 fF, g1 21.2 to 21.1 fF; Sds21 at ss_hot 4.57
    to 4.72 dB, at tt 5.64 to 5.79 dB; NF at ss_hot 4.72 to 4.74 dB (sp and noise runs on the
    extracted core of a scratch branch, not merged: the gain is within the rows' miss and NF
    moved the wrong way). Cause of what is left, from extracting the nets of a cut copy of the
    GDS piece by piece: most of the capacitance on d1, gp and g1 is the devices' own geometry,
    not routing. On d1 (29 fF): M1's drain stripes 8 to 9 fF (6 of it to rfin), Csf+'s top
    plate 7.6 fF, R1's head 2.9 fF, the route 9 fF. On gp (29 fF): the Csf bottom plate to the
    substrate 14 fF. On g1 (21 fF): Cg1's plate 15 fF. Layout alone can't take back the 1.3 dB
    of Sds21 and 0.24 dB of NF that ss_hot misses; what is left is a change of devices (M1's
    stripe geometry, a smaller Csf). Neither was tried: attempts 1, 3, 4 and 5 of item 39
    changed R1 and R3, the inductors, the followers' width, M1's finger count and Cb3, never
    M1's drain geometry or Csf (36.5 x 36.5 um throughout). The rows sds21, nf, mm_sds21 and
    mm_nf were then recorded as out of reach (doc/attempts/), and that record was not true:
    the review of the drawn core (design review D2, D3) deleted one layout coupling, d3 to g3
    (13.7 fF), from a copy of the extracted netlist and got back 0.7 dB of Sds21 and 0.2 dB of
    NF at ss_hot, and no bound of the kit or of the power limit was shown. The out-of-reach
    lists came off; the redesign and the redrawn core follow (items 48 on).

## The model

42. **The model's NF read 0.72 dB under the extracted macro's at tt** once each device carried
    its gate noise. Causes: the noise fit S0 + S2 f^2 ran least squares on columns 1 and f^2
    (1e19 in Hz^2), which lost a flat density (S_d 9.9e-23 for 1.12e-22), and ngspice's echo
    gave six digits, too few for the cross density of drain and gate noise (a difference of
    the third digit of a 0.1 % part). Fixes: both columns scaled near 1 before the fit (test
    test_fit_of_a_flat_density_at_ghz_keeps_its_value), and print at ten digits. The
    correlation then reads 0.39 to 0.43 at every device, as the PSP model's induced gate noise
    is known to.
43. **With drain noise alone the model's M3 term was 35 % high and M1's 40 % low** (0.341 and
    0.044 against the macro's own 0.253 and 0.073, extracted core at tt), though the sum agreed
    within 0.06 dB at every corner by luck of the signs. Cause: M3's and M1's induced gate
    noise, correlated with their drain noise, reaches the output through their gates' finite
    impedance (Cb3 to x, the boost at g1) and partly cancels the drain noise there. Fix: each
    device as a noisy two-port (S_d, S_g and the cross density S_dg from its block's .noise)
    and the transfers of every node from probe currents; every term now agrees with the
    macro's own device-by-device .noise within 4 % at tt but the bleed's (11 %) and the input
    route's, R1's once n1 was probed too
    (R1's noise current is shunted by n1's wiring capacitance: 0.146 against 0.129 before).
44. **The planted slip 'R3 20 % off balance' is caught by headroom, not by a noise row.** At 5
    GHz L3 resonates with d3's capacitance near 4.3 GHz, so a longer R3 lowers the resonance's
    Q and barely moves v(d3) there (|H3| 6.38 to 5.83 at tt); the model's M1-group term grows
    (0.22 to 0.29 at ss_hot) but the 90 mV more across R3 takes the cascode's headroom first
    (55 to 72 mV against 100). The M1-group term itself is over the 0.2 that design review R3
    budgets, 0.22 and 0.23 at ss_hot and ff_hot at 5 GHz (signoff/pending, m1group_edges).
45. **The planted model bug 'M1's residual term dropped' is too small for row model_nf.** The
    term is F_m1 at 5 GHz, 0.052 to 0.109 at the five corners on the extracted core (F 1.70 to
    2.26; model bench of the signoff run on commit 71dae12): leaving it out moves the model's NF
    by 0.10 to 0.21 dB, under the locked row's 0.5 dB, and that run's faults check found no
    model_nf item turned to fail. M1's noise cancels well at 5 GHz (residual e 0.37 to 0.44);
    the term grows at the band edges, where the model is not judged. The fault stays planted,
    as a listed miss in signoff/pending.
46. **No bench simulates the core's ground route.** ngspice takes every node named gnd for its
    ground, a subcircuit's pin of that name too: inside blunc_core and each block, gnd is node 0
    whatever the pin is wired to, so Rgnd (1.155 ohm, gnd to gnd_c) in blunc_routes hangs from a
    node that nothing else reaches (v(xdut.gnd_c) is 0; a three-line deck shows the rule). The
    route is M2's source return and the sinks' (common-mode at the outputs). Stand-in: the model
    carries its noise beside its sum (f_inner_gnd, under 0.001 of F). Fix, not made: a ground
    pin of another name through the blocks, the layout's labels, the routes and LVS.
47. **A planted fault's layout build failed in CI with FileNotFoundError on
    /tmp/bondpad_code_pre.py.** Cause: the kit's PCell library writes each preprocessed module
    under a fixed name in the temporary folder and removes it after import; the faults check
    builds the layout of three patched copies at once (m3_gate_on_bias, thin_m3_source_return,
    r3_off_balance), and one build removed the file that another was reading (.ci/run on a
    clean clone of commit 1c64181: faults 3 of 5, m3_gate_on_bias an error). Fix: the Makefile
    gives each layout build its own TMPDIR, which the library's tempfile honours.

## The redesign for bandwidth and noise

Figures are from the annotated schematic ("the vehicle"): the schematic core from blocks/ with
every RF transistor written finger by finger as the extraction writes it and the wiring of the
first drawn core's extraction, each RF net scaled to its budget for the redrawn core (d1, gp, gn
20 fF; g1 15; g3 70; rfin 40; d3 50; s3 70; the couplings d3-g3, g3-s3, d1-rfin 3 fF), run with
`signoff sim signoff/blunc.toml BENCH --corner CORNER --schematic`. Checked against the first
drawn core's own extraction at ss_hot: Sds21 4.563 against 4.574 dB, NF 4.726 against 4.724 dB.
The vehicle is a measurement for design, never the product's netlist (doc/bandwidth.md).

48. **The old drawing's ground route moved M1's current by 8 %.** Once the core's ground pin
    was named vss (ngspice takes any node named gnd for its ground, so the 1.155 ohm route had
    reached no bench, item 46), its 8.7 mV drop under the bias replicas' sources, against M1's
    source at the macro's ground through L0, read cg +7.8 % on the schematic at tt. Fix: the
    redrawn core's ground route is budgeted at 0.2 ohm (vehicle runs use 0.2 ohm until it is
    drawn).
49. **A bleed fed into d3 damped L3's peaking.** With about 0.4 V across it, its output
    conductance took h3 at 3.1 GHz from 5.5 to 4.2 and Sds21 at ss_hot to 4.9 to 5.2 dB. Fix: the
    bleed stays in s3, where the node is the cascode's 1/gm and its output conductance does not
    matter.
50. **A wider cascode (360 um) or a wider M3 (324 um) bought no headroom or gain.** The cascode's
    Vdsat fell 10 mV at the hot corners while d3 gained about 150 fF; M3's gm rose 4 % at ss_hot
    while C at x rose 35 to 60 fF. Fix: both kept (240 and 288 um).
51. **The supply-sensing bleed starved M3 and the cascode at ss_cold (about 90 mV each).** Its
    replica node followed the cascode's Vgs, highest when cold, so the bleed fell to 0.45 mA.
    Fix: the bleed is a fixed share of M3's current, referenced to one M3 finger on vb_cs;
    M3's headroom over 30 mismatch samples at ss_cold 101.5 to 141.2 mV (vehicle).
52. **The boost's lag could not be peaked away in series.** At low frequency A lags by R2 times
    the whole load on d2, y and g1; Lb (4 nH) only added second-order terms that lifted |A| and
    added lag: 49 degrees at 3.1 GHz with R2 300 ohm. Fix: less load and less R2 (M1 8 fingers,
    R2 220 ohm, M2 16 fingers at 1.6 mA) and a shunt-peaking inductor L2 in R2's feed, whose zero
    at R2/L2 gives back phase; L2 above about 3 nH resonated with d2 near 7 GHz and turned A's
    phase (4 nH: 13.6 degrees of output imbalance), so 2.5 nH.
53. **M1's gate load was mostly Cgd times the drain's swing.** d1 swings about three times g1,
    so each finger put about 5.5 fF on g1. Fix: M1 at 8 fingers and 100 uA a finger; A's lag at
    3.1 GHz from 49 to 17 degrees at ss_hot; the outputs within 8 degrees and 0.9 dB over the band
    at all five corners (vehicle).
54. **Removing the boost's lag made C at x read higher.** The lagging (1+A)*gm1 had an inductive
    part that hid about 150 fF: row cx went from 412 to 600 to 650 fF and L0's resonance moved
    down. Fix for the resonance: L0 2.2 nH. The row itself is worked in items below.

### Second round, input side (vehicle as above)

55. **Smaller followers lost the sinks' headroom.** Cutting the followers to save power let their
    outputs fall, and the sinks under them came short of 100 mV beyond Vdsat at ss_hot. Fix: the
    followers kept at 40 fingers; the power came from the input side and the sinks instead.
56. **A plain cut of the input currents broke the gain balance.** Less current in M1 and M2 at the
    same loads moved v(d1) against v(d3). Fix: M1 0.75 mA (8 fingers), M2 1.4 mA (16 fingers) with
    R2 245 ohm, R1 widened to 5 um (its length re-set for the same 215 ohm with its route), so that
    the gains meet again.
57. **More peaking of d1 at 7 GHz cost M1's cancellation.** h1 above h3 at the band edge leaves
    M1's noise on the outputs. Fix: L1 set by the phase and gain balance, not by |v(d1)| alone.
58. **L1 at 9 nH lost the phase balance** (v(d1) leads v(d3) at 7 GHz). Kept at 8 nH on the
    vehicle; 7 nH on the extracted core (item 66).
59. **L2 at 3.25 nH and more turned A's phase at ss_cold** through d2's resonance. Fix: L2 3 nH.
60. **Row cx flatters a lagging boost.** C at x is Im(Y)/w with L0 removed; a lagging (1+A) gm1
    hides part of the input's capacitance (item 54), so the row reads less C the worse the boost
    lags. A row met by a lagging boost is no design margin; the phase of A is printed beside it
    (review_input: a_phase_*_deg).

### Second round, cancelling side and sinks (vehicle as above)

61. **M3 at 144 fingers put C at x over its budget at ff_cold** (651 fF, 600 allowed). Fix: 120
    fingers (85 fF less at x) for 7 % of gm3.
62. **Sinks at 2.4 mA cost 0.5 mW for 0.01 of noise factor at 7 GHz.** Fix: 2.15 mA a side. A
    degenerated sink was tried and lost: the outputs leave it about 0.24 V in all, so its resistor
    gets under 0.1 V and gm*R stays near 1 (96 fingers over 30 ohm: 22 % less sink noise, 78 mV
    of headroom).
63. **Each sink's bias capacitor to ground wasted the sink's gm.** Fix: the capacitor runs from
    each sink's gate to the other output, so each sink pulls on its output in antiphase with its
    follower and adds its gm to the differential gain (Sds21 up 0.5 to 0.9 dB on the vehicle);
    18 x 18 um took mu to 1.09 at 20 GHz, 10 x 10 um keeps it at 1.23 or more.

### The hand-placed core, extracted (signoff sim on its extraction)

Figures below are from `signoff sim signoff/blunc.toml sp noise power --corner C` on the
extraction of the hand-placed core (commits 109f36f and 24141b8), unless said otherwise.

64. **The route resistances that the drawing first gave undid the redesign.** The first
    connected drawing returned M2's source and the sinks through thin straps and single via
    stacks: the core's ground route read 7.9 ohm, and Sds21 at ss_hot 5.16 dB, NF 4.54 dB, gain
    imbalance 3.6 dB. The same extraction with that one resistor at 1.155 ohm read 6.47 dB and
    4.32 dB (at 0.2 ohm 6.38 dB: some degeneration of M2 helps the balance). Fix: M2's source bus
    drawn 1.5 um tall and cut over its length to a second vss pin on the west edge, the sinks'
    shared source bus cut over its length: 1.01 ohm. Cause: vias of 20 ohm a cut dominate every
    route; a stack needs area.
65. **The vehicle's budgets were not all drawable.** gp and gn carry Csf's Metal5 plate (about 27
    fF of its own against a 20 fF budget), g3 carries Cb3's plate (about 64 fF against 70). The
    rows wiring_gp, wiring_gn, wiring_g3, wiring_s3, wiring_d3, wiring_g1 and couple_g3_s3 miss
    on this drawing (signoff/blunc_core.toml, listed in signoff/pending); with them the extracted
    core still holds Sds21 6.75 dB and NF 4.37 dB at ss_hot.
66. **L1 8 nH and L3 3.2 nH left the outputs 13 degrees apart on the extracted core** (ss_hot).
    L3 alone at 3.8 nH: 10.1 degrees; L1 alone at 7 nH: 10.7 degrees; L1 7 nH with L3 4.4 nH: 5.3
    degrees but 1.6 dB of gain imbalance. Fix: L1 7 nH, L3 3.6 nH: 6.9 to 9.8 degrees and 0.35 to
    0.91 dB at the five corners.
67. **R3 73 ohm left the cascode 70 mV beyond Vdsat at ff_hot** (wcs resistors with ff devices,
    the largest drop across R3). 17 % more bleed alone gave 3 mV; R3 70 ohm 84 mV; R3 67 ohm 99 mV.
    Fix: R3 67 ohm with the bleed's mirror at 1.75: 101 mV at ff_hot, NF at ss_hot 4.32 to 4.37 dB.
    The margin is thin: row mm_headroom (30 samples at ss_cold, M3 nominal 112 mV) is judged in
    the sign-off run.
68. **L0 at 2.2 nH left NF at ss_hot 0.16 dB higher at 3.1 GHz than at 7 GHz** on the extracted
    core (4.37 / 4.21 dB), M3's uncancelled term (0.57 of F - 1 at 3.1 GHz) largest at the low
    edge. Fix: L0 2.4 nH, which moves x's resonance down: 4.17 / 4.24 dB, S11 -10.6 dB (2.3 nH:
    4.26 / 4.22 dB; 2.5 nH: 4.09 / 4.25 dB). After the supply routes were redrawn (item 69) 2.4
    nH read 4.14 / 4.30 dB, so L0 went to 2.3 nH: 4.23 / 4.29 dB (2.35 nH: 4.18 / 4.30 dB).
69. **The boost's and the bleed's supply routes read 25 and 60 ohm.** Both came down from the
    north edge on 1 um Metal4 and 0.5 um Metal3 (the bleed's 1.6 mA at 3.2 mA a micron on that
    Metal3). The bleed's supply drop took the cascode's headroom at ff_hot (item 67). Fix: vdd_bst
    enters at the west edge on 1.5 um Metal3 beside R2 (5.8 ohm), vdd_cs at the south edge beside
    the bleed on 1.5 um Metal4 and 1 um Metal3 (12.3 ohm); the cascode then reads 128 mV at ff_hot
    with R3 67 ohm, so R3 went back to 70 ohm (115 mV there, the gain imbalance at ss_hot 0.98 to
    0.87 dB, the phase imbalance at ss_cold 8.3 to 6.8 degrees). R2 at 265 ohm, to restore the
    boost's old R2 plus route, was tried and kept the phase imbalance 1.2 degrees higher.
70. **The planted boost-loop fault hardly rings on this design.** Lb at 40 nH (the plant that made
    the first design's loop ring) read a ring ratio of 0.0037 at ff_cold on commit 24141b8 (row
    ring: at most 0.01), and so did the other plants tried on copies there: Lb 3 and 10 nH, L2 30
    to 300 nH, 1 and 4 pF on d2 (0.0004 to 0.0054; kick bench at ff_cold and tt, extracted core),
    R2 twice and four times its length (0.0006 and 0.0008, schematic). With L0 2.4 nH, R3 70 ohm
    and the redrawn supply routes (commit 5da37bf) the plant read 0.0107 at ff_cold and the row
    caught it; with L0 2.3 nH (commit 84f3532, item 68) it reads 0.0040 and the row does not. L0
    is set by the noise figure, not by the fault: the redesigned boost (R2 245 ohm, M1 at 8
    fingers, Lb 0.3 nH) leaves the loop well damped, and the fault stays in as a listed miss.
