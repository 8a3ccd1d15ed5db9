* res_xhigh_po sheet resistance and end (head) resistance from two lengths
* BENCH: res_xhigh_po at width W: R of lengths L1 and L2, sheet resistance from their difference
* PARAMS: W=0.35 L1=10 L2=50 V=0.1
* MEASURES: r1 r2 rsh_ohm_sq rend_ohm
v1 a 0 {V}
v2 b 0 {V}
xr1 a 0 0 sky130_fd_pr__res_xhigh_po w={W} l={L1}
xr2 b 0 0 sky130_fd_pr__res_xhigh_po w={W} l={L2}
.control
op
let r1 = -V/i(v1)
let r2 = -V/i(v2)
let rsh_ohm_sq = (r2-r1)*W/(L2-L1)
let rend_ohm = (r1 - rsh_ohm_sq*L1/W)/2
print r1 r2 rsh_ohm_sq rend_ohm
.endc
.end
