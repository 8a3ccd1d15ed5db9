* pfet_01v8 Id-Vg, source and body at VDD: Vth, subthreshold slope, Ioff and channel current above Vgs = 0
* BENCH: pfet_01v8 transfer curve; ich_m0pN is the channel current at Vgs = +0.N V (gate above source: deeper off), read at the source
* PARAMS: W=1 L=0.15 VDD=1.8
* OPTIONAL: ss0_mvdec
* MEASURES: vth ss_mvdec ioff ich_m0p1 ich_m0p2 ich_m0p3 ich_m0p4 ich_m0p5 ich_m0p6 idsat
.option gmin=1e-15 abstol=1e-18 reltol=1e-4
vdd vdd 0 {VDD}
vd d 0 0
vgs vdd g 0
vs vdd s 0
xp d g s vdd sky130_fd_pr__pfet_01v8 w={W} l={L} ad={W*0.29} pd={2*W+0.58} as={W*0.29} ps={2*W+0.58}
.control
* vgs is V(source) - V(gate): sweep from 0.7 V below the off state (gate above source) to full on
if long = 1
  dc vgs -0.7 1.8 0.002
else
  dc vgs -0.7 1.8 0.01
end
let ich = i(vs)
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
* resolvable only where both currents stand above the 1e-17 A numerical floor
if ich_m0p1 > 1e-17
  let ss0_mvdec = 100/log10(ioff/ich_m0p1)
  print ss0_mvdec
end
meas dc idsat find ich at=1.8
.endc
.end
