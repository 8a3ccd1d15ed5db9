* wwl_driver transient: one row's driver on 16 gc3t cells, a write pulse and the two-step pull-down
* BENCH: WD rises at 1 ns (releases the hold), SEL high from 2 ns for TW; WD falls TS1 after SEL falls; then the hold settles for TSET. Delay SEL 50 % -> WWL 50 % of VNEG..VDD; rise 10-90 % of the VSS->VDD edge, fall 90-10 % of the step-1 VDD->VSS edge; settling = SEL fall to WWL within 10 mV of VNEG
* PARAMS: VDDV=1.8 VNEGV=-0.3 TR=50p TW=5n TS1=2n TSET=20n
* MEASURES: tpd_rise_ps tpd_fall_ps trise_ps tfall_ps tsettle_ns wwl_end wwl_top qneg_fc stress_v stress_idx
* the driver (subckt wwl_driver) and the cell (subckt gc3t) come in through the harness includes;
* the stress block (probes.inc, one .control per driver variant) is written next to the deck
.option reltol=1e-4
vdd vdd 0 {VDDV}
vneg vneg 0 {VNEGV}
vpw pwiso 0 {VNEGV}
vnw nwiso 0 {VDDV}
vwd wd 0 pwl(0 0 1n 0 {1n+TR} {VDDV} {2n+TW+TS1} {VDDV} {2n+TW+TS1+TR} 0)
vsel sel 0 pwl(0 0 2n 0 {2n+TR} {VDDV} {2n+TW} {VDDV} {2n+TW+TR} 0)
xdrv sel wd wwl vdd 0 vneg pwiso nwiso wwl_driver
* the bank row: 16 cells, alternate bit lines at the write high level and 0 V
vwbh wbh 0 1.5
vrwl rwl 0 0
vrbl rbl 0 0
xc0 wwl wbh rwl rbl 0 gc3t
xc1 wwl 0 rwl rbl 0 gc3t
xc2 wwl wbh rwl rbl 0 gc3t
xc3 wwl 0 rwl rbl 0 gc3t
xc4 wwl wbh rwl rbl 0 gc3t
xc5 wwl 0 rwl rbl 0 gc3t
xc6 wwl wbh rwl rbl 0 gc3t
xc7 wwl 0 rwl rbl 0 gc3t
xc8 wwl wbh rwl rbl 0 gc3t
xc9 wwl 0 rwl rbl 0 gc3t
xc10 wwl wbh rwl rbl 0 gc3t
xc11 wwl 0 rwl rbl 0 gc3t
xc12 wwl wbh rwl rbl 0 gc3t
xc13 wwl 0 rwl rbl 0 gc3t
xc14 wwl wbh rwl rbl 0 gc3t
xc15 wwl 0 rwl rbl 0 gc3t
.control
let tend = 2n + TW + TS1 + TSET
let tstep = 5p
tran $&tstep $&tend
let vmid = (VDDV + VNEGV)/2
let v10 = 0.1*VDDV
let v90 = 0.9*VDDV
let vset = VNEGV + 0.01
let vs50 = VDDV/2
meas tran t_sr when v(sel)=vs50 rise=1
meas tran t_sf when v(sel)=vs50 fall=1
meas tran t_wr when v(wwl)=vmid rise=1
meas tran t_wf when v(wwl)=vmid fall=1
meas tran t_r10 when v(wwl)=v10 rise=1
meas tran t_r90 when v(wwl)=v90 rise=1
meas tran t_f90 when v(wwl)=v90 fall=1
meas tran t_f10 when v(wwl)=v10 fall=1
meas tran t_set when v(wwl)=vset fall=LAST
meas tran wwl_end find v(wwl) at=$&tend
meas tran wwl_top max v(wwl)
* charge drawn from VNEG (VNEG and PWISO sources) by one access: release to settled hold
let ineg = i(vneg) + i(vpw)
let tq0 = 1n - 10p
meas tran qneg integ ineg from=$&tq0 to=$&tend
let qneg_fc = qneg*1e15
let tpd_rise_ps = (t_wr - t_sr)*1e12
let tpd_fall_ps = (t_wf - t_sf)*1e12
let trise_ps = (t_r90 - t_r10)*1e12
let tfall_ps = (t_f10 - t_f90)*1e12
let tsettle_ns = (t_set - t_sf)*1e9
print tpd_rise_ps tpd_fall_ps trise_ps tfall_ps tsettle_ns qneg_fc
.endc
.include probes.inc
.end
