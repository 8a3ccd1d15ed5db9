* A deck whose measure cannot be found: the harness must report it as a failure
* BENCH: measure that never triggers
* PARAMS: R=1k
* MEASURES: never
v1 in 0 dc 1
r1 in 0 {R}
.control
op
meas dc never find v(in) when v(in)=5
.endc
.end
