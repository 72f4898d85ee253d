# Bandwidth and noise budget

The budget that the redesign and the redrawn core are judged against: every RF node's
resistance, load and pole, the boost's gain A over the band, and the noise factor by group at
3.1, 5 and 7 GHz at the two corners of most noise. Written before the redesign, from the first
drawn core; the redesign's figures follow in the same tables.

## How each figure is made

- **Load on a node** (bench `nodes`, benches/nodes.sp): L0 opened, Lb, L1, L3 (and L2) shorted, so
  there is no peaking and each drain's resistor goes to an AC ground; a 1 A .ac current into the
  node, C = Im(1/v)/w at 5 GHz. It is what the node charges through its resistance, Miller shares
  included: d1 with gp behind Csf, d3 with gn behind Csf, d2 with y and g1 behind Cg1, s3, the
  outputs with their 50 ohm ports. On the schematic it is the devices' own load; on the
  extracted core it adds the wiring.
- **C at x**: bench `review_input`, L0 removed, Im(Y)/w (row `cx`, at most 600 fF).
- **Wiring of a net**: the sum of the C lines of the extracted netlist that touch it, plates and
  device metal included (`python3 -m blunc.wiring`, the command bench `wiring` of
  signoff/blunc_core.toml on the drawn core).
- **A** = -v(g1)/v(x), magnitude and phase (0 is no lag), benches `nodes` and `review_input`.
- **Noise factor by group**: the noise bench's `--terms` (blunc/review.py), each device's output
  noise density squared over the whole, times F - 1, so the groups add up to F - 1. On the
  extracted core the devices are flat and numbered; each is placed in its group by the nets it
  touches (review.core_groups).
- **Pole** = 1/(2 pi R C) with R the node's resistance and C its load, before peaking.

## The first drawn core

Extracted core of commit c2f1715 (the first drawing, placed by a row placer and channel router),
with its route resistances; `signoff sim signoff/blunc.toml nodes sp noise review_input --corner
ss_hot` (and ff_hot, tt), and the same with `--schematic` for the devices alone.

### RF nodes at ss_hot

| node | resistance | load, schematic | load, extracted | wiring, extracted | wiring budget | pole, schematic / extracted | peaking |
|---|---|---|---|---|---|---|---|
| x (rfin) | Rs in parallel with the matched input, 25 ohm | C at x 248 fF | 475 fF | rfin 62 fF | 40 fF | resonated by L0 (2.7 nH) | L0 at the band's centre |
| d2 with y and g1 | R2 300 ohm | 54 fF | 98 fF | d2 16, y 10, g1 21 fF | g1 15 fF | 9.8 / 5.4 GHz | Lb 4 nH in series |
| d1 with gp | R1 200 ohm | 111 fF | 172 fF | d1 30, gp 33 fF | 20, 20 fF | 7.2 / 4.6 GHz | L1 8 nH shunt, L1/(R1^2 C) = 1.2 |
| d3 with gn | R3 69 ohm | 260 fF | 380 fF | d3 90, gn 29 fF | 50, 20 fF | 8.9 / 6.1 GHz | L3 3 nH shunt, L3/(R3^2 C) = 1.7 |
| s3 | 1/gm of the cascode, 21 ohm (48 mS) | 751 fF | 934 fF | 119 fF | 70 fF | 10.2 / 8.2 GHz | none |
| g3 | Cb3 divider from x (k) | - | - | 102 fF; d3-g3 13.7, g3-s3 13.4 fF | 70 fF; 3, 3 fF | - | - |
| g2 | Cb2 divider from x | - | - | 22 fF | - | - | - |
| outp, outn | 1/(gm + gmb) of the follower, in parallel with 25 ohm | - | 110, 162 fF | 76, 81 fF | - | above 30 GHz | none |

The boost's gain A at ss_hot, extracted (schematic in brackets): magnitude 2.01 / 1.71 / 1.76
(2.45 / 2.16 / 1.92) at 3.1 / 5 / 7 GHz, phase -50.8 / -68.5 / -82.3 degrees (-38.0 / -61.3 /
-72.7). Every RF node's pole but s3's and x's sits inside or at the top of the band once drawn;
the drains' responses at ss_hot, v(d1)/v(x) 5.83 / 4.50 / 2.75 and -v(d3)/v(x) 5.16 / 5.54 /
3.83 at 3.1 / 5 / 7 GHz, fall 3 to 4 dB from 5 to 7 GHz, and the outputs sit 31 to 34 degrees
apart. The d1-rfin coupling was 6.1 fF.

