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
8. **The kick post step found no v(x) or v(y).** Cause: the deck writes v(rfin) and v(xdut.y).
   Fix: the post step takes either spelling of each node, one per file.
9. **The raw reader refused the review noise file ('a variable is named twice').** Cause:
   names with spaces (a resistor's 'body thermal noise') were cut at the first space, and
   ngspice names the PSP flicker term twice. Fix: names are read between tabs; a caller may
   number true duplicates (`duplicates="number"`).
10. **`sp lin 2 f1 f2` gave one point.** Cause: ngspice 45's linear sweep of two points.
    Fix: the decks use three or more points and the post step refuses a missing point.
