.subckt integrator_ota inp inn out ibias copy vdd vss
* bias from the 2 uA reference
xpref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* ncas diode: long and narrow, so the NMOS cascodes leave about 0.23 V on the sinks
xpnc ncas ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnnc ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=5 as=0.145 ad=0.145 ps=1.58 pd=1.58
* pcas diode fed by an NMOS copy of the reference
xpnr nref ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnnr nref nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnpc pcas nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xppc pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58
* tail, 52 uA; no cascode, the lvt pair leaves only 0.4 V at ss, 1.62 V and -40 C
xptail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=130 l=2 as=37.7 ad=37.7 ps=260.6 pd=260.6
* input pair: pfet_01v8 needs 1.25 V Vsg when cold, too much above 0.4 V, so lvt
* wide and short, near weak inversion, for a Gm of 0.35 mS; wider adds little Gm and costs
* phase margin through the drawn pair's drain wiring on the fold nodes; bulk on the tail
xpin1 fold1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 as=46.4 ad=46.4 ps=320.6 pd=320.6
xpin2 fold2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 as=46.4 ad=46.4 ps=320.6 pd=320.6
* self-biased NMOS sink mirror, 35 uA each: the left cascode drain sets both sink gates.
* short, so that their gate pole stays well above the 45 MHz loop
xnsink1 fold1 mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.8 as=2.32 ad=2.32 ps=16.58 pd=16.58
xnsink2 fold2 mirror vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.8 as=2.32 ad=2.32 ps=16.58 pd=16.58
* cascodes wide for gm, so that most of the pair's signal passes the fold nodes
xncas1 mirror ncas fold1 vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xncas2 out ncas fold2 vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* copy of the input current, gated by the mirror's input. It takes the output current off the
* pair, so sum no longer sits I/Gm below int_ref, which the ramp read as C/Gm of dead time. About
* 1.3 times the input, since fold2 rises as out sources the current and the short sinks then
* draw more. Its error only scales what is left of I/Gm, so a single device is enough
xncopy fold1 copy vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=4.5 as=4.06 ad=4.06 ps=28.58 pd=28.58
* cascoded PMOS sources, 9 uA each, long for low gm against the pair
xptop1 top1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 as=14.5 ad=14.5 ps=100.6 pd=100.6
xptop2 top2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=4 as=14.5 ad=14.5 ps=100.6 pd=100.6
xpcas1 mirror pcas top1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
xpcas2 out pcas top2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58
.ends
