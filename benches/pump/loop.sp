* regulated hold-level loop: oscillator + sampled detector + negative pump
* BENCH: hold_osc + hold_det (gate-received, windowed) + hold_pump from VDD = 1.8 V; bank load ILOAD (umtile.periph.hold_loop sets it to 16 x the WWL driver's measured hold current per corner) plus one refresh burst per TREF on average (phase swept, see below); VNEG's regulated level (max, avg, min), peak-to-peak ripple, EN duty and supply current over a window of TWIN that starts TSKIP after the loop first regulates (t_reg: the detector's first release of EN, in one of its windows, after it asked for the pump), the same window in both forms; the start-up time t_reg; the refresh bursts' phase coverage of the oscillator period in the window
* PARAMS: TWIN=600u TSKIP=20u TUP=100u TUPL=5m TREF=5u VPRE=-0.30 FAULT=0 ILOAD=1n
* MEASURES: vneg_avg vneg_max vneg_min ripple_mv iavg_na vstress_max en_duty regulated t_reg_us twin_us ripple_half_mv vneg_max_half phase_bins_hit phase_bins
* needs: subckts hold_osc hold_det hold_pump (included by the harness)
* The short form starts the reservoir near the level (VPRE, an initial condition)
* and allows TUP for the first regulation; the long form (long = 1) starts at
* 0 V (power-up) and allows TUPL. Both then measure the same quantity over a
* window that starts TSKIP after t_reg: TWIN long in the short form, 2 TWIN in
* the long form (whose first half, ripple_half_mv and vneg_max_half, is the
* short form's length). A loop that has not regulated within its allowance
* (regulated = 0) is measured over the last window of the run instead.
* Refresh: 16 bursts per 16 TREF, burst k at TREF*(k + f_k/16) with f_k =
* 0 2 4 ... 14 15 13 ... 1 (intervals 0.875-1.125 TREF, mean TREF): the
* burst's phase sweeps one whole TREF up and down every 16 bursts, so the
* bursts land at every phase of the oscillator's period within a few cycles
* whatever its period (a strictly periodic burst near the oscillator's period,
* ss 85 C, held one phase for milliseconds). phase_bins_hit counts the
* phase_bins equal parts of the oscillator period in which a burst of the
* window landed (the burst's lead on the next detector window, SC rising).
.option gmin=1e-15 method=gear reltol=1e-4
vdd vdd 0 1.8
vss vss 0 0
xo vdd vss en deb sc ckb ckp ckpb vbp vbn hold_osc
xd vdd vss vneg sc ckb en inl inr vbp vbn hold_det
xp vss vneg ckp ckpb pw hold_pump
* bank load: leakage of 16 held word lines, and one row refresh (4.2 uA x 1.2 ns) per TREF
iload vss vneg {ILOAD}
vrs rs 0 pwl(
+ 0 0 {1.03u+TREF*0/16} 0 {1.03u+TREF*0/16+0.2n} 4.2u {1.03u+TREF*0/16+1.2n} 4.2u
+ {1.03u+TREF*0/16+1.4n} 0 {1.03u+TREF*18/16} 0 {1.03u+TREF*18/16+0.2n} 4.2u {1.03u+TREF*18/16+1.2n} 4.2u
+ {1.03u+TREF*18/16+1.4n} 0 {1.03u+TREF*36/16} 0 {1.03u+TREF*36/16+0.2n} 4.2u {1.03u+TREF*36/16+1.2n} 4.2u
+ {1.03u+TREF*36/16+1.4n} 0 {1.03u+TREF*54/16} 0 {1.03u+TREF*54/16+0.2n} 4.2u {1.03u+TREF*54/16+1.2n} 4.2u
+ {1.03u+TREF*54/16+1.4n} 0 {1.03u+TREF*72/16} 0 {1.03u+TREF*72/16+0.2n} 4.2u {1.03u+TREF*72/16+1.2n} 4.2u
+ {1.03u+TREF*72/16+1.4n} 0 {1.03u+TREF*90/16} 0 {1.03u+TREF*90/16+0.2n} 4.2u {1.03u+TREF*90/16+1.2n} 4.2u
+ {1.03u+TREF*90/16+1.4n} 0 {1.03u+TREF*108/16} 0 {1.03u+TREF*108/16+0.2n} 4.2u {1.03u+TREF*108/16+1.2n} 4.2u
+ {1.03u+TREF*108/16+1.4n} 0 {1.03u+TREF*126/16} 0 {1.03u+TREF*126/16+0.2n} 4.2u {1.03u+TREF*126/16+1.2n} 4.2u
+ {1.03u+TREF*126/16+1.4n} 0 {1.03u+TREF*143/16} 0 {1.03u+TREF*143/16+0.2n} 4.2u {1.03u+TREF*143/16+1.2n} 4.2u
+ {1.03u+TREF*143/16+1.4n} 0 {1.03u+TREF*157/16} 0 {1.03u+TREF*157/16+0.2n} 4.2u {1.03u+TREF*157/16+1.2n} 4.2u
+ {1.03u+TREF*157/16+1.4n} 0 {1.03u+TREF*171/16} 0 {1.03u+TREF*171/16+0.2n} 4.2u {1.03u+TREF*171/16+1.2n} 4.2u
+ {1.03u+TREF*171/16+1.4n} 0 {1.03u+TREF*185/16} 0 {1.03u+TREF*185/16+0.2n} 4.2u {1.03u+TREF*185/16+1.2n} 4.2u
+ {1.03u+TREF*185/16+1.4n} 0 {1.03u+TREF*199/16} 0 {1.03u+TREF*199/16+0.2n} 4.2u {1.03u+TREF*199/16+1.2n} 4.2u
+ {1.03u+TREF*199/16+1.4n} 0 {1.03u+TREF*213/16} 0 {1.03u+TREF*213/16+0.2n} 4.2u {1.03u+TREF*213/16+1.2n} 4.2u
+ {1.03u+TREF*213/16+1.4n} 0 {1.03u+TREF*227/16} 0 {1.03u+TREF*227/16+0.2n} 4.2u {1.03u+TREF*227/16+1.2n} 4.2u
+ {1.03u+TREF*227/16+1.4n} 0 {1.03u+TREF*241/16} 0 {1.03u+TREF*241/16+0.2n} 4.2u {1.03u+TREF*241/16+1.2n} 4.2u
+ {1.03u+TREF*241/16+1.4n} 0 {16*TREF} 0
+ ) r=0
gref vss vneg rs 0 1
* planted fault: hold level shorted to ground
rfault vneg vss {1e13 - FAULT*(1e13-10)}
.ic v(vneg)={VPRE*(1-long)}
.control
save v(vneg) v(en) v(sc) i(vdd) v(xp.fa) v(xp.fb) v(pw) v(xd.x)
let tup = TUP*(1-long) + TUPL*long
* the long form measures twice the window (its first half is the short form's length)
let twin = TWIN*(1+long)
let tend = tup + TSKIP + twin
* EN only changes at the detector's decisions, inside a window (SC high), but
* its latch may glitch at power-up before the oscillator runs: both stages
* look at EN while a window is open
* stage 1: until the detector first asks for the pump (EN high in a window), at most tup
stop when v(en) > 0.9 when v(sc) > 0.9 when time > 10n
stop when time > $&tup
tran 5n $&tend 0 uic
let regulated = 0
let tnow = vecmax(time)
if v(en)[length(time)-1] > 0.9
  * stage 2: until it first releases EN (the level reached: EN low in a window), at most tup
  delete all
  stop when v(en) < 0.9 when v(sc) > 0.9
  stop when time > $&tup
  resume
  let tnow = vecmax(time)
  if v(en)[length(time)-1] < 0.9
    if tnow < tup
      let regulated = 1
    end
  end
end
let t_reg = tnow
if regulated > 0
  let w0 = t_reg + TSKIP
  let w1 = w0 + twin
  delete all
  stop when time > $&w1
  resume
else
  delete all
  resume
  let w1 = vecmax(time)
  let w0 = w1 - twin
end
let ts = vecmax(time)
let wh = (w0 + w1)/2
meas tran vneg_avg avg v(vneg) from=$&w0 to=$&w1
meas tran vneg_max max v(vneg) from=$&w0 to=$&w1
meas tran vneg_min min v(vneg) from=$&w0 to=$&w1
meas tran vmax_h max v(vneg) from=$&w0 to=$&wh
meas tran vmin_h min v(vneg) from=$&w0 to=$&wh
meas tran iavg avg i(vdd) from=$&w0 to=$&w1
let ripple_mv = (vneg_max-vneg_min)*1000
let ripple_half_mv = (vmax_h-vmin_h)*1000
let vneg_max_half = vmax_h
let iavg_na = -iavg*1e9
let t_reg_us = t_reg*1e6
let twin_us = (w1-w0)*1e6
* worst pair of any 1.8 V device in the pump and the divider switch, over the whole run
let s1 = abs(v(xp.fa)-v(xp.fb))
let s2 = max(abs(v(xp.fa)),abs(v(xp.fb)))
let s3 = max(abs(v(xp.fa)-v(vneg)),abs(v(xp.fb)-v(vneg)))
let s4 = max(abs(v(pw)-v(xp.fa)),abs(v(pw)-v(xp.fb)))
let s5 = max(abs(v(pw)-v(vneg)),abs(v(pw)))
* detector's VNEG-side device: Q3 (gate VNEG) against its source/body X and its drain VSS
let s6 = max(abs(v(xd.x)-v(vneg)),abs(v(vneg)))
let sp = max(max(max(s1,s2),max(s3,s4)),max(s5,s6))
meas tran vstress_max max sp from=10n to=$&ts
let enh = v(en) gt 0.9
meas tran en_duty avg enh from=$&w0 to=$&w1
* refresh phase coverage: each burst of the window, its lead on the next SC rise
* as a fraction of the local oscillator period, into phase_bins equal bins
compose fseq values 0 2 4 6 8 10 12 14 15 13 11 9 7 5 3 1
let phase_bins = 8
let hit = vector(phase_bins)*0
let tsa = 0
let tsb = 0
meas tran tsa when v(sc)=0.9 rise=1 td=$&w0
meas tran tsb when v(sc)=0.9 rise=3 td=$&w0
let tlast = w1 - 1.25*(tsb - tsa)
if tsb <= tsa
  let tlast = w0
end
let k = ceil((w0 - 1.03u)/TREF)
let tk = w0
while tk < tlast
  let kk = k - 16*floor(k/16)
  let tk = 1.03u + TREF*(k + fseq[kk]/16)
  if tk >= w0
    if tk < tlast
      let tn1 = 0
      let tn2 = 0
      meas tran tn1 when v(sc)=0.9 rise=1 td=$&tk
      meas tran tn2 when v(sc)=0.9 rise=2 td=$&tk
      if tn2 > tn1
        let b = floor(phase_bins*(tn1 - tk)/(tn2 - tn1))
        if b >= phase_bins
          let b = phase_bins - 1
        end
        if b >= 0
          let hit[b] = 1
        end
      end
    end
  end
  let k = k + 1
end
let phase_bins_hit = mean(hit)*phase_bins
print vneg_avg vneg_max vneg_min ripple_mv iavg_na vstress_max en_duty
print regulated t_reg_us twin_us ripple_half_mv vneg_max_half phase_bins_hit phase_bins
.endc
.end
