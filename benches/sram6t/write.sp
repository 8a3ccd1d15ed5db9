* sram6t write margin: bit-line sweep until the cell flips
* BENCH: write margin of the 6T cell: the cell holds Q=1, the word line is at VWL, BLB at VDD; BL is swept from VDD down to 0 and the write margin is the BL level at which Q falls through QB (the higher, the easier the write); also the word-line level that flips the cell with BL at 0 (wl_flip_mv, from a second sweep)
* PARAMS: VDD=1.8 VWL=1.8
* MEASURES: flipped q_end_mv
* OPTIONAL: wm_mv wl_flip_mv
*
* Method: DC sweeps follow the state from one point to the next, so the
* cell keeps Q=1 (set with .nodeset before the first point) until the
* bit line has pulled Q below QB; 'flipped' is 1 when Q ends below VDD/10
* with BL at 0 (a write that works), else 0. The second sweep raises the
* word line from 0 with BL at 0 and BLB at VDD, again from Q=1.
* wm_mv and wl_flip_mv exist only when the cell flips (a cell that cannot be
* written has no write margin: they are then not printed, and flipped = 0).
.option gmin=1e-15 reltol=1e-5 abstol=1e-15
vdd vdd 0 {VDD}
vwl wl 0 {VWL}
vbl bl 0 {VDD}
vblb blb 0 {VDD}
x1 wl bl blb vdd 0 sram6t
.nodeset v(x1.q)={VDD} v(x1.qb)=0
.control
if long = 1
  let dv = 0.0005
else
  let dv = 0.002
end
let vmax = VDD
let dvn = -dv
dc vbl $&vmax 0 $&dvn
let dq = v(x1.q) - v(x1.qb)
let q_end_mv = 1000*v(x1.q)[length(dq)-1]
let flipped = 0
if q_end_mv < 100*VDD
  let flipped = 1
end
print q_end_mv flipped
if flipped = 1
  meas dc blflip when dq=0 fall=1
  let wm_mv = 1000*blflip
  print wm_mv
  alter vbl dc = 0
  dc vwl 0 $&vmax $&dv
  let dq2 = v(x1.q) - v(x1.qb)
  meas dc wlflip when dq2=0 fall=1
  let wl_flip_mv = 1000*wlflip
  print wl_flip_mv
end
.endc
.end
