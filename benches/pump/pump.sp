* negative pump alone, clock always on: delivered current and efficiency at a held level
* BENCH: hold_osc (EN = 1) clocking hold_pump into VNEG held at VH by a source; delivered current (charge the pump pulls out of VNEG), supply current, power efficiency |VH| Iout / (VDD Iin) and current ratio Iout / Iin over the last half; worst pair of the pump devices
* PARAMS: TSTOP=20u VH=-0.30
* MEASURES: iout_na iin_na eff_pct iratio vstress_max
.option gmin=1e-15 method=gear reltol=1e-4
vdd vdd 0 1.8
xo vdd 0 vdd deb sc ckb ckp ckpb vbp vbn hold_osc
xp 0 vneg ckp ckpb pw hold_pump
vh vneg 0 {VH}
.control
let ts = TSTOP*(1+2*long)
let t0 = ts/2
tran 5n $&ts
meas tran io avg i(vh) from=$&t0 to=$&ts
meas tran ii avg i(vdd) from=$&t0 to=$&ts
let iout_na = -io*1e9
let iin_na = -ii*1e9
let eff_pct = 100*iout_na*abs(VH)/(iin_na*1.8)
let iratio = iout_na/iin_na
let s1 = abs(v(xp.fa)-v(xp.fb))
let s2 = max(abs(v(xp.fa)),abs(v(xp.fb)))
let s3 = max(abs(v(xp.fa)-v(vneg)),abs(v(xp.fb)-v(vneg)))
let s4 = max(abs(v(pw)-v(xp.fa)),abs(v(pw)-v(xp.fb)))
let s5 = max(abs(v(pw)-v(vneg)),abs(v(pw)))
let sp = max(max(s1,s2),max(max(s3,s4),s5))
meas tran vstress_max max sp from=10n to=$&ts
print iout_na iin_na eff_pct iratio vstress_max
.endc
.end
