* rwl_driver transient: one row's read word-line driver on 16 gc3t cells and the row wire
* BENCH: IN (the decoder's active-low select, edge TR) falls at 1 ns and rises at 1 ns + TW; RWL = not IN drives 16 gc3t read devices (bit lines precharged at VDD) and the met1 row wire CW. Delay IN 50 % -> RWL 50 %, rise/fall 10-90 %
* PARAMS: VDDV=1.8 TR=100p TW=3n CW=3.2f
* MEASURES: tpd_rise_ps tpd_fall_ps trise_ps tfall_ps rwl_top rwl_bot
* subckts rwl_driver (umtile.periph.rwl_driver) and gc3t come in through the harness includes; CW is a bench load
vdd vdd 0 {VDDV}
vin in 0 pwl(0 {VDDV} 1n {VDDV} {1n+TR} 0 {1n+TW} 0 {1n+TW+TR} {VDDV})
xdrv in rwl vdd 0 rwl_driver
cw rwl 0 {CW}
vwwl wwl 0 -0.3
vwbl wbl 0 0
vrbl rbl 0 {VDDV}
xc0 wwl wbl rwl rbl 0 gc3t
xc1 wwl wbl rwl rbl 0 gc3t
xc2 wwl wbl rwl rbl 0 gc3t
xc3 wwl wbl rwl rbl 0 gc3t
xc4 wwl wbl rwl rbl 0 gc3t
xc5 wwl wbl rwl rbl 0 gc3t
xc6 wwl wbl rwl rbl 0 gc3t
xc7 wwl wbl rwl rbl 0 gc3t
xc8 wwl wbl rwl rbl 0 gc3t
xc9 wwl wbl rwl rbl 0 gc3t
xc10 wwl wbl rwl rbl 0 gc3t
xc11 wwl wbl rwl rbl 0 gc3t
xc12 wwl wbl rwl rbl 0 gc3t
xc13 wwl wbl rwl rbl 0 gc3t
xc14 wwl wbl rwl rbl 0 gc3t
xc15 wwl wbl rwl rbl 0 gc3t
.control
let tend = 2n + TW + 2n
tran 5p $&tend
let vh = VDDV/2
let v10 = 0.1*VDDV
let v90 = 0.9*VDDV
meas tran t_if when v(in)=vh fall=1
meas tran t_ir when v(in)=vh rise=1
meas tran t_or when v(rwl)=vh rise=1
meas tran t_of when v(rwl)=vh fall=1
meas tran t_r10 when v(rwl)=v10 rise=1
meas tran t_r90 when v(rwl)=v90 rise=1
meas tran t_f90 when v(rwl)=v90 fall=1
meas tran t_f10 when v(rwl)=v10 fall=1
meas tran rwl_top max v(rwl)
meas tran rwl_bot min v(rwl)
let tpd_rise_ps = (t_or - t_if)*1e12
let tpd_fall_ps = (t_of - t_ir)*1e12
let trise_ps = (t_r90 - t_r10)*1e12
let tfall_ps = (t_f10 - t_f90)*1e12
print tpd_rise_ps tpd_fall_ps trise_ps tfall_ps rwl_top rwl_bot
.endc
.end
