* sense amplifier input offset: binary search on the input difference at which the latch's decision flips
* BENCH: INN at VCM, INP at VCM + vd; SAE rises at 1 ns; the decision (OUTP - OUTN at 1 ns + TEV) is read for each vd; NIT halvings of [-VSPAN, +VSPAN] give the offset vos (INP - INN where the decision flips), one mismatch draw per deck (seed)
* PARAMS: VCM=1.7 VSPAN=0.08 NIT=10 TEV=1.5n TR=50p VDDV=1.8
* MEASURES: vos_mv dec_hi dec_lo
* the sense amplifier (subckt sa) comes in through the harness includes
.option reltol=1e-4
vdd vdd 0 {VDDV}
vsae sae 0 pwl(0 0 1n 0 {1n+TR} {VDDV})
vinn inn 0 {VCM}
vinp inp 0 {VCM}
xsa inp inn sae outp outn d db vdd 0 sa
.control
let tend = 1n + TEV
let lo = -VSPAN
let hi = VSPAN
let vin = VCM + VSPAN
alter vinp dc = $&vin
tran 5p $&tend
let dd = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
set dh = "$&dd"
setplot const
destroy all
let vin = VCM - VSPAN
alter vinp dc = $&vin
tran 5p $&tend
let dd = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
set dl = "$&dd"
setplot const
destroy all
let k = 0
while k < NIT
  let mid = (lo + hi)/2
  let vin = VCM + mid
  alter vinp dc = $&vin
  tran 5p $&tend
  let dd = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
  set up = 0
  if dd > 0
    set up = 1
  end
  setplot const
  destroy all
  let upv = $up
  if upv > 0
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
let vos_mv = (lo + hi)/2*1000
let dec_hi = $dh
let dec_lo = $dl
print vos_mv dec_hi dec_lo
.endc
.end
