* blunc_boost: common-source gm-boost stage. M2 senses x through Cb2 and drives M1's gate
* with gain -A = -gm2*R2 through Lb (d2 to y, outside the core). R2's head is vdd_bst, which
* reaches the supply through the shunt-peaking inductor L2 (outside the core): the load is
* R2 + s*L2, whose zero at R2/L2 cancels part of the lag of R2 against the capacitance of d2,
* y and g1 (about 125 fF: M1's gate with its Miller share 45, wiring 40, M2's drain 30).
.subckt blunc_boost x d2 vb_bst vdd_bst g2 vss
* M2: 16 fingers of 2 um at 1.6 mA (32 x iref), 100 uA a finger: gm2 11.7 mS at tt (10.5 at
* ss_hot), A = gm2*(R2 || 1/gds2) about 2. Fewer, denser fingers than 24 at 1.2 mA: each finger
* puts about 5 fF on x through Cb2 (Cgs plus Cgd times 1 + A) and 2 fF on d2.
XM2 d2 g2 vss vss sg13_lv_nmos w=32u l=0.13u ng=16
* Cb2: 1 pF, about 12 times M2's input (Cgs plus Cgd times 1+A, about 80 fF).
XCb2 x g2 cap_cmim w=26u l=26u
* Rg2: 10 kOhm; it shunts x through Cb2, a noise term of about Rs/Rg2 = 0.005.
XRg2 vb_bst g2 vss rppd w=0.5u l=19u b=0
* R2: 220 ohm: with d2's 125 fF a pole at 5.8 GHz (300 ohm gave 4 GHz and a lag of 49 degrees
* at 3.1 GHz); drop 0.37 V at 1.6 mA with L2 and the feed, M2 about 0.4 V above its Vdsat at 1.08 V.
XR2 vdd_bst d2 vss rppd w=4u l=3.12u b=0
.ends blunc_boost
