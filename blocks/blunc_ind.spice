* blunc_ind: lumped inductor model, Q = 8 across the band (3.1 to 7 GHz).
* The inductors L0, Lb, L1, L2 and L3 sit outside the drawn core; this model stands for them.
* With w1 = 2*pi*3.1 GHz and w2 = 2*pi*7 GHz:
*   series R (metal)       Rs = L*w1*w2 / (8*(w1 + w2))   (1.69 ohm per nH)
*   parallel R (substrate) Rp = 8*L*(w1 + w2)              (508 ohm per nH), across the series pair
* Q = 8.0 at 3.1 and 7 GHz and 8.7 at 4.7 GHz. Both resistors make thermal noise at the
* simulation temperature (ordinary SPICE resistors).
.subckt blunc_ind a b l=1n
.param w1 = {2*3.141592653589793*3.1e9}
.param w2 = {2*3.141592653589793*7e9}
L1 a m {l}
Rs m b {l*w1*w2/(8*(w1+w2))}
Rp a b {8*l*(w1+w2)}
.ends blunc_ind
