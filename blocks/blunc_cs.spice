* blunc_cs: cascoded common-source cancelling stage. M3 senses x through Cb3; its drain
* current into R3 (shunt-peaked by L3, n3 to vdd_cs, outside) puts -k*gm3*R3*v(x) on d3,
* the antiphase copy of d1, and cancels M1's noise when k*gm3*R3 = R1/Rs.
.subckt blunc_cs x d3 n3 vb_cs vb_cas gnd
* M3: about 70 mS at 6.6 mA (gm/Id near 11), 180 fingers of 2 um; its noise term is
* gamma/(k^2*gm3*Rs), the largest in the budget, so it takes most of the current.
XM3 s3 g3 gnd gnd sg13_lv_nmos w=360u l=0.13u ng=180
* M3c: cascode; its source admittance (about gm3c = 50 mS) holds M3's Miller factor near 2,
* two thirds of M3's width to keep d3's capacitance down.
XM3c d3 vb_cas s3 gnd sg13_lv_nmos w=240u l=0.13u ng=120
* Cb3: 4.0 pF against M3's input of about 0.65 pF, so k = v(g3)/v(x) is at least 0.85.
XCb3 x g3 cap_cmim w=52u l=52u
* Rg3: 10 kOhm; it shunts x through Cb3, a noise term of about Rs/Rg3 = 0.005.
XRg3 vb_cs g3 gnd rppd w=0.5u l=19u b=0
* R3: 80 ohm, so k*gm3*R3 is near R1/Rs = 5; drop 0.53 V at 6.6 mA. Width 10 um, as R1.
XR3 d3 n3 gnd rppd w=10u l=2.8u b=0
.ends blunc_cs
