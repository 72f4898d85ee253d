# blunc datasheet

blunc is a wideband noise-cancelling balun low-noise amplifier, a hard macro for the
ultra-wideband receiver (3.1 to 7 GHz) of a body-worn patch chip, in IHP SG13G2 with sg13_lv
devices at 1.2 V. A 50 ohm single-ended input drives a gm-boosted common-gate stage (the match)
and a cascoded common-source stage that senses the same node; the two drains carry the signal
in antiphase and the common-gate device's channel noise in phase, so a differential output
through a source-follower pair cancels that noise; each follower's current sink is driven from
the other output, so that it adds its gm to the gain. The core (183.4 x 200.9 um) is drawn by
hand; the five inductors (L0 2.3 nH, Lb 0.3 nH, L1 7 nH, L2 3 nH, L3 3.6 nH, Q = 8) sit outside
it.

**Not signed off.** The last sign-off run ends SIGNOFF OPEN: every binding row of the
specification holds on the extracted core at the five corners and over the mismatch samples,
while the drawn core's own wiring rows miss their budgets where device metal and MIM plates
exceed them, and items of the plan (the follower pair's interdigitation, the input's pad and
protection) are not built; each is listed in signoff/pending with its reason. Every figure below
names its source: **extracted** (the drawn core, extracted with capacitance only, with the route
resistances of blocks/blunc_routes.spice and the inductor model), **schematic** (the
hand-written blocks) or **model** (blunc/model.py, blunc/linearity.py).

The figures and plots come from one sign-off run, `make signoff` on a clean clone of commit
84f3532 (build/signoff/blunc: every bench at the five corners, 30 fixed-seed mismatch samples
where a row asks for them), unless a line says otherwise. The model's figures are from the
model bench of that run.

## Pins

| pin | direction | what |
|---|---|---|
| rfin | in | 50 ohm single-ended RF input, DC at 0 V through L0 (no DC block needed) |
| outp, outn | out | differential output, source followers into 2 x 50 ohm (100 ohm differential); DC 0.32 to 0.64 V over the corners (power bench of the sign-off run, extracted); AC-couple the next stage |
| iref | in | reference current, 50 uA, drawn from the supply by the bias network |
| vdd_cg, vdd_bst, vdd_cs, vdd_sf, vdd_bias | supply | the common-gate, boost, cancelling and follower stages and the bias network, each its own pin |
| gnd | ground | common ground; M3's source returns to it on its own route inside the macro |

## Operating conditions

| condition | range |
|---|---|
| supplies (all five pins at one voltage) | 1.08 to 1.32 V, 1.2 V typical |
| reference current | 50 uA into iref; the results on this sheet are at 50 uA, except the power figures in this row. Within 5 % (47.5 to 52.5 uA) power at tt stays within 18 mW (16.03 to 17.67 mW, from 15.20 / 16.85 / 18.49 mW at 45 / 50 / 55 uA: power bench at tt with `--at iref`, commit bcbf5a9, extracted). Not every row holds over that range: at 47.5 uA NF misses its 4.5 dB limit with fast devices at 1.32 V and 85 C (passives bcs), a corner that neither the five corners nor `make crossings` include |
| temperature | -20 to 85 C |
| source and loads | 50 ohm source; 50 ohm from each output to ground (100 ohm differential) |
| process corners signed off | tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ff_hot (1.08 V, 85 C, passives wcs), ff_cold (1.32 V, -20 C), ss_cold (1.08 V, -20 C) |

## Results

Extracted core, at tt / ss_hot / ff_hot / ff_cold / ss_cold. Margin is the worst corner's distance
from the limit, negative where it misses. Limits in bold are the specification's (locked); the
others are the project's own rows from its design review, or printed.

