.subckt blunc_cg x y d1 n1 vb_cg gnd
XM1 d1 y x gnd sg13_lv_nmos w=10u l=0.13u ng=10
.ends blunc_cg
