* blunc: the macro. The drawn core, the five inductors that stay outside it (each a blunc_ind,
* Q = 8) and the resistances of the core's routes that the noise figure feels (blunc_routes,
* generated from the drawn layout), which a capacitance-only extraction leaves out.
.subckt blunc rfin outp outn iref vdd_cg vdd_bst vdd_cs vdd_sf vdd_bias gnd
Xcore rfin_c y d2 n1_c n3_c outp outn iref vdd_bst_c vdd_cs_c vdd_sf_c vdd_bias gnd_c gnd_cs_c
+ blunc_core
Xroutes rfin rfin_c gnd gnd_c gnd gnd_cs_c n1 n1_c n3 n3_c n2 vdd_bst_c vdd_cs vdd_cs_c
+ vdd_sf vdd_sf_c blunc_routes
* L0: DC return of x (M1's source) and resonance of x's capacitance near the band's geometric
* centre. On the extracted hand-placed core (C at x 459 fF at ss_hot) 2.2 nH left NF at ss_hot
* 4.37 / 4.21 dB at 3.1 / 7 GHz, M3's uncancelled term largest at the low edge; 2.3 nH reads
* 4.23 / 4.29 dB with S11 about -10 dB (2.4 nH: 4.14 / 4.30; 2.5 nH: 4.09 / 4.25 before the
* supply routes were redrawn).
XL0 rfin gnd blunc_ind l=2.3n
* Lb: the short link from the boost's output to Cg1's plate, 0.3 nH: with L2 it adds a little
* series peaking; 1 nH and more lag A (4 nH, the old series peaking alone, lagged it 49 degrees
* at 3.1 GHz with R2 at 300 ohm).
XLb d2 y blunc_ind l=0.3n
* L2: shunt peaking of d2 in R2's feed (n2 to vdd_bst). With R2 at 245 ohm, L2/R2 = 12 ps against
* R2*C_d2 = 31 ps: |A| holds 2.07 / 2.06 at 3.1 / 7 GHz at ss_hot, against 2.03 / 1.91 with 2.5 nH,
* and the gain imbalance falls from 1.17 to 0.82 dB; 3.5 nH lifts |A| to 2.21 at 7 GHz but takes
* the phase imbalance to 9.5 degrees at ss_cold, and 4 nH and more turn A's phase through d2's
* resonance.
XL2 n2 vdd_bst blunc_ind l=3n
* L1: shunt peaking of d1 (R1 about 215 ohm with its route, C_d1 134 fF drawn at ss_hot: the
* follower's input, M1's drain, R1's body and 16 fF of wiring). On the extracted hand-placed
* core at ss_hot 8 nH left the outputs 13 degrees apart; 7 nH with L3 3.6 nH holds them within
* 10 degrees and 1 dB at the five corners (6.5 nH: 1.19 dB of gain imbalance at ss_hot; 7.5 nH:
* 9.9 degrees there).
XL1 n1 vdd_cg blunc_ind l=7n
* L3: shunt peaking of d3 (R3 = 70 ohm, C_d3 340 fF drawn at ss_hot, the cascode's drain and
* wiring), so that v(d3) holds up to 7 GHz where the input's susceptance asks the most of it.
* On the extracted core at ss_hot 3.2 nH left 13 degrees of phase imbalance, 3.8 nH 10.1; 3.6 nH
* with L1 7 nH reads 6.5 degrees and 0.87 dB there; 4 nH took the gain imbalance to 1.37 dB.
XL3 n3 vdd_cs blunc_ind l=3.6n
.ends blunc
