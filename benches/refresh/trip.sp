* refresh timer: one sample of the replica cell at a given storage-node level
* BENCH: dummy cell's storage node set to VSN (initial condition, it does not move in ns); precharge P, evaluate through the dummy's read stack against the ratioed load, strobe the request latch; REQ high = refresh requested
* PARAMS: VSN=0.9
* MEASURES: req p_eval qs_fc
* BATCH: yes
* needs: subckt refresh_timer (included by the harness)
.option gmin=1e-15 reltol=1e-4 method=gear
vdd vdd 0 1.8
vss vss 0 0
vwwl wwlr 0 -0.3
vwbl wblr 0 0
* latch cleared 0-2 ns; precharge (PREB low) 0-4 ns; EVAL 5-25 ns; strobe 22-25 ns
vrst rstb 0 pwl(0 0 2n 0 2.1n 1.8)
vpre preb 0 pwl(0 0 4n 0 4.1n 1.8)
vev eval 0 pwl(0 0 5n 0 5.1n 1.8 25n 1.8 25.1n 0)
vevb evalb 0 pwl(0 1.8 5n 1.8 5.1n 0 25n 0 25.1n 1.8)
vstb stb 0 pwl(0 0 22n 0 22.1n 1.8 25n 1.8 25.1n 0)
xt vdd vss wwlr wblr preb eval evalb stb rstb req refresh_timer
.ic v(xt.xd.sn)={VSN}
.control
tran 50p 30n uic
meas tran req find v(req) at=29n
meas tran p_eval find v(xt.p) at=21.9n
meas tran qs integ i(vdd) from=0 to=30n
let qs_fc = -qs*1e15
print req p_eval qs_fc
.endc
.end
