* RC step: the time constant of a 1 kohm / 1 pF pair (test case for the harness)
* BENCH: RC step response, time to 63.2 %
* PARAMS: R=1k C=1p
* MEASURES: tau
v1 in 0 pulse(0 1 0 1p 1p 1 2)
r1 in out {R}
c1 out 0 {C}
.control
tran 1p 5n
meas tran tau when v(out)=0.632 rise=1
.endc
.end
