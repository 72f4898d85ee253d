# blunc datasheet

blunc is a wideband noise-cancelling balun low-noise amplifier, a hard macro for the
ultra-wideband receiver (3.1 to 7 GHz) of a body-worn patch chip, in IHP SG13G2 with sg13_lv
devices at 1.2 V. A 50 ohm single-ended input drives a gm-boosted common-gate stage (the match)
and a cascoded common-source stage that senses the same node; the two drains carry the signal
in antiphase and the common-gate device's channel noise in phase, so a differential output
through a source-follower pair cancels that noise. The core (190.5 x 256.6 um) is drawn; the
four inductors (L0 2.7 nH, Lb 4 nH, L1 8 nH, L3 3 nH, Q = 8) sit outside it.

**Not signed off.** The last sign-off run ends SIGNOFF OPEN: Sds21, NF, their mismatch rows and
the outputs' balance miss their limits, each with its attempts recorded (doc/failures.md,
doc/attempts/). Every figure below names its source: **extracted** (the drawn core, extracted
with capacitance only, with the route resistances of blocks/blunc_routes.spice and the
inductor model), **schematic** (the hand-written blocks) or **model** (blunc/model.py,
blunc/linearity.py).

The figures and plots come from one sign-off run, `signoff run signoff/blunc.toml` on commit
71dae12 (build/signoff/blunc: every bench at the five corners, 30 fixed-seed mismatch samples
where a row asks for them), unless a line says otherwise. The model's figures are from the
model bench of that run; its code moved after it only in where the ground route's term stands
(beside the sum, not in it: under 0.001 of F).

## Pins

| pin | direction | what |
|---|---|---|
| rfin | in | 50 ohm single-ended RF input, DC at 0 V through L0 (no DC block needed) |
| outp, outn | out | differential output, source followers into 2 x 50 ohm (100 ohm differential); DC 0.32 to 0.63 V over the corners (power bench, extracted, commit b14431d); AC-couple the next stage |
| iref | in | reference current, 50 uA, drawn from the supply by the bias network |
| vdd_cg, vdd_bst, vdd_cs, vdd_sf, vdd_bias | supply | the common-gate, boost, cancelling and follower stages and the bias network, each its own pin |
| gnd | ground | common ground; M3's source returns to it on its own route inside the macro |

## Operating conditions

| condition | range |
|---|---|
| supplies (all five pins at one voltage) | 1.08 to 1.32 V, 1.2 V typical |
| reference current | 50 uA into iref |
| temperature | -20 to 85 C |
| source and loads | 50 ohm source; 50 ohm from each output to ground (100 ohm differential) |
| process corners signed off | tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ff_hot (1.08 V, 85 C, passives wcs), ff_cold (1.32 V, -20 C), ss_cold (1.08 V, -20 C) |

## Results

Extracted core, at tt / ss_hot / ff_hot / ff_cold / ss_cold. Margin is the worst corner's distance
from the limit, negative where it misses. Limits in bold are the specification's (locked); the
others are the project's own rows from its design review, or printed.

