* blunc_core: the five blocks wired; the part of blunc that is drawn (every transistor,
* resistor and capacitor). The inductors stay outside, in blunc.
* Until the core is drawn it carries ESTIMATED WIRE LOADS (ideal capacitors Cw_* and the
* noisy series resistances Rw_* of the routes whose resistance the noise figure feels), the
* only ideal elements here; they leave when the extracted core replaces this file.
.subckt blunc_core rfin y d2 n1 n3 outp outn iref vdd_bst vdd_cs vdd_sf vdd_bias gnd
Xcg    x y d1 n1 vb_cg gnd                                 blunc_cg
Xboost x d2 vb_bst vdd_bst gnd                             blunc_boost
Xcs    x d3 n3 vb_cs vb_cas vdd_cs gnd_cs                  blunc_cs
Xsf    d1 d3 outp outn vb_sf vdd_sf gnd                    blunc_sf
Xbias  iref vb_cg vb_bst vb_cs vb_cas vb_sf vdd_bias gnd   blunc_bias
* Estimated wire loads (ideal, to ground), from route lengths of a 150 x 150 um core at
* about 0.1 fF/um with pad-side metal wider where the current is large:
* x: west edge (rfin) to M1's source, Cb2 and Cb3, about 100 um of 2 um metal.
Cw_x  x    gnd 20f
* Route resistances (second review of the plan, case 1: capacitance-only extraction hides
* them). rfin to x: 100 um of 10 um wide top metal with its via stacks, about 0.5 ohm.
Rw_x  rfin x 0.5
* M3's source return to the ground ring: the stage's 6.6 mA ground, a wide bus, about 0.2 ohm.
Rw_gcs gnd_cs gnd 0.2
* d1: the shortest route in the core (the 250 ohm node), about 40 um.
Cw_d1 d1   gnd 5f
* d3: cascode drain to R3 and the follower, about 80 um.
Cw_d3 d3   gnd 10f
* y and d2: Lb's two ends to the boost drain and Cg1, about 50 um each.
Cw_y  y    gnd 5f
Cw_d2 d2   gnd 5f
.ends blunc_core
