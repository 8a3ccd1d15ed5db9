* hold-level detector: trip level up and down (hysteresis), supply current
* BENCH: hold_det clocked by DEB/SC/CKB pulses of period TCLK (edges TEDGE; nested as the oscillator makes them), biased by hold_osc (EN = 0, its VBP/VBN only); VNEG held at VLO for TSET (the gate-drive clamps settle), then ramps VLO -> VHI over TR and back; trip_up = VNEG where EN rises, trip_dn = where EN falls; average detector supply current over the run
* PARAMS: TCLK=1u TDEB=0.7u TSC=0.45u TCKB=0.25u TEDGE=0.05u TR=40u VLO=-0.33 VHI=-0.27 TSET=5u
* MEASURES: trip_up trip_dn hyst_mv idet_na
* needs: subckts hold_osc hold_det (included by the harness)
.option gmin=1e-15 method=gear reltol=1e-4
vdd vdd 0 1.8
vddd vddd 0 1.8
xo vdd 0 0 debo sco ckbo ckpo ckpbo vbp vbn hold_osc
vdeb deb 0 pulse(1.8 0 0.1u {TEDGE} {TEDGE} {TDEB} {TCLK})
vsc sc 0 pulse(0 1.8 0.2u {TEDGE} {TEDGE} {TSC} {TCLK})
vckb ckb 0 pulse(1.8 0 {0.2u+TSC-TCKB} {TEDGE} {TEDGE} {TCKB} {TCLK})
vneg vneg 0 pwl(0 {VLO} {TSET} {VLO} {TSET+TR} {VHI} {TSET+2*TR} {VLO})
xd vddd 0 vneg deb sc ckb en inl inr vbp vbn hold_det
.control
let ts = TSET+2*TR
let tm = TSET+TR
tran 5n $&ts
meas tran tup when v(en)=0.9 rise=1 from=$&TSET
meas tran tdn when v(en)=0.9 fall=1 from=$&tm
meas tran trip_up find v(vneg) at=tup
meas tran trip_dn find v(vneg) at=tdn
let hyst_mv = (trip_up-trip_dn)*1000
meas tran iav avg i(vddd) from=$&TSET to=$&ts
let idet_na = -iav*1e9
print trip_up trip_dn hyst_mv idet_na
.endc
.end