| figure (bench) | limit | tt | ss_hot | ff_hot | ff_cold | ss_cold | margin | met |
|---|---|---|---|---|---|---|---|---|
| S11, worst in 3.1 to 7 GHz, dB (sp) | **at most -8** | -11.22 | -11.49 | -12.01 | -11.01 | -10.32 | 2.32 dB | yes |
| Sds21, lowest in 3.1 to 7 GHz, dB (sp) | **at least 6** | 5.64 | 4.57 | 4.48 | 6.39 | 6.17 | -1.52 dB | no |
| NF, worst in 3.1 to 7 GHz, dB (noise) | **at most 4.5** | 3.80 | 4.72 | 4.81 | 3.15 | 3.23 | -0.31 dB | no |
| mu, lowest in 0.1 to 20 GHz (sp) | **above 1** | 1.93 | 1.86 | 1.91 | 1.98 | 1.93 | 0.86 | yes |
| gain error of a -24 dBm tone at 5 GHz, dB (p1db) | **at most 1** | 0.131 | 0.126 | 0.115 | 0.136 | 0.168 | 0.83 dB | yes |
| Sds21 at 5 GHz, dB (sp) | **6 to 40** | 9.60 | 8.46 | 8.38 | 10.48 | 9.94 | 2.38 dB | yes |
| Sds21 at 5 GHz, spread over the corners, dB | **at most 3** | - | - | - | - | - | 0.90 dB (2.10) | yes |
| supply power, buffers and bias, mW (power) | **at most 18 at tt** | 16.75 | - | - | - | - | 1.25 mW | yes |
| model NF minus extracted NF at 5 GHz, dB (model) | **at most 0.5** | 0.0035 | 0.0005 | 0.0022 | 0.0012 | 0.0044 | 0.496 dB | yes |
| ring ratio after kicks (kick) | **at most 0.01** | 4.9e-4 | 4.9e-4 | 4.8e-4 | 4.9e-4 | 3.7e-4 | 0.0095 | yes |
| stage currents 20 us after the ramp, worst error, % (startup) | **at most 10** | 2.34 | 3.04 | 1.53 | 1.73 | 3.43 | 6.6 % | yes |
| bias lines' overshoot after a 10 % step, % (startup) | **at most 25** | 4.78 | 4.12 | 4.22 | 5.30 | 4.75 | 19.7 % | yes |
| two-tone IIP3 at 6 GHz, 10 MHz apart, dBm (model, stretch) | **at least -10** | -3.11 | -2.90 | -2.38 | -3.37 | -3.99 | 6.0 dB | yes |
| SFDR in 500 MHz, dB (model, stretch) | **printed** | 54.06 | 53.73 | 54.06 | 54.23 | 53.77 | - | - |
| S11 to 10.6 GHz, dB (sp, stretch) | **at most -8** | -5.71 | -5.43 | -5.43 | -5.88 | -6.07 | -2.57 dB | no (printed) |
| NF at 5 GHz, dB (noise bench at 5 GHz, in the model bench) | - | 2.80 | 3.51 | 3.54 | 2.30 | 2.36 | - | - |
| least Vds - Vdsat of the RF devices and sinks, mV (power) | at least 100 | 155.5 | 111.5 | 127.2 | 169.7 | 103.7 | 3.7 mV | yes |
| stage currents against their ratios of iref, % (power) | within 10 | -2.3 to -0.8 | -3.0 to -1.9 | -1.2 to +1.5 | -1.7 to -0.5 | -3.4 to -1.6 | 6.6 % | yes |
| k = v(g3)/v(x) at 5 GHz (review_input) | at least 0.85 | 0.874 | 0.890 | 0.886 | 0.854 | 0.885 | 0.004 | yes |
| C at x, largest in the band, fF (review_input) | at most 600 | 486 | 481 | 507 | 499 | 433 | 93 fF | yes |
| largest phase imbalance in the band, deg (sp) | at most 10 | 37.9 | 34.9 | 34.7 | 40.6 | 38.8 | -30.6 deg | no |
| largest gain imbalance in the band, dB (sp) | at most 1 | 3.01 | 2.80 | 2.85 | 3.19 | 2.39 | -2.19 dB | no |
| follower gain from d1 at 5 GHz (sf, printed) | 0.45 wanted | 0.457 | 0.432 | 0.445 | 0.473 | 0.456 | -0.018 | no (printed) |

The schematic (`signoff sim ... --schematic`, commit b14431d) holds Sds21 9.99 dB and NF 3.77 dB
at its worst corner (ss_hot); the loss to the drawn core is the capacitance of its devices and
wiring on d1's side (doc/failures.md, items 39 and 41). What the benches leave out: the routes
inside the core (g3, d3, M1's own rfin branch) and the ground route; the model estimates them at
0.05 dB more NF at 5 GHz (nf_5g_model_inner_db: 2.86 / 3.56 / 3.58 / 2.35 / 2.41 dB).

The transistor-level two-tone transient of the extracted macro at tt (`signoff sim
signoff/blunc.toml twotone --corner tt --samples 0`, commit 14267d1's bench on the same design,
-30 dBm a tone, 20 minutes) reads IIP3 -4.42 dBm (from the lower product; -4.25 dBm from the
upper), against the model's -3.11 dBm: the model reads 1.3 dB high, most of it from the
followers, whose static fit misses their sinks' gates moving with the output and the output's
capacitance (blunc/linearity.py). Still above the -10 dBm stretch limit.

## Mismatch

30 fixed-seed mismatch samples, extracted core (same run):

| figure | where | result | limit |
|---|---|---|---|
| Sds21, lowest in the band, dB | ss_hot | 4.41 to 4.72 | at least 6 (row mm_sds21: no) |
| NF, worst in the band, dB | ss_hot | 4.64 to 4.82 | at most 4.5 (row mm_nf: no) |
| supply power, mW | tt | 16.12 to 17.66 | at most 18 (row mm_power: yes) |
| gain imbalance at 5 GHz, dB (mean -3 sigma, +3 sigma) | tt | -2.74, -1.13 | printed |
| phase imbalance at 5 GHz, deg (mean -3 sigma, +3 sigma) | tt | -38.3, -35.8 | printed |
| stage current spread, sigma/mean: cg, boost, cs, sf | tt | 0.025, 0.037, 0.040, 0.022 | printed (0.04 wanted) |

## Plots

Made by `make plots PLOT_LABEL="signoff run signoff/blunc.toml, commit 71dae12, extracted core"`
(blunc/plots.py) from build/signoff/blunc of that run; each plot carries that label.

![S11](s11.png)

![Sds21](sds21.png)

![NF](nf.png)

![balance](balance.png)

The drawn core (190.5 x 256.6 um; `make layout-png`, from the GDS of commit b14431d, whose core
the run above extracted unchanged):

![blunc_core](blunc_core.png)

## The model

`python3 -m blunc.model` (the command bench `model`, cell blunc_core) runs its block simulations
at the bench's corner on the netlist that signoff simulates (the extracted core, the route
resistances and the inductors), fits, and prints. The equations are in blunc/model.py and
blunc/linearity.py; in short:

    F = 1 + sum_i F_i,   F_i = (S_d |A|^2 + S_g |B|^2 + 2 Re(A B* S_dg)) / (4 k T0 Rs |T_s|^2)

