* refresh timer: requested interval against the cell's retention
* BENCH: write a '1' into the dummy cell and into one of the array's cells (subckt array_cell, beside it on the same lines) as the refresh does, hold (WWLR at VH, WBLR low, sampler idle: P precharged, EVAL low); the request comes when the storage node crosses V_trip (found by trip.sp, sampled every few us, far below the ms scale); the array cell's retention ends when its storage node crosses VMIN
* PARAMS: VTRIP=0.9 VMIN=0.6 VH=-0.3 TSTOP=200m
* MEASURES: treq_ms tret_ms v1
* needs: subckts refresh_timer and array_cell (included by the harness)
.option gmin=1e-15 abstol=1e-16 reltol=1e-4 method=gear
vdd vdd 0 1.8
vss vss 0 0
vwwl wwlr 0 pwl(0 0 1n 0 1.05n 1.8 3n 1.8 3.05n 0 5n 0 5.2n {VH})
vwbl wblr 0 pwl(0 1.5 6n 1.5 6.05n 0)
vrst rstb 0 1.8
vpre preb 0 0
vev eval 0 0
vevb evalb 0 1.8
vstb stb 0 0
xt vdd vss wwlr wblr preb eval evalb stb rstb req refresh_timer
xc wwlr wblr 0 0 vss array_cell
.control
let tmax = TSTOP/400
tran 10p $&TSTOP 0 $&tmax
meas tran v1 find v(xt.xd.sn) at=20n
let tr = TSTOP
let tm = TSTOP
meas tran tr when v(xt.xd.sn)=VTRIP fall=1
meas tran tm when v(xc.sn)=VMIN fall=1
let treq_ms = tr*1000
let tret_ms = tm*1000
print treq_ms tret_ms v1
.endc
.end
