* blunc_bias: each vb_* is the gate of a replica of its stage's device, at its current density
* and drain voltage, held by a pmos comparator; stage currents over iref: cg 15, boost 28, cs 132,
* sf 43 a side. A stage is re-ratioed on its .param line and its replica lines.
.subckt blunc_bias iref vb_cg vb_bst vb_cs vb_cas vb_sf vdd_bias vss
* iu: one nmos unit (4u/8u), iref/12; ia = 2 units; vt: the taps' drop below vdd, the cg stage's
* drain drop (0.75 mA into R1 and L1 with its route, about 215 ohm).
.param iu = {50u/12} ia = {2*iu} vt = 0.165
* RT = vt/ia at w = 0.5 um (rppd: 260 ohm/sq on w + 6 nm, 35 ohm.um a head). Each top resistor
* has RT's length and its width scaled by its current, so heads and body keep RT's shares and
* the ratio holds at every corner and temperature.
.param wt = 0.5u lt = {(vt/ia - 70/0.5)*(0.506/260)*1u}

* reference: iref into a cascoded nmos diode
* MNR: 12 units; 4u/8u units keep the mirrors' share of each stage's spread at 0.7 % (1u/2u
* gave 2.5 %). Every unit is one 4 um finger: Vth moves 35 mV from 4 um to 16 um fingers.
XMNR y0 iref vss vss sg13_lv_nmos w=48u l=8u ng=12
* MNRC: holds MNR's drain at vc - Vgs, the level every mirror bottom sits at.
XMNRC iref vc y0 vss sg13_lv_nmos w=24u l=0.5u ng=12
* MNP: one unit into MPD, uncascoded, so that vc starts from iref alone (a cascode gated by vc
* would let vc, MPD and MNP rest at zero together).
XMNP qp iref vss vss sg13_lv_nmos w=4u l=8u ng=1
XMPD qp qp vdd_bias vdd_bias sg13_lv_pmos w=16u l=1u ng=1
* MNQ, MNQC, MPQ: a cascoded unit into a second pmos diode, for the vb_cas stack; MPQ at half
* the density of MPD, as MPCAS, so that MPCAS stays in weak inversion with little Vsd.
XMNQ yq iref vss vss sg13_lv_nmos w=4u l=8u ng=1
XMNQC qq vc yq vss sg13_lv_nmos w=2u l=0.5u ng=1
XMPQ qq qq vdd_bias vdd_bias sg13_lv_pmos w=32u l=1u ng=2
* MPVC, MVC: vc = Vgs of a 0.5u/4u diode at one unit (0.68 V at tt), a cascode Vgs above y0.
XMPVC vc qp vdd_bias vdd_bias sg13_lv_pmos w=16u l=1u ng=1
XMVC vc vc vss vss sg13_lv_nmos w=0.5u l=4u ng=1

* comparator reference: vref = vdd - ia*RT = vdd - vt
XRT vdd_bias vref vss rppd w={wt} l={lt} b=0
* MA: diode at ia, two units of the comparators MB*, one current density; W/L = 16 keeps them
* near weak inversion (MBF has 0.14 V of Vsd at ss_cold); L = 2u for output resistance.
XMA g g vref vdd_bias sg13_lv_pmos w=64u l=2u ng=2
XMNA ya iref vss vss sg13_lv_nmos w=8u l=8u ng=2
XMNAC g vc ya vss sg13_lv_nmos w=4u l=0.5u ng=2

