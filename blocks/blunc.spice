* blunc: the macro. The drawn core, the four inductors that stay outside it (each a blunc_ind,
* Q = 8) and the resistances of the core's routes that the noise figure feels (blunc_routes,
* generated from the drawn layout), which a capacitance-only extraction leaves out.
.subckt blunc rfin outp outn iref vdd_cg vdd_bst vdd_cs vdd_sf vdd_bias gnd
Xcore rfin_c y d2 n1_c n3_c outp outn iref vdd_bst_c vdd_cs_c vdd_sf_c vdd_bias gnd_c gnd_cs_c
+ blunc_core
Xroutes rfin rfin_c gnd gnd_c gnd gnd_cs_c n1 n1_c n3 n3_c vdd_bst vdd_bst_c vdd_cs vdd_cs_c
+ vdd_sf vdd_sf_c blunc_routes
* L0: DC return of x (M1's source) and resonance of x's capacitance (0.34 to 0.37 pF plain,
* about 0.45 pF with the drawn devices' growth) near the band's geometric centre; 2.7 nH
* evens NF at the band edges (3.1 GHz grew worse below 2.5 nH, 7 GHz above 2.9 nH).
XL0 rfin gnd blunc_ind l=2.7n
* Lb: series peaking of the boost output into M1's gate: |A| stays 2.3 to 2.4 to 7 GHz (its
* phase still lags, 26 to 54 degrees, from R2 and d2's capacitance).
XLb d2 y blunc_ind l=4n
* L1: shunt peaking of d1, L1/(R1^2*C_d1) about 0.9 with C_d1 about 220 fF drawn (the follower's
* input, M1's drain, R1's body): NF at 7 GHz at ss_hot 3.79 dB against 3.97 dB with 6 nH.
XL1 n1 vdd_cg blunc_ind l=8n
* L3: shunt peaking of d3 (R3 = 69 ohm, C_d3 about 0.45 pF drawn, the cascode's drain and
* wiring), so that v(d3) holds up to 7 GHz where the input's susceptance asks the most of it.
XL3 n3 vdd_cs blunc_ind l=3n
.ends blunc
