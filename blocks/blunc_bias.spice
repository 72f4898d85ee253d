* blunc_bias: current-mirror bias network. iref (50 uA, into the iref pin) sets every stage
* current as a fixed ratio of iref:
*   cg 10 (0.5 mA), boost 24 (1.2 mA), cs 132 (6.6 mA), sf 50 per side (2.5 mA each sink).
* Each vb_* is the gate voltage of a one-finger replica of its RF device (same L, same 2 um
* finger) whose drain sits at its device's drain voltage, so DIBL (about 50 mV of Vgs per volt
* of Vds at L = 0.13 um) does not break the ratio.
*
* Resistor-sensed replicas. The cg drain sits only 0.125 V below vdd, too close for a pmos
* current source (at Vsd = 0.15 V it gives 8-10 % less than its diode), so no replica is fed by
* a pmos source. Each replica draws its current from vdd_bias through an rppd replica of its
* stage's drain load, tapped at vtap = vdd - 0.125 V (the cg stage's drop, the smallest); a
* pmos common-gate comparator (gate g, source at the tap) holds the tap at vref, the level that
* the reference current ia makes across RT, by moving the replica's gate:
*   I_rep = ia*RT/R_top - ib,   with ia = iref/6, ib = iref/12 (nmos mirror units of iref/12)
* so each stage current is a ratio of iref and of rppd lengths, not of absolute values. Below
* the tap, a second resistor brings the boost and cs replicas down to their own drain voltage
* (vdd - I*R of the stage), so every replica drain tracks vdd and rppd as its device's does.
* The comparator's drain is the gate line: one high-impedance node, decoupled by its cap_cmim,
* is the loop's only slow pole (loop gain 31-51 dB, unity at 3-7 MHz, phase margin over 80
* degrees at the four corners).
*
* Reference nmos mirror: iref/12 units of 1u/2u, each bottom device held at the reference
* diode's Vds by a cascode (nmos of L = 2 to 5 um still move 12-17 % per volt of Vds).
* To change a ratio: R_top = 0.125 V/(I_rep + ib) with I_rep = ratio*iref*(replica fingers)/
* (stage fingers); rppd w = 1u: R = 256.9 ohm/um * l + 70 ohm (two heads), at tt.
.subckt blunc_bias iref vb_cg vb_bst vb_cs vb_cas vb_sf vdd_bias gnd

