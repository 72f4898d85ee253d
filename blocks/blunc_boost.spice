* blunc_boost: common-source gm-boost stage. M2 senses x through Cb2 and drives M1's gate
* with gain -A = -gm2*R2 through Lb (d2 to y, outside the core). R2's head is vdd_bst, which
* reaches the supply through the shunt-peaking inductor L2 (outside the core): the load is
* R2 + s*L2, whose zero at R2/L2 cancels part of the lag of R2 against the capacitance of d2,
* y and g1 (about 125 fF: M1's gate with its Miller share 45, wiring 40, M2's drain 30).
.subckt blunc_boost x d2 vb_bst vdd_bst g2 vss
* M2: 16 fingers of 2 um at 1.4 mA (28 x iref), 87.5 uA a finger, A = gm2*(R2 || 1/gds2) about
* 2.1 at tt with R2 245 ohm. 0.2 mA less than at 1.6 mA for the power limit; at the same 1.4 mA, 12
* or 14 denser fingers gave 0.02 to 0.04 dB more NF and 0.2 to 0.7 dB more gain imbalance at
* ss_hot (less gm2, so more R2 and more lag). Each finger puts about 5 fF on x through Cb2 (Cgs
* plus Cgd times 1 + A) and 2 fF on d2.
XM2 d2 g2 vss vss sg13_lv_nmos w=32u l=0.13u ng=16
* Cb2: 1 pF, about 12 times M2's input (Cgs plus Cgd times 1+A, about 80 fF).
XCb2 x g2 cap_cmim w=26u l=26u
* Rg2: 10 kOhm; it shunts x through Cb2, a noise term of about Rs/Rg2 = 0.005.
XRg2 vb_bst g2 vss rppd w=0.5u l=19u b=0
* R2: 245 ohm: holds A at 1.4 mA; with d2's 125 fF a pole at 5.2 GHz, which L2 (3 nH) peaks
* (300 ohm gave 4 GHz and a lag of 49 degrees at 3.1 GHz); drop 0.36 V at 1.4 mA with L2 and the
* feed, M2 about 0.5 V above its Vdsat at ss_hot.
XR2 vdd_bst d2 vss rppd w=4u l=3.505u b=0
.ends blunc_boost
