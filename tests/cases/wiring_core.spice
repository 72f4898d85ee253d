* Written for tests/test_wiring.py: a drawn core as the extraction writes it, flat, with a few
* C lines on its RF nets (values in the two forms that extractions write).
.subckt blunc_core rfin y d2 n1 n3 outp outn iref vdd_bst vdd_cs vdd_sf vdd_bias vss gnd_cs
X0 d1 g1 rfin vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X1 s3 g3 gnd_cs vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X2 d3 vb_cas s3 vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X3 d1 gp cap_cmim l=36.5u w=36.5u
X4 d3 gn cap_cmim l=36.5u w=36.5u
X5 d2 g2 vss vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
C0 d1 vss 10f
C1 d1 rfin 2.5e-15
C2 d3 g3 1f
C3 g3 d3 0.5f
C4 g3 vss 60f
C5 s3 g3 2f
C6 gp vss 12f
C7 gn vss 11f
C8 g1 vss 9f
C9 rfin vss 30f
C10 s3 vss 50f
C11 d3 vss 40f
.ends blunc_core
