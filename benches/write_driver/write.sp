* write driver: one column's driver writes a gc3t cell through its write bit line
* BENCH: two columns, each a write driver (umtile.periph.write_driver) on 16 gc3t cells (one written, 15 holding at VH: one instance with m=15) and the met2 bit-line wire CW. Column 1 writes a '1' (DIN high), column 0 a '0' into a cell holding V1INIT. DIN is set at 0.1 ns; WEB falls TSU before the written row's WWL starts to rise at 1 ns (edge TR, high for TW; TSU=0: WEB and WWL together, the driver on the write's critical path); WEB rises 1 ns after WWL has fallen. Write time as benches/gc3t/write_time.sp (WWL 50 % to SN within 10 % of its final swing); WBL delay WEB 50 % -> WBL 50 %, rise/fall 10-90 % of VWBL
* PARAMS: VDDV=1.8 VWBL=1.5 VWWL=1.8 VH=-0.3 V1INIT=1.05 TR=100p TW=10n CW=5f TSU=0.8n
* MEASURES: tw1_ns tw0_ns tw_ns vsn1_final vsn0_final tpd_rise_ps tpd_fall_ps trise_ps tfall_ps wbl_hi wbl_lo0 ivwbl_hold_na stress_v stress_idx
* subckts write_driver (ports DIN WEB WBL VDD VWBL VSS) and gc3t come in through the harness includes; CW is a bench load
.option gmin=1e-15 reltol=1e-4
vdd vdd 0 {VDDV}
vvwbl vwbl 0 {VWBL}
vweb web 0 pwl(0 {VDDV} {1n-TSU} {VDDV} {1n-TSU+TR} 0 {2n+TW} 0 {2n+TW+TR} {VDDV})
vdin1 din1 0 pwl(0 0 0.1n 0 {0.1n+TR} {VDDV})
vdin0 din0 0 0
vwwl wwl 0 pwl(0 0 1n 0 {1n+TR} {VWWL} {1n+TW} {VWWL} {1n+TW+TR} 0)
vwwlh wwlh 0 {VH}
vrwl rwl 0 0
vrbl rbl 0 0
xd1 din1 web wbl1 vdd vwbl 0 write_driver
xd0 din0 web wbl0 vdd vwbl 0 write_driver
cw1 wbl1 0 {CW}
cw0 wbl0 0 {CW}
x1 wwl wbl1 rwl rbl 0 gc3t
x0 wwl wbl0 rwl rbl 0 gc3t
xh1 wwlh wbl1 rwl rbl 0 gc3t m=15
xh0 wwlh wbl0 rwl rbl 0 gc3t m=15
.ic v(x1.sn)=0 v(x0.sn)={V1INIT}
.control
let tend = 2n + TW + 3n
let tfin = 1n + TW - 20p
tran 4p $&tend
meas tran vsn1_final find v(x1.sn) at=$&tfin
meas tran vsn0_final find v(x0.sn) at=$&tfin
let v1_90 = 0.9*vsn1_final
let v0_90 = V1INIT - 0.9*(V1INIT - vsn0_final)
let vwl50 = VWWL/2
meas tran t_wl when v(wwl)=vwl50 rise=1
meas tran t_1 when v(x1.sn)=v1_90 rise=1
meas tran t_0 when v(x0.sn)=v0_90 fall=1
let tw1_ns = (t_1 - t_wl)*1e9
let tw0_ns = (t_0 - t_wl)*1e9
let tw_ns = max(tw1_ns, tw0_ns)
let vh50 = VDDV/2
let vb50 = VWBL/2
let vb10 = 0.1*VWBL
let vb90 = 0.9*VWBL
meas tran t_ef when v(web)=vh50 fall=1
meas tran t_er when v(web)=vh50 rise=1
meas tran t_br when v(wbl1)=vb50 rise=1
meas tran t_bf when v(wbl1)=vb50 fall=last
meas tran t_r10 when v(wbl1)=vb10 rise=1
meas tran t_r90 when v(wbl1)=vb90 rise=1
meas tran t_f90 when v(wbl1)=vb90 fall=last
meas tran t_f10 when v(wbl1)=vb10 fall=last
let tpd_rise_ps = (t_br - t_ef)*1e12
let tpd_fall_ps = (t_bf - t_er)*1e12
let trise_ps = (t_r90 - t_r10)*1e12
let tfall_ps = (t_f10 - t_f90)*1e12
meas tran wbl_hi find v(wbl1) at=$&tfin
meas tran wbl_lo0 max v(wbl0)
* VWBL rail current at the end, 3 ns after WEB has risen (both bit lines low): the hold draw once settled
meas tran ivwbl_end find i(vvwbl) at=$&tend
let ivwbl_hold_na = abs(ivwbl_end)*1e9
print tw1_ns tw0_ns tw_ns vsn1_final vsn0_final tpd_rise_ps tpd_fall_ps trise_ps tfall_ps wbl_hi wbl_lo0 ivwbl_hold_na
.endc
.include probes.inc
.end
