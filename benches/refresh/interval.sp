* refresh timer: requested interval against the cell's retention
* BENCH: write a '1' into the dummy cell and into one of the array's cells (subckt array_cell, beside it on the same lines) as the refresh does, hold (WWLR at VH, WBLR low, sampler idle: P precharged, EVAL low); the request comes when the storage node crosses V_trip (found by trip.sp, sampled every few us, far below the ms scale); the array cell's retention ends when its storage node crosses VMIN
* PARAMS: VTRIP=0.9 VMIN=0.6 VH=-0.3 TSTOP=200m VWWL=1.8
* MEASURES: treq_ms tret_ms v1 va1 treq_lb tret_lb
* v1 / va1: the dummy's / the array cell's storage node at the start of the
* hold (20 ns: WWLR at VH from 5.2 ns, WBLR low from 6.05 ns). Times run from
* t = 0 (the write ends at 3 ns) to the first crossing after the start of the
* hold. An array cell whose '1' is not above VMIN at the start has retention 0;
* a dummy not above VTRIP at the start has its request at once (treq 0). Only a
* node that starts on the right side and never crosses within TSTOP is reported
* as TSTOP, flagged as a lower bound (treq_lb / tret_lb = 1).
* needs: subckts refresh_timer and array_cell (included by the harness)
.option gmin=1e-15 abstol=1e-16 reltol=1e-4 method=gear
vdd vdd 0 1.8
vss vss 0 0
vwwl wwlr 0 pwl(0 0 1n 0 1.05n {VWWL} 3n {VWWL} 3.05n 0 5n 0 5.2n {VH})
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
meas tran va1 find v(xc.sn) at=20n
* a measure that does not trigger leaves its vector at -1
let tr = -1
let tm = -1
meas tran tr when v(xt.xd.sn)=VTRIP fall=1 td=20n
meas tran tm when v(xc.sn)=VMIN fall=1 td=20n
let treq_lb = 0
let tret_lb = 0
if tr lt 0
  let tr = TSTOP
  let treq_lb = 1
end
if tm lt 0
  let tm = TSTOP
  let tret_lb = 1
end
* not on the right side at the start of the hold: request at once, retention 0
if v1 le VTRIP
  let tr = 0
  let treq_lb = 0
end
if va1 le VMIN
  let tm = 0
  let tret_lb = 0
end
let treq_ms = tr*1000
let tret_ms = tm*1000
print treq_ms tret_ms v1 va1 treq_lb tret_lb
.endc
.end
