* cap_mim_m3_1 capacitance per area from an AC measurement of two sizes
* BENCH: cap_mim_m3_1 C per um^2 (area part from the difference of two squares, and the whole C of the small one per its area)
* PARAMS: WS=10 WB=30
* MEASURES: c_small c_big ca_ff_um2 cp_ff_um cs_ff_um2
vs a 0 dc 0 ac 1
vb b 0 dc 0 ac 1
xcs a 0 sky130_fd_pr__cap_mim_m3_1 w={WS} l={WS}
xcb b 0 sky130_fd_pr__cap_mim_m3_1 w={WB} l={WB}
.control
ac lin 1 1e6 1e6
let c_small = -imag(i(vs))/(2*pi*1e6)
let c_big = -imag(i(vb))/(2*pi*1e6)
* C = Ca*w^2 + Cp*4w, solved from the two sizes
let ca = (c_big/(4*WB) - c_small/(4*WS))/((WB*WB)/(4*WB) - (WS*WS)/(4*WS))
let cp = (c_small - ca*WS*WS)/(4*WS)
let ca_ff_um2 = ca*1e15
let cp_ff_um = cp*1e15
let cs_ff_um2 = c_small*1e15/(WS*WS)
print c_small c_big ca_ff_um2 cp_ff_um cs_ff_um2
.endc
.end
