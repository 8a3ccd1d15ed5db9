* n+/p-well drain junction leakage of nfet_01v8, and p+/n-well of pfet_01v8, split into area and perimeter parts
* BENCH: junction leakage at reverse bias VR; each device has source = drain so no channel current flows, and only the drain carries a junction (as = ps = 0)
* PARAMS: VR=1.8 AREA=10 PERIM=20
* MEASURES: jn_area jn_perim ijn_dev jp_area jp_perim ijp_dev
.option gmin=1e-15 abstol=1e-20 reltol=1e-4
* n+ in p-substrate: A = area-only drain, B = perimeter-only drain, C = the given drain
vr nd 0 {VR}
vba nba 0 0
vbb nbb 0 0
vbc nbc 0 0
xna nd 0 nd nba sky130_fd_pr__nfet_01v8 w=1 l=1 ad=100 pd=0 as=0 ps=0
xnb nd 0 nd nbb sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0 pd=100 as=0 ps=0
xnc nd 0 nd nbc sky130_fd_pr__nfet_01v8 w=1 l=1 ad={AREA} pd={PERIM} as=0 ps=0
* p+ in n-well at VR above the p+ node (p+ node at 0, well at VR)
vwa nwa 0 {VR}
vwb nwb 0 {VR}
vwc nwc 0 {VR}
xpa 0 nwa 0 nwa sky130_fd_pr__pfet_01v8 w=1 l=1 ad=100 pd=0 as=0 ps=0
xpb 0 nwb 0 nwb sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0 pd=100 as=0 ps=0
xpc 0 nwc 0 nwc sky130_fd_pr__pfet_01v8 w=1 l=1 ad={AREA} pd={PERIM} as=0 ps=0
.control
op
* current out of the body source = reverse junction current (A per um^2 and A per um)
let jn_area = i(vba)/100
let jn_perim = i(vbb)/100
let ijn_dev = i(vbc)
let jp_area = -i(vwa)/100
let jp_perim = -i(vwb)/100
let ijp_dev = -i(vwc)
print jn_area jn_perim ijn_dev jp_area jp_perim ijp_dev
.endc
.end
