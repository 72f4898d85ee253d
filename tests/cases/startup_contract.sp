* The startup bench's contract on ideal elements. Supplies and the reference ramp from 0 in
* 1 us; the reference (50 uA) steps up 10 % at 20 us with a 1 ns edge. Stage currents, as
* ratios of the reference: cg +3 %, boost -5 %, sf +2 %, and cs rising 5 % a microsecond
* through its ratio at 19.9 us, the middle of the window (so 0 % there, -50 % at 9.9 us).
* Gate lines, each a fixed multiple of the reference's ramp through a filter: vb_cg an RC
* (no overshoot), vb_bst, vb_cs and vb_cas a series RLC to 2 MHz with damping 0.5, 0.3 and
* 0.7 (overshoot exp(-pi*z/sqrt(1-z^2)): 16.303, 37.227 and 4.599 %), vb_cas stepping down,
* vb_sf unfiltered (none).
Vramp ramp 0 pwl(0 0 1u 1)
Evdd vdd 0 ramp 0 1.2
Vcg vdd pcg 0
Gcg pcg 0 ramp 0 515u
Vbst vdd pbst 0
Gbst pbst 0 ramp 0 1140u
Vcs vdd pcs 0
Vslow slow 0 pwl(0 0 1u 0.363m 30u 9.933m)
Gcs pcs 0 slow 0 1
Vsf vdd psf 0
Gsf psf 0 ramp 0 5.1m
Vrr rr 0 pwl(0 0 1u 1 20u 1 20.001u 1.1)
Vref vdd iref_in 0
Gref iref_in iref rr 0 50u
Rref iref 0 1k
Ecg ecg 0 rr 0 0.6
Rcg ecg vb_cg 1k
Ccg vb_cg 0 100p
Ebst ebst 0 rr 0 0.6
Rbst ebst lbst 79.577
Lbst lbst vb_bst 6.3326u
Cbst vb_bst 0 1n
Ecs ecs 0 rr 0 0.6
Rcs ecs lcs 47.746
Lcs lcs vb_cs 6.3326u
Ccs vb_cs 0 1n
Ecas ecas 0 vcas1 rr 0.5
Vcas1 vcas1 0 2
Rcas ecas lcas 111.41
Lcas lcas vb_cas 6.3326u
Ccas vb_cas 0 1n
Esf vb_sf 0 rr 0 0.7

.control
tran 2n 30u 0 2n
write startup.raw time i(vcg) i(vbst) i(vcs) i(vsf) i(vref) v(vb_cg) v(vb_bst) v(vb_cs) v(vb_cas) v(vb_sf)
write startup_no_vb_sf.raw time i(vcg) i(vbst) i(vcs) i(vsf) i(vref) v(vb_cg) v(vb_bst) v(vb_cs) v(vb_cas)
.endc
.end
