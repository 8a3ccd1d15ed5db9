* Vth of a small nfet_01v8, for the fixed-seed Monte Carlo test
* BENCH: nfet_01v8 W 0.42 L 0.15 constant-current Vth
* PARAMS: W=0.42 L=0.15
* MEASURES: vth
.option gmin=1e-15
vd d 0 0.1
vg g 0 0
xn d g 0 0 sky130_fd_pr__nfet_01v8 w={W} l={L} ad={W*0.29} pd={2*W+0.58} as={W*0.29} ps={2*W+0.58}
.control
dc vg 0 1.2 0.005
let ith = 1e-7*W/L
meas dc vth when i(vd)=-ith
.endc
.end
