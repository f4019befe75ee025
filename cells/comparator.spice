.subckt comparator inp inn out ibias vdd vss

* bias from the 2 uA reference
* 2 uA diode, long channel for mirror accuracy
xmb0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 10 uA into the nmos reference diode
xmb1 nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmb2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* input stage, 10 uA tail
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* lvt pair keeps the tail in saturation at 0.9 V common mode, ss and -40 C
xm1 load inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2 first inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm3 load load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xm4 first load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* second stage, 20 uA
* xm6 is four times xm4 at the same length, so the stage balances at zero input offset
xm6 second first vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xm7 second nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* positive feedback
* Once the output starts to rise, xm8 adds 10 uA of pull-down to the second stage and
* finishes the edge. It is off while the output is low, so the rising threshold does not move.
xm8 second sense feedback vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm9 feedback nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* output buffer
xp10 sense second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xn10 sense second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp11 drive sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn11 drive sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp12 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn12 out drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends
