* hold-loop oscillator: frequency, swing of the decoded outputs, supply current
* BENCH: hold_osc from VDD = 1.8 V, EN = 1 (pump clock running) into two 5 fF-class MIM loads; period of DEB, min/max of DEB CKB CKP CKPB over the last half, average supply current
* PARAMS: TSTOP=40u EN=1
* MEASURES: sc_lo sc_hi period_us freq_khz deb_lo deb_hi ckb_lo ckb_hi ckp_lo ckp_hi ckpb_lo ckpb_hi iavg_na deb_duty ckb_duty
* needs: subckt hold_osc (included by the harness)
.option gmin=1e-15 method=gear reltol=1e-4
vdd vdd 0 1.8
ven en 0 {EN*1.8}
xo vdd 0 en deb sc ckb ckp ckpb vbp vbn hold_osc
* pump flying capacitors as the clock load
xla ckp fa sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
xlb ckpb fb sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6
rla fa 0 1e6
rlb fb 0 1e6
.control
let ts = TSTOP*(1+2*long)
let t0 = ts/2
tran 5n $&ts
meas tran tf1 when v(deb)=0.9 fall=1
meas tran tf2 when v(deb)=0.9 fall=3
let period_us = (tf2-tf1)/2*1e6
let freq_khz = 1e3/period_us
meas tran deb_lo min v(deb) from=$&t0 to=$&ts
meas tran deb_hi max v(deb) from=$&t0 to=$&ts
meas tran ckb_lo min v(ckb) from=$&t0 to=$&ts
meas tran ckb_hi max v(ckb) from=$&t0 to=$&ts
meas tran sc_lo min v(sc) from=$&t0 to=$&ts
meas tran sc_hi max v(sc) from=$&t0 to=$&ts
meas tran ckp_lo min v(ckp) from=$&t0 to=$&ts
meas tran ckp_hi max v(ckp) from=$&t0 to=$&ts
meas tran ckpb_lo min v(ckpb) from=$&t0 to=$&ts
meas tran ckpb_hi max v(ckpb) from=$&t0 to=$&ts
let dlo = v(deb) lt 0.9
let clo = v(ckb) lt 0.9
meas tran deb_duty avg dlo from=$&t0 to=$&ts
meas tran ckb_duty avg clo from=$&t0 to=$&ts
meas tran iavg avg i(vdd) from=$&t0 to=$&ts
let iavg_na = -iavg*1e9
print sc_lo sc_hi period_us freq_khz deb_lo deb_hi ckb_lo ckb_hi ckp_lo ckp_hi ckpb_lo ckpb_hi iavg_na deb_duty ckb_duty
.endc
.end
