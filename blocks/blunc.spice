* blunc: the macro. The drawn core plus the four inductors that stay outside it, each a
* blunc_ind (Q = 8). Sizes from the tt schematic runs recorded in docs/review.md.
.subckt blunc rfin outp outn iref vdd_cg vdd_bst vdd_cs vdd_sf vdd_bias gnd
Xcore rfin y d2 n1 n3 outp outn iref vdd_bst vdd_sf vdd_bias gnd blunc_core
* L0: DC return of x (M1's source) and resonance of x's capacitance (about 0.36 pF) at the
* band's geometric centre, 4.66 GHz.
XL0 rfin gnd blunc_ind l=3.0n
* Lb: series peaking of the boost output into M1's gate; keeps A flat to 7 GHz.
XLb d2 y blunc_ind l=4n
* L1: shunt peaking of d1, L1 = 0.6*R1^2*C_d1 (C_d1 about 130 fF, mostly the follower).
XL1 n1 vdd_cg blunc_ind l=5n
* L3: shunt peaking of d3, set for the same normalised response as d1.
XL3 n3 vdd_cs blunc_ind l=1.2n
.ends blunc
