* bank pattern test: write, hold at the hold level, read back every bit of the 16x16 gc3t bank
* BENCH: the layout bank's own netlist (subckt bank16x16 from umtile.bank: the LVS reference netlist, or its Magic extraction), its row decoder selecting the rows (EN; WE high in a write, low in a read: SEL, and so the WWL, only in a write); VNEG and PWISO from a bench source at VNEGV (the pump is benched separately); CW: met2 wire load on every bit line of the schematic (0 for the extracted netlist, which carries its wires). The bank instance xb and the sequence (sources, the bit-line loads, the per-bit samples at each read's strobe: q<k>_<c> / b<k>_<c> of the data outputs D / DB, s<k>_<c> of the storage nodes, r<k>_<c> of the read bit lines and v<k>_0 of the reference as SAE starts to rise) come from seq.inc, written beside the deck by umtile.bank.pattern; nread reads are sampled, nerr of their bits are wrong (a '1' read with D below 0.8 VDD or DB above 0.2 VDD, a '0' with D above 0.2 VDD or DB below 0.8 VDD)
* PARAMS: VDDV=1.8 VWBLV=1.5 VNEGV=-0.3 CW=5f
* MEASURES: nread nerr
* the netlist holding bank16x16 comes in through the harness includes (umtile.bank.pattern.pattern_netlist);
* node names: the bank's ports in lower case, VSS = 0
.option gmin=1e-15 reltol=1e-3 method=gear
* the initial solution by gmin stepping (noopiter), not by Newton from the .ic-pinned guess: the
* kit's res_xhigh_po model turns negative beyond |V| = 20 V (0.6 um) / 679 V (72 um) across its body
* (bp2 < 0), so the bank's reference divider has a second, unphysical DC root (VREF -2714 V) that
* plain Newton landed in at ss in the hs parse mode; gmin stepping follows the physical root from
* a circuit shunted to ground, in either parse mode (docs/hand_analysis.md section 18; the bench
* also refuses any solution outside the supplies: umtile.bank.pattern.invalid_solution)
.option noopiter
vdd vdd 0 {VDDV}
vvwbl vwbl 0 {VWBLV}
vneg vneg 0 {VNEGV}
vpw pwiso 0 {VNEGV}
vnw nwiso 0 {VDDV}
.include seq.inc
.end
