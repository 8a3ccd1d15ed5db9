* gc3t write time: word line at 50 % to the storage node within 10 % of its final swing, '1' and '0'
* BENCH: x1 is written from 0 to '1' (WBL at VWBL), x0 from a '1' to '0' (WBL at 0); the word line rises with TR at 1 ns and stays high for TW
* PARAMS: VWWL=1.8 VWBL=1.5 V1INIT=1.05 TR=100p TW=10n
* MEASURES: tw1_ns tw0_ns tw_ns vsn1_final vsn0_final
.option gmin=1e-15 reltol=1e-4
vss vss 0 0
vwwl wwl 0 pwl(0 0 1n 0 {1n+TR} {VWWL} {1n+TW} {VWWL} {1n+TW+TR} 0)
vwbl1 wbl1 0 {VWBL}
vwbl0 wbl0 0 0
vrwl rwl 0 0
vrbl rbl 0 0
x1 wwl wbl1 rwl rbl vss gc3t
x0 wwl wbl0 rwl rbl vss gc3t
.ic v(x1.sn)=0 v(x0.sn)={V1INIT}
.control
let tend = 1n + TW
let tfin = tend - 20p
tran 2p $&tend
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
print tw1_ns tw0_ns tw_ns
.endc
.end
