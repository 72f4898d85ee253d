* Ideal balun from controlled sources: in (port 1) to p and n (ports 2 and 3)
* in: 75 ohm to ground, so S11 = (75 - 50)/(75 + 50) = 0.2
* p, n: each an E source behind 75 ohm, so S22 = S33 = 0.2 and S23 = S32 = 0; S12 = S13 = 0
* v(in) = (1 + S11) * a1 and v(p) = Ep * 50/(75 + 50), so S21 = 1.2 * 0.4 * 2 = 0.96
* and S31 = 1.2 * 0.4 * (-1.5) = -0.72
.subckt balun in p n
Rin in 0 75
Ep ep 0 in 0 2
Rp ep p 75
En en 0 in 0 -1.5
Rn en n 75
.ends balun
