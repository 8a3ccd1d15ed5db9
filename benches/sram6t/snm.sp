* sram6t hold and read static noise margins from the butterfly curves (Seevinck rotated axes)
* BENCH: static noise margins of the 6T cell: hold (word line at 0) and read (word line at VWLR, bit lines held at VBL); each the smaller of the two butterfly lobes
* PARAMS: VDD=1.8 VWLR=1.8 VBL=1.8
* MEASURES: hold_snm_mv read_snm_mv hold_a_mv hold_b_mv read_a_mv read_b_mv
*
* Method. The cell is cut into its two half cells (inverter + access device
* on the inverter's output, from the cell's own netlist: subcircuit
* sram6t_half), each with its own devices, so Monte Carlo mismatch differs
* between them as in the whole cell. Half cell 1 gives the curve y = F1(x)
* (x = Q drives it, y = QB is its output); half cell 2 gives x = F2(y).
* In axes turned by 45 degrees, u = (x - y)/sqrt2 and v = (x + y)/sqrt2, the
* butterfly's largest inscribed square in a lobe has a diagonal along v, so
* its side is the largest v-distance between the two curves over that lobe
* divided by sqrt2 (E. Seevinck, F. List, J. Lohstroh, IEEE JSSC 22(5), 1987).
* One DC sweep of u gives both turned curves at once: behavioural sources
* close each half cell's loop so that its point lies on the line u = const:
*   half 1:  x1 = sqrt2*u + y1,  y1 = F1(x1)    ->  v1 = (x1 + y1)/sqrt2
*   half 2:  y2 = x2 - sqrt2*u,  x2 = F2(y2)    ->  v2 = (x2 + y2)/sqrt2
* (each loop has a unique solution: x - F(x) rises monotonically in x).
* d(u) = v1 - v2 changes sign three times on a bistable cell; the two lobes'
* margins are max(d)/sqrt2 and max(-d)/sqrt2, and the SNM is the smaller one
* (negative when a lobe has vanished: the cell is not bistable).
.option gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-7
vdd vdd 0 {VDD}
vwl wl 0 0
vbl bl 0 {VBL}
vu u 0 0
xh1 x1 y1 bl wl vdd 0 sram6t_half
bx1 x1 0 v = 1.41421356*v(u) + v(y1)
xh2 y2 x2 bl wl vdd 0 sram6t_half
by2 y2 0 v = v(x2) - 1.41421356*v(u)
.control
let um = VDD/1.41421356
let umn = -um
let vr = VWLR
if long = 1
  let du = 0.0005
else
  let du = 0.002
end
* hold: word line at 0
dc vu $&umn $&um $&du
let d = ((v(x1) + v(y1)) - (v(x2) + v(y2)))/1.41421356
let hold_a_mv = 1000*vecmax(d)/1.41421356
let hold_b_mv = -1000*vecmin(d)/1.41421356
let hold_snm_mv = hold_a_mv
if hold_b_mv < hold_a_mv
  let hold_snm_mv = hold_b_mv
end
wrdata butterfly_hold.txt v(x1) v(y1) v(x2) v(y2)
print hold_snm_mv hold_a_mv hold_b_mv
* read: word line at VWLR, bit lines at VBL
alter vwl dc = $&vr
dc vu $&umn $&um $&du
let d = ((v(x1) + v(y1)) - (v(x2) + v(y2)))/1.41421356
let read_a_mv = 1000*vecmax(d)/1.41421356
let read_b_mv = -1000*vecmin(d)/1.41421356
let read_snm_mv = read_a_mv
if read_b_mv < read_a_mv
  let read_snm_mv = read_b_mv
end
wrdata butterfly_read.txt v(x1) v(y1) v(x2) v(y2)
print read_snm_mv read_a_mv read_b_mv
.endc
.end
