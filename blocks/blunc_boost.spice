* blunc_boost: common-source gm-boost stage. M2 senses x through Cb2 and drives M1's gate
* with gain -A = -gm2*R2 through the series-peaking inductor Lb (d2 to y, outside the core).
.subckt blunc_boost x d2 vb_bst vdd_bst g2 vss
* M2: gm2 about 11 mS at 1.2 mA; 24 fingers of 2 um. A = gm2*(R2 || 1/gds2) about 2.3.
XM2 d2 g2 vss vss sg13_lv_nmos w=48u l=0.13u ng=24
* Cb2: 1 pF, about 7 times M2's input (Cgs plus Cgd times 1+A, about 0.14 pF).
XCb2 x g2 cap_cmim w=26u l=26u
* Rg2: 10 kOhm; it shunts x through Cb2, a noise term of about Rs/Rg2 = 0.005.
XRg2 vb_bst g2 vss rppd w=0.5u l=19u b=0
* R2: 300 ohm, drop 0.36 V at 1.2 mA leaves M2 0.5 V above its Vdsat at 1.08 V.
XR2 vdd_bst d2 vss rppd w=4u l=4.35u b=0
.ends blunc_boost
