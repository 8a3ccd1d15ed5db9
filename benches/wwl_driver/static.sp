* wwl_driver static current per row in hold: from VDD and from VNEG, separately
* BENCH: operating point with SEL = WD = 0 (hold): WWL at VNEG; currents drawn from the VDD and VNEG supplies (the 16 cells' bit lines at 0 V, their leakage is the cells' own)
* PARAMS: VDDV=1.8 VNEGV=-0.3
* MEASURES: ivdd_na ivneg_na wwl_hold holdx_v wdx_v wdx_rel stress_rel
.option gmin=1e-15 reltol=1e-4 abstol=1e-16
* (reltol 1e-6 leaves ngspice's operating point unconverged at 27 C, where the
* creep levels hang on fA currents; abstol 1e-16 A still resolves them)
vdd vdd 0 {VDDV}
vneg vneg 0 {VNEGV}
vpw pwiso vneg 0
vnw nwiso vdd 0
vwd wd 0 0
vsel sel 0 0
xdrv sel wd wwl vdd 0 vneg pwiso nwiso wwl_driver
vrwl rwl 0 0
vrbl rbl 0 0
xc0 wwl 0 rwl rbl 0 gc3t
xc1 wwl 0 rwl rbl 0 gc3t
xc2 wwl 0 rwl rbl 0 gc3t
xc3 wwl 0 rwl rbl 0 gc3t
xc4 wwl 0 rwl rbl 0 gc3t
xc5 wwl 0 rwl rbl 0 gc3t
xc6 wwl 0 rwl rbl 0 gc3t
xc7 wwl 0 rwl rbl 0 gc3t
xc8 wwl 0 rwl rbl 0 gc3t
xc9 wwl 0 rwl rbl 0 gc3t
xc10 wwl 0 rwl rbl 0 gc3t
xc11 wwl 0 rwl rbl 0 gc3t
xc12 wwl 0 rwl rbl 0 gc3t
xc13 wwl 0 rwl rbl 0 gc3t
xc14 wwl 0 rwl rbl 0 gc3t
xc15 wwl 0 rwl rbl 0 gc3t
.control
* hold (SEL = WD = 0)
op
let ivdd_na = -i(vdd)*1e9
let ivneg_na = i(vneg)*1e9 + i(vpw)*1e9
let wwl_hold = v(wwl)
let holdx_v = v(xdrv.holdx)
let wdx_v = v(xdrv.wdx)
print ivdd_na ivneg_na wwl_hold holdx_v wdx_v
* release held (WD = 1, SEL = 0) for long: the DC level WDX creeps to through
* the pass device, and the largest pair it makes against VNEG (N_a
* drain-source, N5 gate-body)
alter vwd dc = $&VDDV
op
let wdx_rel = v(xdrv.wdx)
let stress_rel = v(xdrv.wdx) - v(vneg)
print wdx_rel stress_rel
.endc
.end
