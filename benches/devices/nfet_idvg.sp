* nfet_01v8 and nfet_01v8_lvt Id-Vg at Vds = VDS: Vth, subthreshold slope, Ioff and channel current below Vgs = 0
* BENCH: nfet_01v8 transfer curve, and the same for nfet_01v8_lvt (lvt_*); channel current is read at the source so junction leakage of the drain is not counted
* PARAMS: W=1 L=0.15 VDS=1.8
* OPTIONAL: ss0_mvdec lvt_ss0_mvdec
* MEASURES: vth ss_mvdec ioff ich_m0p1 ich_m0p2 ich_m0p3 ich_m0p4 ich_m0p5 ich_m0p6 idsat lvt_vth lvt_ioff lvt_ich_m0p1 lvt_ich_m0p2 lvt_ich_m0p3 lvt_ich_m0p4 lvt_idsat
.option gmin=1e-15 abstol=1e-18 reltol=1e-4
vd d 0 {VDS}
vg g 0 0
vs s 0 0
xn d g s 0 sky130_fd_pr__nfet_01v8 w={W} l={L} ad={W*0.29} pd={2*W+0.58} as={W*0.29} ps={2*W+0.58}
vsl sl 0 0
xl d g sl 0 sky130_fd_pr__nfet_01v8_lvt w={W} l={L} ad={W*0.29} pd={2*W+0.58} as={W*0.29} ps={2*W+0.58}
.control
if long = 1
  dc vg -0.7 1.8 0.002
else
  dc vg -0.7 1.8 0.01
end
let ich = i(vs)
* constant-current threshold: 100 nA * W/L
let ith = 1e-7*W/L
let ilo = ith/1000
let ihi = ith/10
meas dc vth when ich=ith
meas dc vlo when ich=ilo
meas dc vhi when ich=ihi
let ss_mvdec = 1000*(vhi-vlo)/2
print ss_mvdec
meas dc ioff find ich at=0
meas dc ich_m0p1 find ich at=-0.1
meas dc ich_m0p2 find ich at=-0.2
meas dc ich_m0p3 find ich at=-0.3
meas dc ich_m0p4 find ich at=-0.4
meas dc ich_m0p5 find ich at=-0.5
meas dc ich_m0p6 find ich at=-0.6
* slope just below Vgs = 0, where the 0.1 V/decade rule is applied
* resolvable only where both currents stand above the 1e-17 A numerical floor
if ich_m0p1 > 1e-17
  let ss0_mvdec = 100/log10(ioff/ich_m0p1)
  print ss0_mvdec
end
meas dc idsat find ich at=1.8
let ichl = i(vsl)
meas dc lvt_vth when ichl=ith
meas dc lvt_ioff find ichl at=0
meas dc lvt_ich_m0p1 find ichl at=-0.1
meas dc lvt_ich_m0p2 find ichl at=-0.2
meas dc lvt_ich_m0p3 find ichl at=-0.3
meas dc lvt_ich_m0p4 find ichl at=-0.4
meas dc lvt_idsat find ichl at=1.8
if lvt_ich_m0p1 > 1e-17
  let lvt_ss0_mvdec = 100/log10(lvt_ioff/lvt_ich_m0p1)
  print lvt_ss0_mvdec
end
.endc
.end