* ---- reference: iref into a cascoded nmos diode ----
* MNR: 12 units (iref/12 = 4.17 uA each); moderate inversion, Vgs about 0.46 V at tt.
XMNR y0 iref gnd gnd sg13_lv_nmos w=12u l=2u ng=12
* MNRC: holds MNR's drain at vc - Vgs (0.25-0.35 V), the level every mirror bottom sits at.
XMNRC iref vc y0 gnd sg13_lv_nmos w=24u l=0.5u ng=12
* MNP: one unit into the pmos diode MPD; no cascode, so that vc starts from iref alone
* (a cascode gated by vc would let vc, MPD and MNP rest at zero together).
XMNP qp iref gnd gnd sg13_lv_nmos w=1u l=2u ng=1
* MPD: pmos diode, 4.17 uA, for vc only.
XMPD qp qp vdd_bias vdd_bias sg13_lv_pmos w=16u l=1u ng=1
* MNQ, MNQC, MPQ: a cascoded unit into a second pmos diode, for the vb_cas stack; fed from
* MPD instead, the stack ran 7 % high at tt and 16 % at ff_cold (MNP's Vds 0.93 V), q with it.
XMNQ yq iref gnd gnd sg13_lv_nmos w=1u l=2u ng=1
XMNQC qq vc yq gnd sg13_lv_nmos w=2u l=0.5u ng=1
XMPQ qq qq vdd_bias vdd_bias sg13_lv_pmos w=16u l=1u ng=1
* MPVC, MVC: vc = Vgs of a 0.5u/4u diode at 4.17 uA (0.62-0.77 V), one cascode Vgs above y0.
XMPVC vc qp vdd_bias vdd_bias sg13_lv_pmos w=16u l=1u ng=1
XMVC vc vc gnd gnd sg13_lv_nmos w=0.5u l=4u ng=1

* ---- comparator reference: vref = vdd - ia*RT = vdd - 0.125 V ----
* RT: 15 kOhm at ia = 8.33 uA; the replicas' top resistors are ratioed to it.
XRT vdd_bias vref gnd rppd w=1u l=58.12u b=0
* MA: diode at ia; two units of the comparators MB*, so all run at one current density.
* W/L = 16 keeps them near weak inversion (MBF has only 0.14 V of Vsd at ss_cold); L = 2u for
* output resistance, since their Vsd differ (0.14 to 0.67 V).
XMA g g vref vdd_bias sg13_lv_pmos w=64u l=2u ng=2
* MNA, MNAC: ia = 2 units, cascoded.
XMNA ya iref gnd gnd sg13_lv_nmos w=2u l=2u ng=2
XMNAC g vc ya gnd sg13_lv_nmos w=4u l=0.5u ng=2

* ---- cg replica: M1 (24u/12, 0.5 mA, drain vdd - 0.5 mA*250 ohm) ----
* R1T: 2.727 kOhm = 0.125 V/(41.67 + 4.17) uA; the replica's drain is the tap itself.
XR1T vdd_bias ecg gnd rppd w=1u l=10.34u b=0
* M1R: one of M1's 12 fingers, 41.67 uA: ratio 10 = 12 * 41.67 uA / 50 uA.
XM1R ecg vb_cg gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
* MBCG: comparator, one unit; its drain is the gate line.
XMBCG vb_cg g ecg vdd_bias sg13_lv_pmos w=32u l=2u ng=1
XMNBG ybg iref gnd gnd sg13_lv_nmos w=1u l=2u ng=1
XMNBGC vb_cg vc ybg gnd sg13_lv_nmos w=2u l=0.5u ng=1
* CCG: 2 pF, the loop's dominant pole and the line's RF ground.
XCCG vb_cg gnd cap_cmim w=36.5u l=36.5u

* ---- boost replica: M2 (48u/24, 1.2 mA, drain vdd - 1.2 mA*300 ohm) ----
* R2T: 2.308 kOhm = 0.125 V/(50 + 4.17) uA.
XR2T vdd_bias ebst gnd rppd w=1u l=8.71u b=0
* R2B: 4.7 kOhm = (0.36 - 0.125) V/50 uA, the rest of the stage's drop.
XR2B ebst d2r gnd rppd w=1u l=18.02u b=0
* M2R: one of M2's 24 fingers, 50 uA: ratio 24.
XM2R d2r vb_bst gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
XMBBST vb_bst g ebst vdd_bias sg13_lv_pmos w=32u l=2u ng=1
XMNBB ybb iref gnd gnd sg13_lv_nmos w=1u l=2u ng=1
XMNBBC vb_bst vc ybb gnd sg13_lv_nmos w=2u l=0.5u ng=1
XCBST vb_bst gnd cap_cmim w=36.5u l=36.5u

* ---- cs replica: M3 (360u/180) under M3c (240u/120), 6.6 mA, d3 = vdd - 6.6 mA*80 ohm ----
* R3T: 3.061 kOhm = 0.125 V/(36.67 + 4.17) uA.
XR3T vdd_bias ecs gnd rppd w=1u l=11.64u b=0
* R3B: 10.99 kOhm = (0.528 - 0.125) V/36.67 uA; d3r follows d3.
XR3B ecs d3r gnd rppd w=1u l=42.51u b=0
* M3CR: cascode replica, one finger of 1.33 um at M3c's density (36.67 uA as 55 uA per 2 um).
* A 2 um finger at 2/3 of that density put M3R's drain 31 mV high (-2.5 %); the narrow
* finger's own Vth offset leaves it 6-9 mV low (about +0.5 %).
XM3CR d3r vb_cas s3r gnd sg13_lv_nmos w=1.33u l=0.13u ng=1
* M3R: one of M3's 180 fingers, 36.67 uA: ratio 132 = 180 * 36.67 uA / 50 uA.
XM3R s3r vb_cs gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
XMBCS vb_cs g ecs vdd_bias sg13_lv_pmos w=32u l=2u ng=1
XMNBC ybc iref gnd gnd sg13_lv_nmos w=1u l=2u ng=1
XMNBCC vb_cs vc ybc gnd sg13_lv_nmos w=2u l=0.5u ng=1
XCCS vb_cs gnd cap_cmim w=36.5u l=36.5u

* ---- cascode bias: vb_cas = Vgs(M3c) + q, q = 25 uA * RQ = 0.30 V = M3's Vdsat + 0.1 V ----
* MPCAS: 6 units of MPQ, 25 uA; W/L = 96 stays in weak inversion, so vb_cas can rise to
* within 0.08 V of vdd_bias (ss_cold wants 1.02 V at 1.08 V: there M3 gets 77 mV).
XMPCAS vb_cas qq vdd_bias vdd_bias sg13_lv_pmos w=96u l=1u ng=6
* RW: 13.2 kOhm drops 0.33 V, so MCD's Vds (0.34-0.43 V) is near M3c's, not a Vgs.
XRW vb_cas wcd gnd rppd w=1u l=51.11u b=0
* MCD: one finger of 1 um at 25 uA, M3c's density (27.5 uA/um) within 10 %.
XMCD wcd vb_cas q gnd sg13_lv_nmos w=1u l=0.13u ng=1
* RQ: 12.0 kOhm at 25 uA; q is M3's drain voltage (about 110 mV over its Vdsat at tt).
XRQ q gnd gnd rppd w=1u l=46.4u b=0
* CCAS: 2 pF; M3c's gate has no resistor of its own, this is its RF ground.
XCCAS vb_cas gnd cap_cmim w=36.5u l=36.5u

* ---- sf replica: sink (40u/20, 2.5 mA) under a follower (120u/60, gate and drain at vdd) ----
* R4T: 967.7 ohm = 0.125 V/(125 + 4.17) uA; w = 2u halves the heads' share (4 %), whose
* temperature coefficient differs from the body's.
* Sink size is the sf block's: for N-finger sinks at ratio 50, I_rep = 2.5 mA/N and
* R4T = 0.125 V/(I_rep + 4.17 uA); w = 2u: R = 128.8 ohm/um * l + 35 ohm. This is the one edit.
XR4T vdd_bias esf gnd rppd w=2u l=7.24u b=0
* MFR: follower replica, 3 of 60 fingers at 41.7 uA a finger (the follower's density), gate at
* vdd_bias: its source sits at vdd - Vgs(follower), the sinks' drain voltage at every corner.
XMFR esf vdd_bias sfr gnd sg13_lv_nmos w=6u l=0.13u ng=3
* MSR: one of a sink's 20 fingers, 125 uA: ratio 50 = 20 * 125 uA / 50 uA.
XMSR sfr vb_sf gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
XMBSF vb_sf g esf vdd_bias sg13_lv_pmos w=32u l=2u ng=1
XMNBF ybf iref gnd gnd sg13_lv_nmos w=1u l=2u ng=1
XMNBFC vb_sf vc ybf gnd sg13_lv_nmos w=2u l=0.5u ng=1
XCSF vb_sf gnd cap_cmim w=36.5u l=36.5u
.ends blunc_bias