### Noise factor by group, extracted

F - 1 from the noise bench with `--terms` on the same extracted core (the run above).

| group | ss_hot 3.1 | 5 | 7 GHz | ff_hot 3.1 | 5 | 7 GHz |
|---|---|---|---|---|---|---|
| M1 and its gate resistor | 0.025 | 0.107 | 0.267 | 0.025 | 0.111 | 0.278 |
| M2, R2, Lb | 0.148 | 0.115 | 0.310 | 0.140 | 0.120 | 0.331 |
| M3 | 0.401 | 0.294 | 0.311 | 0.383 | 0.280 | 0.294 |
| cascode and bleed | 0.087 | 0.124 | 0.207 | 0.101 | 0.139 | 0.229 |
| followers | 0.108 | 0.141 | 0.339 | 0.106 | 0.143 | 0.345 |
| sinks and their gate resistors | 0.091 | 0.123 | 0.295 | 0.091 | 0.126 | 0.306 |
| R1 | 0.245 | 0.143 | 0.069 | 0.243 | 0.142 | 0.068 |
| R3 | 0.079 | 0.047 | 0.038 | 0.078 | 0.048 | 0.041 |
| L0, L1, L3 | 0.177 | 0.115 | 0.099 | 0.177 | 0.115 | 0.099 |
| bias | 0.000 | 0.000 | 0.001 | 0.000 | 0.000 | 0.001 |
| routes | 0.024 | 0.016 | 0.015 | 0.024 | 0.016 | 0.015 |
| other (gate resistors of M2, M3 and the followers, MIMs) | 0.015 | 0.016 | 0.018 | 0.015 | 0.017 | 0.018 |
| F - 1 | 1.401 | 1.242 | 1.968 | 1.383 | 1.258 | 2.024 |

NF 4.72 dB at 7 GHz at ss_hot, 4.81 dB at ff_hot. At 7 GHz the output stage (followers and
sinks, 0.63) is the largest part, then the M1 group (0.58: M1 with M2, R2 and Lb, whose noise
cancels only while the drains track), M3 and the cascode with the bleed. The sinks carry as much
as the followers: their gm (17 to 20 mS) equals the followers' at the same current.

## The redesign, placed by hand

Extracted core of commit 6d26177 (the hand-placed core, layout/blunc_core.py), with its route
resistances; `signoff sim signoff/blunc.toml sp noise review_input power nodes model kick --corner
tt,ss_hot,ff_hot,ff_cold,ss_cold --samples 0`. The schematic loads are from `signoff sim
signoff/blunc.toml nodes --corner ss_hot --schematic` on commit bcbf5a9 (the same devices, R3 67
instead of 70 ohm). Wiring is the `wiring` bench of signoff/blunc_core.toml on the same drawing.

### RF nodes at ss_hot

| node | resistance | load, schematic | load, extracted | wiring, extracted | wiring budget | pole, schematic / extracted | peaking |
|---|---|---|---|---|---|---|---|
| x (rfin) | Rs in parallel with the matched input, 25 ohm | C at x 395 fF | 459 fF | rfin 36 fF | 40 fF | resonated by L0 (2.3 nH) at 4.9 GHz | L0 |
| d2 with y and g1 | R2 245 ohm and its 5.8 ohm route | - (reads inductive) | 39 fF | d2 12, y 21, g1 18 fF | g1 15 fF | - / 16 GHz | L2 3 nH shunt, L2/(R2^2 C) = 1.2; Lb 0.3 nH |
| d1 with gp | R1 with its route, 218 ohm | 89 fF | 134 fF | d1 16, gp 34 fF | 20, 20 fF | 8.2 / 5.5 GHz | L1 7 nH shunt, L1/(R1^2 C) = 1.1 |
| d3 with gn | R3 70 ohm and its 1.6 ohm route | 257 fF | 342 fF | d3 59, gn 37 fF | 50, 20 fF | 8.6 / 6.5 GHz | L3 3.6 nH shunt, L3/(R3^2 C) = 2.1 |
| s3 | 1/gm of the cascode, about 21 ohm | 664 fF | 772 fF | 103 fF | 70 fF | 11.4 / 9.8 GHz | none |
| g3 | Cb3 divider from x (k 0.91 at 5 GHz) | - | - | 94 fF; d3-g3 0.36, g3-s3 8.4 fF | 70 fF; 3, 3 fF | - | - |
| outp, outn | 1/(gm + gmb) of the follower, in parallel with 25 ohm | 81, 174 fF | 166, 234 fF | 45, 47 fF | - | above 25 GHz | none |

