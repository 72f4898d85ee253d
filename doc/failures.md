# Design failures

Each failure met while building blunc, with its cause and its fix. Figures are from the
schematic at tt (`signoff sim signoff/blunc.toml BENCH --corner tt`) unless a corner is named.

## First cut (issue 2)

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
    about 0.55 V for M3 and M3c together. Not fixed in the first cut (pending): a wider
    cascode (lower Vdsat), a higher gm3/I3, or a lower R1/Rs are the ways.
18. **headroom_min_mv read 67 mV where the cascode had -0.7 mV.** Cause: ngspice's
    `compose v values a b c` read '... 67.97 -0.69 ...' as a subtraction. Fix: the bench
    fills the vector element by element before vecmin.
19. **A faulted copy's noise run was refused at ss_hot** ('singular matrix: check node
    xdut.xcore.xboost.g2'), so the planted fault was no catch. Cause: the op-log check failed
    every singular-matrix warning, including the one that ngspice's dynamic gmin stepping
    recovers from at the first Newton step. Fix: that warning passes when the gmin or source
    stepping that follows completes (blunc/oplog.py; a test for each case); any other
    singular matrix still fails.
