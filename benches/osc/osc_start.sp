* hold-loop oscillator started from power-up (all nodes at 0 V, as in the loop bench): period of DEB
* BENCH: hold_osc from VDD = 1.8 V, EN = 1, the pump's flying caps as the clock load (as osc.sp), started with uic so that a ring resting at its DC balance point (an extracted netlist does) still runs; period between the first two DEB falls after TSTOP/2 (steady state, past the start-up edges)
* PARAMS: TSTOP=300u EN=1
* MEASURES: period_us iavg_na
* needs: subckt hold_osc (included by the harness)
.option gmin=1e-15 method=gear reltol=1e-4
vdd vdd 0 1.8
ven en 0 {EN*1.8}
xo vdd 0 en deb sc ckb ckp ckpb vbp vbn hold_osc
xla ckp fa sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xlb ckpb fb sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
rla fa 0 1e6
rlb fb 0 1e6
.control
let ts = TSTOP*(1+2*long)
tran 5n $&ts 0 uic
let t0 = ts/2
meas tran tf2 when v(deb)=0.9 fall=1 td=$&t0
let t1 = tf2+1e-8
meas tran tf3 when v(deb)=0.9 fall=1 td=$&t1
let period_us = (tf3-tf2)*1e6
meas tran iavg avg i(vdd) from=$&tf2 to=$&tf3
let iavg_na = -iavg*1e9
print period_us iavg_na
.endc