| figure (bench) | limit | tt | ss_hot | ff_hot | ff_cold | ss_cold | margin | met |
|---|---|---|---|---|---|---|---|---|
| S11, worst in 3.1 to 7 GHz, dB (sp) | **at most -8** | -10.91 | -10.29 | -10.72 | -11.42 | -10.40 | 2.29 dB | yes |
| Sds21, lowest in 3.1 to 7 GHz, dB (sp) | **at least 6** | 7.80 | 6.62 | 6.64 | 8.41 | 8.48 | 0.62 dB | yes |
| NF, worst in 3.1 to 7 GHz, dB (noise) | **at most 4.5** | 3.60 | 4.29 | 4.27 | 3.18 | 3.07 | 0.21 dB | yes |
| NF at 5 GHz, dB (noise) | - | 2.88 | 3.44 | 3.40 | 2.51 | 2.40 | - | - |
| mu, lowest in 0.1 to 20 GHz (sp) | **above 1** | 1.315 | 1.282 | 1.291 | 1.353 | 1.297 | 0.282 | yes |
| gain error of a -24 dBm tone at 5 GHz, dB (p1db) | **at most 1** | 0.134 | 0.145 | 0.142 | 0.142 | 0.173 | 0.83 dB | yes |
| Sds21 at 5 GHz, dB (sp) | **6 to 40** | 12.50 | 11.15 | 11.13 | 13.37 | 13.00 | 5.13 dB | yes |
| Sds21 at 5 GHz, spread over the corners | **at most 3 dB** | - | - | - | - | - | 0.76 dB (2.24 dB) | yes |
| supply power, buffers and bias, mW (power) | **at most 18 at tt** | 16.92 | (14.88) | (15.27) | (18.84) | (14.93) | 1.08 mW | yes |
| ring ratio after kicks (kick) | **at most 0.01** | 6.7e-4 | 6.6e-4 | 6.7e-4 | 6.8e-4 | 6.0e-4 | 0.0093 | yes |
| stage currents 20 us after the ramp, worst error, % (startup) | **at most 10** | 4.35 | 2.98 | 4.66 | 5.27 | 3.06 | 4.7 % | yes |
| bias lines' overshoot after a 10 % step, % (startup) | **at most 25** | 3.96 | 3.05 | 3.54 | 4.39 | 3.56 | 20.6 % | yes |
| model NF minus extracted NF at 5 GHz, dB (model) | **at most 0.5** | 0.056 | 0.058 | 0.057 | 0.054 | 0.055 | 0.44 dB | yes |
| two-tone IIP3 at 6 GHz, dBm (model, stretch) | **at least -10** | -3.79 | -3.45 | -3.05 | -3.97 | -4.47 | 5.5 dB | yes |
| SFDR in 500 MHz, dB (model, printed) | - | 53.53 | 53.37 | 53.66 | 53.65 | 53.39 | - | - |
| S11 to 10.6 GHz, dB (sp, stretch) | **at most -8** | -7.16 | -6.68 | -6.81 | -7.33 | -7.23 | -1.32 dB | no (printed) |
| least Vds - Vdsat of the RF devices and sinks, mV (power, own row) | at least 100 | 187.1 | 114.6 | 114.9 | 219.1 | 117.9 | 14.6 mV | yes |
| stage currents against their ratios of iref, % (power, own rows) | within 10 | -1.5 to +4.4 | -3.0 to +2.2 | -1.0 to +4.7 | -0.8 to +5.3 | -2.8 to +3.1 | 4.7 % | yes |
| k = v(g3)/v(x) at 5 GHz (review_input, own row) | at least 0.85 | 0.895 | 0.910 | 0.907 | 0.877 | 0.906 | 0.027 | yes |
| C at x, largest at 3.1, 5, 7 GHz, fF (review_input, own row) | at most 600 | 510 | 494 | 509 | 544 | 463 | 56 fF | yes |
| largest phase imbalance, 3.1 to 7 GHz, deg (sp, own row) | at most 10 | 5.19 | 6.51 | 6.11 | 4.13 | 6.82 | 3.2 deg | yes |
| largest gain imbalance, 3.1 to 7 GHz, dB (sp, own row) | at most 1 | 0.67 | 0.87 | 0.54 | 0.55 | 0.50 | 0.13 dB | yes |
| model's M1-group term against the noise bench at 5 GHz, error % (model, own row) | at most 20 | 1.06 | 0.35 | 0.60 | 0.76 | 2.52 | 17.5 % | yes |
| follower gain from d1 at 5 GHz (sf, printed) | 0.45 wanted | 0.534 | 0.496 | 0.515 | 0.558 | 0.538 | 0.046 | yes |

Power is bound at tt only; the other corners' figures are in brackets.

