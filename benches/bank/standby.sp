* bank standby current: the whole 16x16 bank in hold at the hold level
* BENCH: the layout bank's own netlist (subckt bank16x16 from umtile.bank: the LVS reference netlist, or its Magic extraction; no cut, no bench decoder) in hold: every WD_r<k> low (all 16 write word lines at VNEG), decoder disabled (EN = 0, WE = 0, address 0), write drivers idle (WEB high: WBL at 0 V, DIN low), read row idle (PARK high: RBLs parked at 0 V, precharge off, SAE low, reference divider off: ENB high); VNEG from a source at VNEGV (the bank's netlists with the hold loop cut out, umtile.bank.bench_cut; the timer at rest, its CLK/RD/WR tied to VSS there); PWISO and NWISO are tied inside the bank to VNEG and VDD (hand_analysis.md section 28): vpw and vnw drive nothing and read 0, those wells' currents are in ivneg_na and ivdd_na. DC operating point (the state a long hold settles to). Currents in nA drawn from each rail: ivdd_na (VDD), ivwbl_na (the 1.5 V write rail), invw_na (the deep n-well), ictl_na (the control inputs held at VDD), ibank_na = their sum (the bank's own supply current); ivneg_na + ipw_na = ineg_na, the current the bank draws from the hold level (the pump's load). The instance line xb comes from standby.inc written beside the deck by umtile.bank.standby
* PARAMS: VDDV=1.8 VWBLV=1.5 VNEGV=-0.3 ENBL=1
* MEASURES: ivdd_na ivwbl_na invw_na ictl_na ibank_na ivneg_na ipw_na ineg_na
* node names: the bank's ports in lower case, VSS = 0; outputs (OUTP/OUTN/D/DB) left to the bank
.option gmin=1e-15 reltol=1e-4 abstol=1e-16 klu
* the operating point by gmin stepping (noopiter), not by Newton from the all-zero guess: the kit's
* res_xhigh_po has a negative voltage coefficient, so the reference divider has a second, unphysical
* root at kilovolts that Newton can land in (the pattern bench did, section 18); gmin stepping reaches
* the physical one
.option noopiter
vdd vdd 0 {VDDV}
vvwbl vwbl 0 {VWBLV}
vneg vneg 0 {VNEGV}
vpw pwiso 0 {VNEGV}
vnw nwiso 0 {VDDV}
* controls at their hold levels
v_a0 a0 0 0
v_a1 a1 0 0
v_a2 a2 0 0
v_a3 a3 0 0
v_en en 0 0
v_we we 0 0
v_web web 0 {VDDV}
v_preb preb 0 {VDDV}
v_park park 0 {VDDV}
* ENBL: the reference divider's enable level / VDD (1 = off, as in hold; 0 = the planted fault: divider left on)
v_enb enb 0 {ENBL*VDDV}
v_sae sae 0 0
v_wd_r0 wd_r0 0 0
v_wd_r1 wd_r1 0 0
v_wd_r2 wd_r2 0 0
v_wd_r3 wd_r3 0 0
v_wd_r4 wd_r4 0 0
v_wd_r5 wd_r5 0 0
v_wd_r6 wd_r6 0 0
v_wd_r7 wd_r7 0 0
v_wd_r8 wd_r8 0 0
v_wd_r9 wd_r9 0 0
v_wd_r10 wd_r10 0 0
v_wd_r11 wd_r11 0 0
v_wd_r12 wd_r12 0 0
v_wd_r13 wd_r13 0 0
v_wd_r14 wd_r14 0 0
v_wd_r15 wd_r15 0 0
v_din_c0 din_c0 0 0
v_din_c1 din_c1 0 0
v_din_c2 din_c2 0 0
v_din_c3 din_c3 0 0
v_din_c4 din_c4 0 0
v_din_c5 din_c5 0 0
v_din_c6 din_c6 0 0
v_din_c7 din_c7 0 0
v_din_c8 din_c8 0 0
v_din_c9 din_c9 0 0
v_din_c10 din_c10 0 0
v_din_c11 din_c11 0 0
v_din_c12 din_c12 0 0
v_din_c13 din_c13 0 0
v_din_c14 din_c14 0 0
v_din_c15 din_c15 0 0
.include standby.inc
.control
op
let ivdd_na = -i(vdd)*1e9
let ivwbl_na = -i(vvwbl)*1e9
let invw_na = -i(vnw)*1e9
let ictl_na = -(i(v_web) + i(v_preb) + i(v_park) + i(v_enb))*1e9
let ibank_na = ivdd_na + ivwbl_na + invw_na + ictl_na
let ivneg_na = i(vneg)*1e9
let ipw_na = i(vpw)*1e9
let ineg_na = ivneg_na + ipw_na
print ivdd_na ivwbl_na invw_na ictl_na ibank_na ivneg_na ipw_na ineg_na
.endc
.end
