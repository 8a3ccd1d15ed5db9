* gc3t retention: a '1' held with its write bit line low and a '0' held with it high
* BENCH: write a '1' into x1 and a '0' into x0, pull the write word line to 0 V and then to the hold level VH, flip the write bit lines to the worst level, and time how long each storage node stays readable
* PARAMS: VH=-0.3 VWWL=1.8 VWBL=1.5 VMIN=0.6 V0MAX=0.35 TSTOP=100m
* MEASURES: t1_ms t0_ms tret_ms vsn1_hold0 vsn0_hold0 w1 w0 t1_lb t0_lb tret_lb
* retention of a state = hold time until its storage node leaves the readable
* range ('1' above VMIN, '0' below V0MAX), timed from t = 0 (the write ends at
* 3 ns). The state is judged at the start of the hold (20 ns: word line at VH
* from 5.2 ns, bit lines at their worst level from 6.05 ns): a state that is
* not readable there has retention 0 (w1 / w0 = 0), whatever the node does
* later. Only a state readable at the start and still readable at TSTOP is
* reported as TSTOP, flagged as a lower bound (t1_lb / t0_lb = 1; tret_lb = 1
* when tret_ms is TSTOP for that reason).
* needs: a subckt 'gc3t' with ports WWL WBL RWL RBL VSS (included by the harness)
.option gmin=1e-15 abstol=1e-16 reltol=1e-4 method=gear
vss vss 0 0
* write pulse 1..3 ns, first pull-down to 0 V, then the hold level from 5 ns
vwwl wwl 0 pwl(0 0 1n 0 1.05n {VWWL} 3n {VWWL} 3.05n 0 5n 0 5.2n {VH})
* bit line of the '1' cell: VWBL while writing, then 0 V (worst for a '1')
vwbl1 wbl1 0 pwl(0 {VWBL} 6n {VWBL} 6.05n 0)
* bit line of the '0' cell: 0 V while writing, then VWBL (worst for a '0')
vwbl0 wbl0 0 pwl(0 0 6n 0 6.05n {VWBL})
vrwl rwl 0 0
vrbl rbl 0 0
x1 wwl wbl1 rwl rbl vss gc3t
x0 wwl wbl0 rwl rbl vss gc3t
.control
* one transient over both time scales: the source breakpoints keep the ns edges resolved
let tmax = TSTOP/400
tran 10p $&TSTOP 0 $&tmax
meas tran vsn1_hold0 find v(x1.sn) at=20n
meas tran vsn0_hold0 find v(x0.sn) at=20n
let w1 = vsn1_hold0 gt VMIN
let w0 = vsn0_hold0 lt V0MAX
* first exit from the readable range after the start of the hold; a measure
* that does not trigger leaves its vector at -1
let t1 = -1
let t0 = -1
meas tran t1 when v(x1.sn)=VMIN fall=1 td=20n
meas tran t0 when v(x0.sn)=V0MAX rise=1 td=20n
let t1_lb = 0
let t0_lb = 0
if t1 lt 0
  let t1 = TSTOP
  let t1_lb = 1
end
if t0 lt 0
  let t0 = TSTOP
  let t0_lb = 1
end
* a state never readable at the start of the hold: retention 0, not a bound
if w1 = 0
  let t1 = 0
  let t1_lb = 0
end
if w0 = 0
  let t0 = 0
  let t0_lb = 0
end
let t1_ms = t1*1000
let t0_ms = t0*1000
let tret_ms = min(t1_ms, t0_ms)
let tret_lb = t1_lb*t0_lb
print t1_ms t0_ms tret_ms w1 w0 t1_lb t0_lb tret_lb
* waveforms for the hold-time plot (kept under build/sim, never committed)
wrdata sn_wave.txt v(x1.sn) v(x0.sn)
.endc
.end
