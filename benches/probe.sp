probe
.include $ROOT/blocks/blunc_ind.spice
Vdd vdd 0 {vdd}
X1 d1 y x vdd vdd 0 blunc_cg
XL x 0 blunc_ind l=2n
Vy y 0 0.7
.control
op
echo "idd = $&i(Vdd)"
.endc
.end
