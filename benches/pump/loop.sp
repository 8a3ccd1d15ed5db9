* regulated hold-level loop: oscillator + sampled detector + negative pump
* BENCH: hold_osc + hold_det + hold_pump from VDD = 1.8 V; bank load 1 nA plus a 14 fF x 0.3 V refresh burst every TREF; VNEG level, ripple and supply current over the last half of TSTOP
* PARAMS: TSTOP=30u TREF=5u VPRE=-0.29 FAULT=0 ILOAD=1n
* MEASURES: vneg_avg vneg_max vneg_min ripple_mv iavg_na vstress_max
* needs: subckts hold_osc hold_det hold_pump (included by the harness)
* the short form starts the reservoir near the level (VPRE, an initial condition); long = 1 starts at 0 V
.option gmin=1e-15 method=gear reltol=1e-4
vdd vdd 0 1.8
vss vss 0 0
xo vdd vss en deb ckb ckp ckpb n0 hold_osc
xd vdd vss vneg deb ckb en mid hold_det
xp vss vneg ckp ckpb pw hold_pump
* bank load: leakage of 16 held word lines, and one row refresh (4.2 fC) every TREF
iload vss vneg {ILOAD}
iref vss vneg pulse(0 4.2u 1.03u 0.2n 0.2n 1n {TREF})
* planted fault: hold level shorted to ground
rfault vneg vss {1e13 - FAULT*(1e13-10)}
.ic v(vneg)={VPRE*(1-long)}
.control
let ts = TSTOP*(1+9*long)
let t0 = ts/2
tran 1n $&ts 0 2n uic
meas tran vneg_avg avg v(vneg) from=$&t0 to=$&ts
meas tran vneg_max max v(vneg) from=$&t0 to=$&ts
meas tran vneg_min min v(vneg) from=$&t0 to=$&ts
meas tran iavg avg i(vdd) from=$&t0 to=$&ts
let ripple_mv = (vneg_max-vneg_min)*1000
let iavg_na = -iavg*1e9
* worst pair in the pump: flying nodes and well against each other and VNEG
let s1 = abs(v(xp.fa)-v(xp.fb))
let s2 = abs(v(pw)-v(vneg))
let s3 = abs(v(pw))
let s4 = abs(v(ckp)-v(xp.fa))
meas tran m1 max s1 from=$&t0 to=$&ts
meas tran m2 max s2 from=$&t0 to=$&ts
meas tran m3 max s3 from=$&t0 to=$&ts
meas tran m4 max s4 from=$&t0 to=$&ts
let vstress_max = max(max(m1,m2),max(m3,m4))
print vneg_avg vneg_max vneg_min ripple_mv iavg_na vstress_max
.endc
.end