Against the first drawn core at ss_hot: d1 134 fF against 172 fF (pole 5.5 against 4.6 GHz,
with R1 218 against 200 ohm), d3 342 against 380 fF, s3 772 against 934 fF, C at x 459 against
475 fF with M3 at 120 fingers instead of 144. The wiring misses are device metal and MIM plates
(doc/layout.md); the routes themselves are a few fF a net.

The boost's A at ss_hot, extracted: magnitude 2.06 / 1.83 / 1.68 at 3.1 / 5 / 7 GHz, phase
-23.3 / -40.1 / -47.4 degrees (the first drawn core: -50.8 / -68.5 / -82.3); ff_hot -23.2 /
-39.7 / -46.8 degrees. The drains at ss_hot: h1 = v(d1)/v(x) 5.05 / 5.38 / 3.45 and h3 =
-v(d3)/v(x) 5.70 / 6.13 / 3.91. The outputs stay within 6.8 degrees and 0.87 dB of each other
over the band at the five corners (sp bench, rows phase_balance and gain_balance).

### Noise factor by group, extracted

F - 1 from the noise bench with `--terms` of the sign-off run on commit 84f3532 (extracted core,
L0 2.3 nH; the node table above is of commit 6d26177, with L0 2.4 nH, which the node loads do
not see: the nodes bench opens L0).

| group | ss_hot 3.1 | ss_hot 5 | ss_hot 7 GHz | ff_hot 3.1 | ff_hot 5 | ff_hot 7 GHz |
|---|---|---|---|---|---|---|
| M1 and its gate resistor | 0.016 | 0.065 | 0.195 | 0.015 | 0.064 | 0.192 |
| M2, R2, Lb, L2 | 0.142 | 0.066 | 0.189 | 0.136 | 0.069 | 0.196 |
| M3 | 0.554 | 0.372 | 0.326 | 0.525 | 0.351 | 0.309 |
| cascode and bleed | 0.128 | 0.143 | 0.207 | 0.130 | 0.144 | 0.208 |
| followers | 0.107 | 0.105 | 0.275 | 0.103 | 0.105 | 0.276 |
| sinks and their gate resistors | 0.088 | 0.088 | 0.234 | 0.087 | 0.091 | 0.239 |
| R1 | 0.242 | 0.144 | 0.067 | 0.237 | 0.142 | 0.065 |
| R3 | 0.097 | 0.042 | 0.027 | 0.092 | 0.040 | 0.026 |
| L0, L1, L3 | 0.204 | 0.131 | 0.114 | 0.203 | 0.130 | 0.113 |
| bias | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 |
| routes | 0.054 | 0.036 | 0.030 | 0.054 | 0.036 | 0.031 |
| other (gate resistors of M2, M3 and the followers, MIMs) | 0.015 | 0.017 | 0.018 | 0.015 | 0.017 | 0.018 |
| F - 1 | 1.647 | 1.209 | 1.684 | 1.597 | 1.190 | 1.673 |

NF 4.29 dB at 7 GHz at ss_hot (4.72 on the first drawn core), 4.27 dB at ff_hot (4.81); 4.23
and 4.14 dB at 3.1 GHz. The budget's F - 1 of at most 1.6 at 7 GHz at ss_hot is missed (1.68,
listed in signoff/pending as noise_budget_7g). At 7 GHz the output stage is still the largest
part (followers and sinks 0.51, against 0.63), then M3 (0.33) and the M1 group (M1 with M2, R2,
Lb and L2: 0.38, against 0.58). The sinks now drive the other output through their gate
capacitors, so their gm is signal as well as noise (doc/failures.md, item 63); the bleed is a fixed share of M3's current and the cascode keeps
its gm. At 3.1 GHz M3's own term (0.55) is the largest, and L0 at 2.3 nH evens the band's two
edges (doc/failures.md, item 68).
