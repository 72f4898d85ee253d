# Design review: findings and the runs that show them

The project's own review table. Each finding of the design review of the plan (R1 to R10) and
each case of the second review of the plan is named with the run that shows it, the figure,
and whether it is met. Unless a row says otherwise every figure comes from the **schematic**
(the five blocks as hand-written SPICE, estimated wire loads in blunc_core, the inductors as
blunc_ind), from one whole `signoff run signoff/blunc.toml` on commit 11235fa (the benches'
logs in build/signoff/blunc/spec/BENCH/CORNER). Nothing here is from an extracted layout or
from the model: neither exists yet.

## Findings of the design review

| # | finding | run | figure (schematic) | met |
|---|---|---|---|---|
| R1 | C at x twice its budget | bench review_input (L0 made 1 H, its substrate resistor 1 TOhm; C = Im(Y)/w), row `cx`; bench sp for S11 | C at x 492 / 481 / 458 fF at 3.1 / 5 / 7 GHz at tt, 495 / 476 / 444 fF at ss_hot, at most 507 fF (ff_cold) against the 600 fF budget. S11 at 3.1 / 7 GHz: -11.6 / -11.6 dB at tt, -11.5 / -11.9 dB at ss_hot; s11_max_db -11.6 dB at tt, -11.1 dB worst (ff_cold) | yes |
| R2 | the Cb3 divider starves M3 | bench review_input, row `k_divider`; bench noise (`--terms`) for M3's term | k = 0.861 at tt, 0.877 at ss_hot, 0.840 at ff_cold (pending: 0.85 wanted). M3's noise term 0.23 at 5 GHz at tt (0.26 at ss_hot), against the plan's 0.43 | at tt yes; ff_cold open |
| R3 | cancellation only at the input resonance | bench noise (`--terms`), printed row `m1group_edges` | M1-group term (M1, M2, R2, Lb, M1's gate resistor) 0.135 / 0.097 / 0.240 at 3.1 / 5 / 7 GHz at tt; 0.21 / 0.19 / 0.43 at ss_hot, against 0.2 budgeted at the band edges. NF still meets its limit (4.33 dB worst, ss_hot) | at 3.1 and 5 GHz at tt; 7 GHz over budget (pending) |
| R4 | the drains do not track | bench review_input: v(d1)/v(x) against -v(d3)/v(x) | at tt, magnitude 4.54 / 4.35 / 3.53 against 4.50 / 4.65 / 4.48 (0.08 / -0.58 / -2.07 dB) at 3.1 / 5 / 7 GHz, phase -16 / -29 / -39 degrees; at ss_hot 0.43 / -0.20 / -1.36 dB, -15 / -26 / -35 degrees. Sds21 holds 6.25 dB worst (ss_hot, 7 GHz) and NF 4.33 dB worst, but d1 still lags d3: most of the phase is the boost's (A lags 26 to 54 degrees from R2 and d2's capacitance, see the note on Lb in blocks/blunc.spice) | gain: yes; tracking in phase: no, open for the corners issue |
| R5 | follower gain of 0.6 not reachable | bench sf (follower block, 225 ohm drive, 50 ohm ports), printed row `follower_gain`; bench sp | gain from d1 0.466 at tt, 0.447 at ss_hot (0.5 planned; 0.45 wanted by the printed row), Cin 97 fF; sds21_min_db 7.47 dB at tt, 6.25 dB at ss_hot | Sds21 yes; follower gain at ss_hot 0.447 (pending) |
| R6 | follower outputs at 0 V | bench power (operating point), row `headroom`; bench p1db | outputs at 0.547 V (tt), 0.372 V (ss_cold), 0.686 V (ff_cold); sinks 288 / 124 / 438 mV beyond Vdsat (tt / ss_cold / ff_cold), followers at least 455 mV. gain_error_db 0.12 dB at tt, 0.20 dB at ss_cold. The cs cascode is the device short of headroom: 151 mV at tt, 45 mV at ss_cold, -0.7 mV at ss_hot (pending) | followers and sinks yes; cascode at ss no |
| R7 | nmos-only bias; DIBL breaks the ratios | bench power, rows `ratio_cg`, `ratio_boost`, `ratio_cs`, `ratio_sf` (stage current over its ratio of iref) | cg -2.3 / -3.2 / -3.8 / -1.9 %, boost +0.1 / -0.9 / -1.3 / +0.5 %, cs +0.7 / -0.4 / -0.8 / +1.2 %, sf -0.4 / -1.8 / -2.3 / 0.0 % at tt / ss_hot / ss_cold / ff_cold, all within 10 %. The bias block feeds each replica through a resistor copy of its stage's load, with its drain at its device's drain voltage (blocks/blunc_bias.spice) | yes |
| R8 | mu cannot certify stability; a failed operating point is silent | bench kick, row `kick_ring`; fault `boost_loop_rings`; the post step's op-log check (blunc/oplog.py, tests/test_oplog.py) | ring ratio at most 3.0e-4 (ff_cold) against 0.01, every corner, input 50 ohm, open and shorted; mu_min 3.53 worst (ss_hot). The planted fault (Lb ten times too large) fails the kick row; an operating point that fell back to a transient fails every bench's post step | yes |
| R9 | the model cannot reach 0.5 dB as planned | the model bench | not built (the model issue) | open (pending `model`) |
| R10 | NF counted the output loads' noise | pytest tests/test_extraction.py: matched 3 dB and 6 dB pads read 3.0103 and 6.0206 dB; the noise bench's source and loads are noiseless (noisy=0) | pads within 0.05 dB of their loss | yes |

Where the review's budgets moved: C at x came out 0.45 to 0.51 pF with M3's cascode, so L0
is 2.5 nH, not 1.9 nH; Cb3 is 4 pF, not 2.5 pF (k 0.86 at tt); the followers are 120 um, the
gain 0.47, and R1 is 250 ohm for Sds21; A is 2.35, not 2.5 to 3.

Noise-factor terms at 5 GHz, tt (noise bench, `--terms`; F - 1 = 0.957, NF 2.92 dB): M3 0.231, R1 0.209,
followers 0.110, sinks 0.078, L0 0.076, R3 0.060, cascode 0.044, M1 0.043, M2 0.039, L1 and L3
0.019, wires 0.016, R2 0.013, gate resistors of M2 and M3 0.009, follower resistors 0.005,
bias 0.000. At ss_hot: F - 1 = 1.276 at 5 GHz and 1.709 at 7 GHz (NF 4.33 dB).

## The planted fault of the first cut

`tests/faults/open_m3_input.patch` lifts Cb3 off x (its free plate to ground), so M3 sees no
signal and M1's noise is no longer cancelled on d3. As `[[fault]] open_m3_input` it must turn
the locked `nf` row from pass to fail; it does (faults check, same signoff run).

## Cases from the second review of the plan

| case | held for the plan? | status | what was done |
|---|---|---|---|
| 1. Sign-off extracts only capacitance, so the NF row can pass a layout whose wire resistance breaks the limit | yes: a capacitance-only extraction drops every route's resistance, and a narrow rfin route would also lower C at x | not built yet (listed in signoff/pending as `wire_resistance`) | the rule is in doc/layout.md; meanwhile blunc_core carries estimated, noisy route resistances (rfin 0.5 ohm, M3's source return 0.2 ohm), whose noise term is 0.016 at 5 GHz at tt (noise bench, `f_wires_5g`) |