The schematic alone (`signoff sim signoff/blunc.toml sp noise --corner C --schematic`, commit
3654ab8, the redesign before its retuning on the drawn core) held Sds21 10.79 dB and NF 4.21 dB
at ss_hot; the extracted core's loss to it is the wiring and device metal of doc/layout.md,
which the inductors and R3 were retuned against on the extraction (doc/failures.md, items 64 to
69). What the benches leave out: the routes inside the core (g3 2.13 ohm, d3 0.21 ohm, M1's own
rfin branch 2.31 ohm); the model puts them at 0.05 of F at 5 GHz at tt, almost all of it g3's
(nf_5g_model_inner_db 3.05 against 2.93 dB at tt). They are not a small cost everywhere: with
these routes in series with the devices' pins, NF misses its 4.5 dB limit at fast devices,
1.32 V and 85 C (passives bcs), a corner that neither the five corners nor `make crossings`
include (pending `wire_resistance_inner`).

## Mismatch

30 fixed-seed mismatch samples, extracted core (same run):

| figure | where | result | limit |
|---|---|---|---|
| Sds21, lowest in the band, dB | ss_hot | 6.41 to 6.75 | at least 6 (row mm_sds21: yes) |
| NF, worst in the band, dB | ss_hot | 4.21 to 4.41 | at most 4.5 (row mm_nf: yes) |
| supply power, mW | tt | 16.25 to 17.41 | at most 18 (row mm_power: yes) |
| least Vds - Vdsat, mV | ss_cold | 109.9 to 128.7 | at least 100 (row mm_headroom: yes) |
| gain imbalance at 5 GHz, dB (mean -3 sigma, +3 sigma) | tt | -1.09, -0.06 | printed |
| phase imbalance at 5 GHz, deg (mean -3 sigma, +3 sigma) | tt | -3.75, -1.04 | printed |
| stage current spread, sigma/mean: cg, boost, cs, sf | tt | 0.047, 0.037, 0.033, 0.021 | printed (0.04 wanted) |

## Plots

Made by `make plots PLOT_LABEL="signoff run signoff/blunc.toml, commit 84f3532, extracted core"`
(blunc/plots.py) from build/signoff/blunc of that run; each plot carries that label.

![S11](s11.png)

![Sds21](sds21.png)

![NF](nf.png)

![balance](balance.png)

The drawn core, placed by hand (183.4 x 200.9 um; `make layout-png`, from the GDS of commit
84f3532, which the run above extracted):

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

Agreement with the extracted macro's own .noise at 5 GHz (same run): 0.054 to 0.058 dB at the
five corners (row model_nf). Term by term at tt (the bench groups the macro's device-by-device
.noise into the model's terms):

| term | model | simulation |
|---|---|---|
| M1 (residual e = 0.37) | 0.046 | 0.047 |
| M1's gate drive (M2, R2, Lb, L2, M1's gate resistor) | 0.046 | 0.046 |
| R1, n1's route, L1 | 0.129 | 0.129 |
| M3 and its source route | 0.352 | 0.324 |
| cascode | 0.068 | 0.070 |
| bleed | 0.059 | 0.056 |
| R3, n3's route, L3 | 0.039 | 0.039 |
| followers, sinks and their bias resistors | 0.129 | 0.128 |
| the followers' gate resistors | 0.004 | 0.004 |
| L0's losses, the gate resistors of M2 and M3 | 0.092 | 0.092 |
| input route | 0.0004 | 0.0006 |
| the rest (the bias block, the MIM capacitors' series resistance) | - | 0.004 |

The model leaves out the bias lines and the capacitors' series resistance; its M3 term reads 8 %
over the simulation's. The M1 group (M1 and its gate drive) is 0.09 at tt and 0.13 / 0.13 at
ss_hot / ff_hot, within the 0.2 that design review R3 budgets at 5 GHz (the noise bench reads
0.40 at 7 GHz at ss_hot, doc/bandwidth.md). Row model_m1group holds the model's M1-group term
within 20 % of the noise bench's (at most 2.5 % at the five corners), so that a model that
drops M1's residual is caught. Noise at 5 GHz only: the model is not judged at the band edges.

The transistor-level two-tone transient (`make twotone`, about 20 minutes) was not run on this
design; on the first drawn core it read IIP3 1.3 dB under the model's.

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
