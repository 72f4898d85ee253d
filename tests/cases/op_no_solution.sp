* Two voltage sources of 1 V and 2 V in parallel: no operating point exists,
* every continuation and the transient fallback fail
V1 a 0 1
V2 a 0 2
R1 a 0 1k

.control
op
write op.raw v(a)
.endc
.end
