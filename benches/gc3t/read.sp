* gc3t read: read bit-line development for a '1' and a '0' after the worst retention
* BENCH: a column of NROW cells on one read bit line, one selected; its storage node starts at the level left after the worst retention (VSN1 for '1', VSN0 for '0'); RBL starts precharged at VPRE; RWL rises at 1 ns; the bit-line drop is read TS after the word line's 50 % point
* PARAMS: VSN1=0.6 VSN0=0.35 VPRE=1.8 VRWL=1.8 TR=100p TS=10n
* MEASURES: dv1_mv dv0_mv dvdiff_mv
.option gmin=1e-15 reltol=1e-4
vss vss 0 0
vrwl rwl 0 pwl(0 0 1n 0 {1n+TR} {VRWL})
vwwl wwl 0 0
vwbl wbl 0 0
* column '1': selected cell s1 and 15 unselected cells holding a '1' (worst for a '0' neighbour: most off-current)
xs1 wwl wbl rwl rbl1 vss gc3t
xu1_1 wwl wbl 0 rbl1 vss gc3t
xu1_2 wwl wbl 0 rbl1 vss gc3t
xu1_3 wwl wbl 0 rbl1 vss gc3t
xu1_4 wwl wbl 0 rbl1 vss gc3t
xu1_5 wwl wbl 0 rbl1 vss gc3t
xu1_6 wwl wbl 0 rbl1 vss gc3t
xu1_7 wwl wbl 0 rbl1 vss gc3t
xu1_8 wwl wbl 0 rbl1 vss gc3t
xu1_9 wwl wbl 0 rbl1 vss gc3t
xu1_10 wwl wbl 0 rbl1 vss gc3t
xu1_11 wwl wbl 0 rbl1 vss gc3t
xu1_12 wwl wbl 0 rbl1 vss gc3t
xu1_13 wwl wbl 0 rbl1 vss gc3t
xu1_14 wwl wbl 0 rbl1 vss gc3t
xu1_15 wwl wbl 0 rbl1 vss gc3t
* column '0': selected cell s0 and 15 unselected cells holding a full '1' (their read devices off: leakage into the bit line)
xs0 wwl wbl rwl rbl0 vss gc3t
xu0_1 wwl wbl 0 rbl0 vss gc3t
xu0_2 wwl wbl 0 rbl0 vss gc3t
xu0_3 wwl wbl 0 rbl0 vss gc3t
xu0_4 wwl wbl 0 rbl0 vss gc3t
xu0_5 wwl wbl 0 rbl0 vss gc3t
xu0_6 wwl wbl 0 rbl0 vss gc3t
xu0_7 wwl wbl 0 rbl0 vss gc3t
xu0_8 wwl wbl 0 rbl0 vss gc3t
xu0_9 wwl wbl 0 rbl0 vss gc3t
xu0_10 wwl wbl 0 rbl0 vss gc3t
xu0_11 wwl wbl 0 rbl0 vss gc3t
xu0_12 wwl wbl 0 rbl0 vss gc3t
xu0_13 wwl wbl 0 rbl0 vss gc3t
xu0_14 wwl wbl 0 rbl0 vss gc3t
xu0_15 wwl wbl 0 rbl0 vss gc3t
.ic v(rbl1)={VPRE} v(rbl0)={VPRE} v(xs1.sn)={VSN1} v(xs0.sn)={VSN0}
+ v(xu0_1.sn)=1.1 v(xu0_2.sn)=1.1 v(xu0_3.sn)=1.1 v(xu0_4.sn)=1.1 v(xu0_5.sn)=1.1
+ v(xu0_6.sn)=1.1 v(xu0_7.sn)=1.1 v(xu0_8.sn)=1.1 v(xu0_9.sn)=1.1 v(xu0_10.sn)=1.1
+ v(xu0_11.sn)=1.1 v(xu0_12.sn)=1.1 v(xu0_13.sn)=1.1 v(xu0_14.sn)=1.1 v(xu0_15.sn)=1.1
.control
let tend = 1n + TR/2 + TS
tran 5p $&tend uic
let tsn = tend - 5p
meas tran v1 find v(rbl1) at=$&tsn
meas tran v0 find v(rbl0) at=$&tsn
let dv1_mv = (VPRE - v1)*1000
let dv0_mv = (VPRE - v0)*1000
let dvdiff_mv = dv1_mv - dv0_mv
print dv1_mv dv0_mv dvdiff_mv
.endc
.end
