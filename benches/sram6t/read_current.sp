* sram6t read current and hold leakage
* BENCH: read current: the cell holds Q=0, WL at VWL, BL and BLB held at VDD; the current BL sinks into the cell (iread_ua) and the stored '0' it lifts (vq_read_mv); then hold leakage from VDD and both bit lines with WL at 0 (ileak_pa)
* PARAMS: VDD=1.8 VWL=1.8
* MEASURES: iread_ua vq_read_mv ileak_pa ipu_ua iax_ua pu_ax_ratio
*
* Drive ratio for writability (pu_ax_ratio): on two copies of the half cell
* (sram6t_half, the cell's own devices) with the output held at 0 V, the
* pull-up's saturation current (input at 0, bit line at 0) and the access
* device's (input at VDD so the pull-up is off and the pull-down has no
* drain voltage, bit line at VDD), both with the word line at VWL.
.option gmin=1e-15 reltol=1e-6 abstol=1e-18
vdd vdd 0 {VDD}
vwl wl 0 {VWL}
vbl bl 0 {VDD}
vblb blb 0 {VDD}
vdd1 vdd1 0 {VDD}
x1 wl bl blb vdd1 0 sram6t
vpo po 0 0
xpu 0 po 0 wl vdd 0 sram6t_half
vao ao 0 0
vabl abl 0 {VDD}
xax vdd ao abl wl vdd 0 sram6t_half
.nodeset v(x1.q)=0 v(x1.qb)={VDD}
.control
op
let iread_ua = -1e6*i(vbl)
let vq_read_mv = 1000*v(x1.q)
let ipu_ua = 1e6*i(vpo)
let iax_ua = -1e6*i(vabl)
let pu_ax_ratio = ipu_ua/iax_ua
print iread_ua vq_read_mv ipu_ua iax_ua pu_ax_ratio
alter vwl dc = 0
op
let ileak_pa = -1e12*(i(vdd1) + i(vbl) + i(vblb))
print ileak_pa
.endc
.end
