.subckt blunc_ind a b l=1n
L1 a m {l}
.ends blunc_ind
