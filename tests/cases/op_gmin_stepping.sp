* A diode forced with 10 A, Newton off and source stepping off: dynamic gmin
* stepping finds the operating point, a converged DC solution
.model dhard d is=1e-30 n=1
I1 0 a 10
D1 a 0 dhard
Ra a 0 1e12
.option noopiter gminsteps=1 srcsteps=0

.control
op
write op.raw v(a)
.endc
.end
