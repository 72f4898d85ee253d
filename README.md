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

RESULTS_TABLE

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
  `python3 -m blunc.review noise`).
- `tests/`: pytest cases; `tests/cases/` the decks they run; `tests/faults/` the planted faults.
- `signoff/`: the sign-off configuration, the locked limits and the pending list.
- `docs/`: `review.md` (the design review's findings and the runs that show them),
  `failures.md` (design failures, cause and fix), `layout.md` (rules for the drawn core).
