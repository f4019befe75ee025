.subckt reset_switch sum ramp int_ref pulse por vdd vss
* control: closed while pulse or por is high
xpnor1 norx pulse vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpnor2 gate_p por norx vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnnor1 gate_p pulse vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnnor2 gate_p por vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpinv gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xninv gate_n gate_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* inner gate, facing sum: small, since its junctions on sum set the leakage at 125 C
xninner sum gate_n mid vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpinner sum gate_p mid vdd sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
* half-size dummies on sum, driven in antiphase, take back the inner gate's channel charge
xndummy sum gate_p sum vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpdummy sum gate_n sum vdd sky130_fd_pr__pfet_01v8_lvt w=4.0 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* outer gate: lvt, five times the inner width
xnouter mid gate_n ramp vss sky130_fd_pr__nfet_01v8_lvt w=20.0 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xpouter mid gate_p ramp vdd sky130_fd_pr__pfet_01v8_lvt w=40.0 l=0.35 as=11.6 ad=11.6 ps=80.58 pd=80.58
* guard: holds mid at int_ref while open
xnguard mid gate_p int_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 650 fF on sum compensates the OTA; there, not on ramp, charge sharing at reset lands the shorted node near int_ref
xcomp sum vss sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8
.ends
