* blunc_cs: cascoded common-source cancelling stage. M3 senses x through Cb3; its drain
* current into R3 (shunt-peaked by L3, n3 to vdd_cs, outside) puts -k*gm3*R3*v(x) on d3,
* the antiphase copy of d1, and cancels M1's noise when k*gm3*R3 = R1/Rs.
* I3*R3 (0.46 V) leaves M3 and its cascode less than 200 mV beyond their two Vdsat (0.38 to
* 0.43 V) at 1.08 V: a bleed source XBP feeds part of M3's current into s3, so R3 carries less
* DC for the same R3. The bleed is a fixed share of I3, set from one finger of M3 on vb_cs
* (XBC), so that it follows M3's current, not the supply's drop: 1.9 to 2.5 mA at 1.08 V; the
* mirrors' output conductance lifts it to 2.7 mA at tt and 3.3 mA at ff_cold.
.subckt blunc_cs x d3 n3 vb_cs vb_cas vdd_cs g3 s3 gnd_cs vss
* M3: source on gnd_cs, its own return (its route resistance is put back outside the core),
* body on the substrate's vss. 120 fingers of 2 um at 6.6 mA, about 56 mS at ss_hot; its noise
* term gamma/(k^2*gm3*Rs) wants it wide, but its input through Cb3 is nearly all of C at x
* (about 570 fF of 650 at 144 fingers, ff_cold): 120 fingers take 85 fF off C at x for 7 % of
* gm3 (144 fingers: 651 fF at ff_cold; 124: 582 fF).
XM3 s3 g3 gnd_cs vss sg13_lv_nmos w=240u l=0.13u ng=120
* M3c: cascode; its source admittance (gm3c 44 to 52 mS, the bleed's share taken) holds M3's
* Miller factor near 2,
* two thirds of M3's width to keep d3's capacitance down (wider lags h3 at 7 GHz).
XM3c d3 vb_cas s3 vss sg13_lv_nmos w=240u l=0.13u ng=120
* Cb3: 4.8 pF against M3's input of about 0.65 pF, so k = v(g3)/v(x) is at least 0.85 with the
* capacitors at their low end (ff_cold); 55 x 54 um gave 0.846 there (extracted), 58 x 57 um
* 0.858 but 20 fF more at x and 0.1 dB less Sds21 at 7 GHz.
XCb3 x g3 cap_cmim w=57u l=56u
* Rg3: 10 kOhm; it shunts x through Cb3, a noise term of about Rs/Rg3 = 0.005.
XRg3 vb_cs g3 vss rppd w=0.5u l=19u b=0
* R3: 70 ohm, k*gm3*R3 near R1/Rs = 4 with the narrower M3. The drop across it sets the
* cascode's headroom at ff_hot (wcs resistors, ff devices): on the extracted core 73 ohm left 70
* mV there while the bleed's supply route was 60 ohm; with that route at 12 ohm, 70 ohm reads 115
* mV at ff_hot and the gain imbalance 0.87 dB at ss_hot (67 ohm: 128 mV, 0.98 dB). Width 10 um.
XR3 d3 n3 vss rppd w=10u l=2.45u b=0
* XBC: one finger of M3 on vb_cs, 1/120 of I3 (52 to 56 uA): the bleed's reference, which
* follows M3's current and not the supply; a supply-sensing bleed fell to 0.45 mA at ss_cold,
* where M3 and the cascode had 90 mV each.
XBC kc vb_cs vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* XBK: one cascode finger on vb_cas, so that XBC's drain sits near s3, as M3's does.
XBK kp vb_cas kc vss sg13_lv_nmos w=2u l=0.13u ng=1
* XBPA, XBPA2: pmos mirror of XBC's current (54 uA), 2 : 1 by width; L = 1 um for matching at uA.
XBPA kp kp vdd_cs vdd_cs sg13_lv_pmos w=10u l=1u ng=2
XBPA2 kn kp vdd_cs vdd_cs sg13_lv_pmos w=5u l=1u ng=1
* XBN1, XBN2: nmos mirror, 1.75 by width, into the bleed's reference diode, so that the bleed
* lifts d3 (1.5 gave the cascode 3 mV less at ff_hot on the extracted core).
XBN1 kn kn vss vss sg13_lv_nmos w=8u l=0.3u ng=4
XBN2 bd kn vss vss sg13_lv_nmos w=14u l=0.3u ng=7
* XBPD, XBRD: reference diode of XBP, 1/96 of it, with 96 times its source resistor.
XBPD bd bd bds bds sg13_lv_pmos w=1u l=0.3u ng=1
XBRD vdd_cs bds vss rppd w=1u l=28.5u b=0
* XBRF, XBCF: 21 kOhm and 0.6 pF to vdd_cs, a 13 MHz low-pass, so that only XBP's and XBRS's
* own noise reaches s3.
XBRF bd bg vss rppd w=0.5u l=40u b=0
XBCF bg vdd_cs cap_cmim w=20u l=20u
* XBP: the bleed, 96 times XBPD, into s3, where it has 0.7 V of headroom and its
* output resistance doesn't matter (s3 is 1/gm of the cascode). Into d3 it had 0.4 V: its
* output conductance damped L3's peaking (h3 at 3.1 GHz 5.5 to 4.2) and cost 1.3 dB of Sds21.
* L = 0.3 um for little capacitance on s3.
XBP s3 bg bs bs sg13_lv_pmos w=96u l=0.3u ng=32
* XBRS: 77 ohm source degeneration (0.19 V at 2.5 mA): a quarter less noise from XBP per mA.
XBRS vdd_cs bs vss rppd w=10u l=2.7u b=0
.ends blunc_cs
