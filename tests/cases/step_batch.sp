* RC step of amplitude V (test case for the harness's batch decks)
* BENCH: 1 kohm / 1 pF step response of amplitude V: final level and time to 0.5 V (never reached for V < 0.5)
* PARAMS: V=1
* MEASURES: vfin t50
* BATCH: yes
v1 in 0 pulse(0 {V} 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 5n
meas tran vfin find v(out) at=5n
meas tran t50 when v(out)=0.5 rise=1
print vfin t50
.endc
.end
