* bank pattern test: write, hold at the hold level, read back every bit of the 16x16 gc3t bank
* BENCH: the whole 16x16 bank (subckt bank16x16: 256 gc3t cells, 16 WWL drivers with the two-step pull-down to VNEG, 16 RWL drivers, a write and a read row decoder, 16 write drivers, 16 RBL precharges and sense amplifiers, the switched reference divider) driven by a write/hold/read sequence; VNEG and PWISO from a bench source at VNEGV (the pump is benched separately); CW: met2 wire load on every bit line (bench load, 0 for an extracted netlist that carries its wires). The bank instance xb (its port list depends on whether the netlist holds the row decoders) and the sequence (sources, measures, the per-bit samples q<k>_<c> of the data outputs and s<k>_<c> of the storage nodes at each read's strobe) comes from seq.inc, written beside the deck by umtile.bank.pattern; nread reads are sampled, nerr of their bits are wrong (a '1' read below 0.8 VDD or a '0' above 0.2 VDD)
* PARAMS: VDDV=1.8 VWBLV=1.5 VNEGV=-0.3 CW=5f
* MEASURES: nread nerr
* the netlist holding bank16x16 (schematic from umtile.bank.pattern, or an extracted one with the same ports) comes in through the harness includes;
* node names: wbl_c<c>, rbl_c<c>, d_c<c>, wwl_r<r>, rwl_r<r> and the controls in lower case, VSS = 0
.option gmin=1e-15 reltol=1e-3 method=gear
vdd vdd 0 {VDDV}
vvwbl vwbl 0 {VWBLV}
vneg vneg 0 {VNEGV}
vpw pwiso 0 {VNEGV}
vnw nwiso 0 {VDDV}
cwb0 wbl_c0 0 {CW}
crb0 rbl_c0 0 {CW}
cwb1 wbl_c1 0 {CW}
crb1 rbl_c1 0 {CW}
cwb2 wbl_c2 0 {CW}
crb2 rbl_c2 0 {CW}
cwb3 wbl_c3 0 {CW}
crb3 rbl_c3 0 {CW}
cwb4 wbl_c4 0 {CW}
crb4 rbl_c4 0 {CW}
cwb5 wbl_c5 0 {CW}
crb5 rbl_c5 0 {CW}
cwb6 wbl_c6 0 {CW}
crb6 rbl_c6 0 {CW}
cwb7 wbl_c7 0 {CW}
crb7 rbl_c7 0 {CW}
cwb8 wbl_c8 0 {CW}
crb8 rbl_c8 0 {CW}
cwb9 wbl_c9 0 {CW}
crb9 rbl_c9 0 {CW}
cwb10 wbl_c10 0 {CW}
crb10 rbl_c10 0 {CW}
cwb11 wbl_c11 0 {CW}
crb11 rbl_c11 0 {CW}
cwb12 wbl_c12 0 {CW}
crb12 rbl_c12 0 {CW}
cwb13 wbl_c13 0 {CW}
crb13 rbl_c13 0 {CW}
cwb14 wbl_c14 0 {CW}
crb14 rbl_c14 0 {CW}
cwb15 wbl_c15 0 {CW}
crb15 rbl_c15 0 {CW}
.include seq.inc
.end