* cg replica: M1 is m1f fingers, 8 at 0.75 mA (icg a finger); x, its source, sits rx above vss
* (L0's series resistance, 3.7 ohm at 2.2 nH, and the rfin route).
.param ncg = 2 m1f = 8 icg = {0.75m/8} rx = 3.8
XR1T vdd_bias ecg vss rppd w={(wt+6n)*(ncg*icg+iu)/ia-6n} l={lt} b=0
* M1R: 2 fingers, 188 uA, a quarter of M1 (at M1's 94 uA a finger, 4 fingers would cost
* 0.19 mA more of the bias supply). One instance a finger, so each draws its own mismatch, as
* the drawn fingers do.
XM1R1 ecg vb_cg s1r vss sg13_lv_nmos w=2u l=0.13u ng=1
XM1R2 ecg vb_cg s1r vss sg13_lv_nmos w=2u l=0.13u ng=1
* R1S: rx*m1f/ncg, so the replica's source sits at x's DC level (2.9 mV, 3 % of current).
XR1S s1r vss vss rppd w=20u l={(rx*m1f/ncg - 3.5)*(20.006/260)*1u} b=0
* MBCG: comparator, one unit at ib = iu; its drain is the gate line.
XMBCG vb_cg g ecg vdd_bias sg13_lv_pmos w=32u l=2u ng=1
XMNBG ybg iref vss vss sg13_lv_nmos w=4u l=8u ng=1
XMNBGC vb_cg vc ybg vss sg13_lv_nmos w=2u l=0.5u ng=1
* CCG: 2 pF, the loop's dominant pole and the line's RF ground.
XCCG vb_cg vss cap_cmim w=36.5u l=36.5u

* boost replica: M2 is 16 fingers at 1.4 mA, drain dbst below vdd (1.4 mA into R2's 245 ohm,
* L2's 5.1 ohm and the feed's 8.3 ohm).
.param nbst = 2 ibst = {1.4m/16} dbst = 0.362
XR2T vdd_bias ebst vss rppd w={(wt+6n)*(nbst*ibst+iu)/ia-6n} l={lt} b=0
* R2B: the rest of the stage's drop.
XR2B ebst d2r vss rppd w=1u l={((dbst-vt)/(nbst*ibst) - 70)*(1.006/260)*1u} b=0
* M2R: 2 fingers, 175 uA, an eighth of M2 at its 87.5 uA a finger.
XM2R1 d2r vb_bst vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM2R2 d2r vb_bst vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMBBST vb_bst g ebst vdd_bias sg13_lv_pmos w=32u l=2u ng=1
XMNBB ybb iref vss vss sg13_lv_nmos w=4u l=8u ng=1
XMNBBC vb_bst vc ybb vss sg13_lv_nmos w=2u l=0.5u ng=1
XCBST vb_bst vss cap_cmim w=36.5u l=36.5u

* cs replica: M3 is 120 fingers at 6.6 mA under M3c (240 um), which carries about 5.0 mA (the
* bleed takes the rest) into R3 and L3 (74 ohm): d3 sits dcs below vdd, jcas is M3c's current
* a metre. ncsc: the cascode replica's fingers, near 2 um each.
.param ncs = 4 ics = {6.6m/120} dcs = 0.43 jcas = {5.0m/240u} ncsc = 3
XR3T vdd_bias ecs vss rppd w={(wt+6n)*(ncs*ics+iu)/ia-6n} l={lt} b=0
XR3B ecs d3r vss rppd w=1u l={((dcs-vt)/(ncs*ics) - 70)*(1.006/260)*1u} b=0
* M3CR: cascode replica at M3c's density (fingers on the 10 nm grid), so M3R's drain sits at M3's.
XM3CR d3r vb_cas s3r vss sg13_lv_nmos w={ncsc*10n*floor(ncs*ics/jcas/ncsc/10n+0.5)} l=0.13u ng={ncsc}
* M3R: 4 fingers, 220 uA.
XM3R1 s3r vb_cs vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM3R2 s3r vb_cs vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM3R3 s3r vb_cs vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM3R4 s3r vb_cs vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMBCS vb_cs g ecs vdd_bias sg13_lv_pmos w=32u l=2u ng=1
XMNBC ybc iref vss vss sg13_lv_nmos w=4u l=8u ng=1
XMNBCC vb_cs vc ybc vss sg13_lv_nmos w=2u l=0.5u ng=1
XCCS vb_cs vss cap_cmim w=36.5u l=36.5u

* cascode bias: vb_cas = Vgs(M3c) + q, q = RQ*(16.7 uA + (vdd - q)/RQV), about 0.30 V at 1.08 V
* and 27 mV more at 1.32 V, where M3's Vdsat is larger (cold, fast) and the cascode has room.
* MPCAS: 10 times MPQ, 41.7 uA, one 2 um finger of MCD at M3c's density; W/L = 320 stays in
* weak inversion, so vb_cas can rise to within 0.08 V of vdd_bias (at ss it has 0.07 V, and
* gives 14 % less current than at ff_hot: q sits 30 mV lower at ss_hot than at ff_hot).
XMPCAS vb_cas qq vdd_bias vdd_bias sg13_lv_pmos w=320u l=1u ng=20
* RW: 7.9 kOhm drops 0.33 V, so MCD's Vds (0.31-0.43 V) is near M3c's, not a Vgs; two
* halves, so that the drawn row stays short.
XRW1 vb_cas rwm vss rppd w=1u l=15.1u b=0
XRW2 rwm wcd vss rppd w=1u l=15.1u b=0
* MCD: one 2 um finger at 41.7 uA, M3c's finger and density (5.0 mA on 240 um) within 10 %,
* so that s3 sits at q at every corner (a 0.67 um finger read 15 mV apart between ss and ff).
XMCD wcd vb_cas q vss sg13_lv_nmos w=2u l=0.13u ng=1
* RQ: 5.9 kOhm; q is M3's drain voltage, 120 mV over M3's Vdsat at ss_hot and ss_cold, so
* that 30 mismatch samples (sigma about 7 mV) keep 100 mV.
XRQ q vss vss rppd w=1u l=22.4u b=0
* RQV: 38 kOhm from vdd_bias, in four quarters: dq/dvdd = RQ/(RQ + RQV) = 0.13, so M3 keeps
* its margin at ff_cold while the cascode keeps 100 mV at ff_hot.
XRQV1 vdd_bias rq1 vss rppd w=0.5u l=18.3u b=0
XRQV2 rq1 rq2 vss rppd w=0.5u l=18.3u b=0
XRQV3 rq2 rq3 vss rppd w=0.5u l=18.3u b=0
XRQV4 rq3 q vss rppd w=0.5u l=18.3u b=0
* CCAS: 2 pF; M3c's gate has no resistor of its own, this is its RF ground.
XCCAS vb_cas vss cap_cmim w=36.5u l=36.5u

* sf replica: each sink is 48 fingers (L = 0.26 um) at 2.15 mA under a follower of 40 fingers
* (ifol a finger); the follower replica runs nfr fingers, near nsf*isf/ifol, at the follower's
* density. One sink finger costs 45 uA.
.param nsf = 4 isf = {2.15m/48} ifol = {2.15m/40} nfr = 5
XR4T vdd_bias esf vss rppd w={(wt+6n)*(nsf*isf+iu)/ia-6n} l={lt} b=0
* MFR: follower replica, gate at vdd_bias: its source sits at vdd - Vgs(follower), the sinks'
* drain voltage at every corner.
XMFR esf vdd_bias sfr vss sg13_lv_nmos w={nfr*10n*floor(2u*nsf*isf/ifol/nfr/10n+0.5)} l=0.13u ng={nfr}
* MSR: 4 sink fingers at the sinks' L, 179 uA.
XMSR1 sfr vb_sf vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XMSR2 sfr vb_sf vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XMSR3 sfr vb_sf vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XMSR4 sfr vb_sf vss vss sg13_lv_nmos w=2u l=0.26u ng=1
XMBSF vb_sf g esf vdd_bias sg13_lv_pmos w=32u l=2u ng=1
XMNBF ybf iref vss vss sg13_lv_nmos w=4u l=8u ng=1
XMNBFC vb_sf vc ybf vss sg13_lv_nmos w=2u l=0.5u ng=1
XCSF vb_sf vss cap_cmim w=36.5u l=36.5u
.ends blunc_bias
