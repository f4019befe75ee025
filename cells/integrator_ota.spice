.subckt integrator_ota inp inn out ibias vdd vss
* bias from the 2 uA reference, about 1.2 uA per branch
xpref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* ncas diode: long and narrow, so the NMOS cascodes leave about 0.2 V on the sinks
xpnc ncas ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnnc ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5 as=0.145 ad=0.145 ps=1.58 pd=1.58
* pcas diode fed by an NMOS copy of the reference
xpnr nref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnnr nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnpc pcas nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xppc pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
* tail, 24 uA; no cascode, the lvt pair leaves only 0.4 V at ss, 1.62 V and -40 C
xptail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 as=17.4 ad=17.4 ps=120.58 pd=120.58
* input pair: pfet_01v8 needs 1.25 V Vsg when cold, too much above 0.4 V, so lvt
* 100 um2 each for 1.5 mV offset sigma of the pair alone, bulk on the tail
xpin1 fold1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xpin2 fold2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=2.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
* self-biased NMOS sink mirror, 13 uA each: the left cascode drain sets both sink gates.
* 24 um2 keeps their share of offset near 1 mV and their gate pole above the 20 MHz loop
xnsink1 fold1 mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xnsink2 fold2 mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xncas1 mirror ncas fold1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xncas2 out ncas fold2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* cascoded PMOS sources, 4.4 uA each, long for low gm against the pair
xptop1 top1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xptop2 top2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpcas1 mirror pcas top1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpcas2 out pcas top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends
