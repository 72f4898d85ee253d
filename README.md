# blunc

blunc is a wideband noise-cancelling balun low-noise amplifier, a hard macro for the
ultra-wideband receiver (3.1 to 7 GHz) of a body-worn patch chip, in IHP SG13G2 with sg13_lv
devices at 1.2 V. It takes a single-ended 50 ohm input and gives a differential output through
a source-follower pair into 100 ohm. A gm-boosted common-gate stage matches the input; a
cascoded common-source stage senses the same node, so the wanted signal appears in antiphase on
the two drains while the common-gate device's channel noise appears in phase and cancels.

## Block diagram

```
                 vdd_cg            vdd_bst                          vdd_cs
                   |                  |                               |
                  L1                  R2                              L3        L = blunc_ind (Q = 8),
                   |                  |                               |             outside the core
                  n1                 d2 --Lb-- y                      n3
                   |                             |                    |
                  R1          M1 gate g1 <--Cg1--+                    R3
                   |                                                  |
  outp <-- SF+ <--Csf-- d1                                           d3 --Csf--> SF- --> outn
                   |                                                  |
                  M1 (common gate)     M2 (boost, gain -A)           M3c (cascode, vb_cas)
                   |                   gate g2 <--Cb2-- x             |
                   x ------------------------------------------ Cb3 --> M3 gate g3
                   |
  rfin --Rw-- x -- L0 -- gnd

  blunc_bias: iref -> reference -> pmos mirrors -> one replica per stage -> vb_cg, vb_bst,
              vb_cs, vb_cas, vb_sf (each through an rppd gate resistor to its stage)
```

| block | file | holds |
|---|---|---|
| common-gate matching stage | `blocks/blunc_cg.spice` | M1, R1, Cg1, gate resistor |
| gm-boost stage | `blocks/blunc_boost.spice` | M2, R2, Cb2, gate resistor |
| cancelling stage | `blocks/blunc_cs.spice` | M3, cascode M3c, R3, Cb3, gate resistor |
| source-follower pair | `blocks/blunc_sf.spice` | two followers, two sinks, Csf, gate resistors |
| bias network | `blocks/blunc_bias.spice` | reference, pmos mirrors, replicas, decoupling |
| core (drawn part) | `blocks/blunc_core.spice` | the five blocks; estimated wire loads until drawn |
| macro | `blocks/blunc.spice` | the core and L0, Lb, L1, L3 |
| inductor model | `blocks/blunc_ind.spice` | L with series and parallel R, Q = 8 across the band |

## Results

All figures below are from the **schematic** (the five blocks, estimated wire loads in
blunc_core, the inductors as blunc_ind with Q = 8), made by one `signoff run
signoff/blunc.toml` on commit 11235fa. Nothing is yet from an extracted layout or from the
model (both pending, see `signoff/pending`). Corners: tt (1.2 V, 27 C), ss_hot (1.08 V,
85 C), ss_cold (1.08 V, -20 C), ff_cold (1.32 V, -20 C).

| figure (bench) | limit | tt | worst, corner | met | source |
|---|---|---|---|---|---|
| S11, worst in 3.1 to 7 GHz (sp) | at most -8 dB | -11.57 dB | -11.12 dB, ff_cold | yes | schematic |
| Sds21, lowest in 3.1 to 7 GHz (sp) | at least 6 dB | 7.47 dB | 6.25 dB, ss_hot | yes | schematic |
| NF, worst in 3.1 to 7 GHz (noise) | at most 4.5 dB | 3.46 dB | 4.33 dB, ss_hot | yes | schematic |
| NF at 5 GHz (noise) | - | 2.92 dB | 3.57 dB, ss_hot | - | schematic |
| mu, lowest in 0.1 to 20 GHz (sp) | above 1 | 3.61 | 3.53, ss_hot | yes | schematic |
| gain error, -24 dBm tone at 5 GHz (p1db) | at most 1 dB | 0.12 dB | 0.20 dB, ss_cold | yes | schematic |
| Sds21 at 5 GHz (sp) | at least 6 dB | 9.17 dB | 8.27 dB, ss_hot (highest 9.79 dB, ss_cold) | yes | schematic |
| Sds21 at 5 GHz, spread over corners | at most 3 dB | - | 1.52 dB | yes | schematic |
| supply power, buffers and bias included (power) | at most 18 mW at tt | 16.41 mW | (18.14 mW at ff_cold, not bound) | yes | schematic |
| S11 to 10.6 GHz (sp, stretch) | at most -8 dB | -6.63 dB | -6.54 dB, ff_cold | no (printed) | schematic |
| model NF error, IIP3, SFDR (model) | 0.5 dB; -10 dBm; - | - | - | not built | - |
| gain imbalance at 5 GHz, 30 mismatch samples (sp) | printed | -0.58 dB nominal | -2.78 to +1.51 dB (mean -/+ 3 sigma) | - | schematic |
| phase imbalance at 5 GHz, 30 mismatch samples (sp) | printed | -29.3 deg nominal | -30.8 to -27.7 deg (mean -/+ 3 sigma) | - | schematic |
| bias current spread, sigma/mean of 30 samples (power) | printed | cg 0.098, boost 0.076, cs 0.088, sf 0.048 | - | - | schematic |
| ring ratio after kicks (kick, own row) | at most 0.01 | 2.7e-4 | 3.0e-4, ff_cold | yes | schematic |
| stage currents against their ratios of iref (power, own rows) | within 10 % | -2.3 to +0.7 % | -3.8 %, ss_cold (cg) | yes | schematic |
| least Vds - Vdsat of the RF devices and sinks (power, own row) | at least 100 mV | 105 mV | -0.7 mV, ss_hot (the cascode) | no (pending) | schematic |

Currents at tt (power): M1 0.489 mA, M2 1.201 mA, M3 6.643 mA, follower pair 4.979 mA, bias
0.316 mA, reference 0.050 mA. Per-device noise terms and the design review's runs:
`docs/review.md`.

## How to run

Two commands, each installing the Python packages it needs (`requirements.txt`) first:

- `make signoff`: the main job, `signoff run signoff/blunc.toml`: every bench at every corner
  and the mismatch samples, judged against the locked limits (`signoff/blunc.limits.toml`, an
  equal copy of the lead's lock) and the project's own rows and planted faults.
- `make test`: the product code's tests (`pytest`), which run small ngspice decks of ideal
  elements from `tests/cases/`.

While designing, one bench at one corner: `make sim BENCH=noise CORNER=tt`.

The project needs these tools on the machine: `signoff` (the project's sign-off command),
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line `SIGNOFF PASS` from
`signoff run` is a sign-off; `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints (`.ci/run`).

## Layout of the repository

- `blocks/`: one hand-written SPICE subcircuit a file.
- `benches/`: plain ngspice decks; `fixture.inc` feeds the supplies and the reference current.
- `blunc/`: the product code that turns raw files into figures (`python3 -m blunc.post BENCH`,
  the noise bench's per-device terms included).
- `tests/`: pytest cases; `tests/cases/` the decks they run; `tests/faults/` the planted faults.
- `signoff/`: the sign-off configuration, the locked limits and the pending list.
- `docs/`: `review.md` (the design review's findings and the runs that show them),
  `failures.md` (design failures, cause and fix), `layout.md` (rules for the drawn core).