for each transistor (its drain and gate noise currents and their cross density, from its
block's own .noise at the macro's bias; A and B the transfers of its drain and gate, less its
source's, to the differential output, from probe currents into each node of the macro at 5
GHz), and 4 k T / R |T(a) - T(b)|^2 for each resistor. M1's transfer is A = -Gp Zd1 e, with the
cancellation's residual e = Zx (Gp H1 + Gn H3) / (Gp Zd1) - 1, zero where k gm3 R3 = R1/Rs and x
is real. Each stage carries i = a1 v + a2 v^2 + a3 v^3 from a DC sweep at its bias; the paths'
6 GHz transfers combine them, the second-order products of one stage mixed in another
included, into IIP3; SFDR = 2/3 (IIP3 - (-174 dBm/Hz + NF + 10 log10(500 MHz))), NF the model's
at 5 GHz.

Agreement with the extracted macro's own .noise at 5 GHz (same run): 0.0005 to 0.0044 dB at the
five corners (row model_nf). Term by term at tt (the bench groups the macro's device-by-device
.noise into the model's terms):

| term | model | simulation |
|---|---|---|
| M1 (residual e = 0.39) | 0.071 | 0.073 |
| M1's gate drive (M2, R2, Lb, M1's gate resistor) | 0.068 | 0.070 |
| R1, n1's route, L1 | 0.129 | 0.129 |
| M3 and its source route | 0.261 | 0.253 |
| cascode | 0.059 | 0.060 |
| bleed | 0.017 | 0.016 |
| R3, n3's route, L3 | 0.040 | 0.040 |
| followers, sinks and their gate resistors | 0.179 | 0.181 |
| L0's losses, the gate resistors of M2 and M3 | 0.080 | 0.080 |
| input route | 0.002 | 0.004 |
| the rest (the bias block, the MIM capacitors' series resistance) | - | 0.002 |

The model leaves out Lb's losses (in the simulation's gate-drive group), the bias lines and the
capacitors' series resistance. The M1 group (M1
and its gate drive) is 0.14 at tt and 0.22 / 0.23 at ss_hot / ff_hot, over the 0.2 that design
review R3 budgets. Noise at 5 GHz only: the model is not judged at the band edges.

## Views

| view | where | how to make it |
|---|---|---|
| schematic | blocks/*.spice (one block a file; blunc.spice the macro) | hand-written; `make build/lvs/blunc_core.spice` joins the core's blocks for LVS |
| layout | build/layout/blunc_core.gds (picture: doc/blunc_core.png) | `make layout` (`make layout-png` for the picture) |
| extracted netlist | build/signoff/blunc/netlists/blunc_core.spice | `signoff run signoff/blunc.toml` or `make sim` extract it (capacitance only) |
| route resistances | blocks/blunc_routes.spice | `make routes`, from the drawn layout |
| model | blunc/model.py, blunc/linearity.py | `signoff sim signoff/blunc.toml model --corner C` |
| Touchstone | build/touchstone/blunc_CORNER.s3p | `make touchstone` (the sp bench at the five corners, extracted) |
| two-tone check | benches/twotone.sp | `make twotone` (tt, about 20 minutes) |
| datasheet plots | doc/s11.png, sds21.png, nf.png, balance.png | `make plots PLOT_LABEL="..."` from build/signoff/blunc |
