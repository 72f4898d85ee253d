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
