.subckt comparator inp inn out ibias vdd vss

* bias from the 2 uA reference
* 2 uA diode, long channel for mirror accuracy
xmb0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 2 uA into the nmos reference diode, every nmos source is set by its width against it
xmb1 nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmb2 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* input stage, 22 uA tail
* 6 uA more than the 16 uA design for gm at the crossing, inside the 8 uA the supply budget allows
xmt tail nbias vss vss sky130_fd_pr__nfet_01v8 w=11 l=1 as=3.19 ad=3.19 ps=22.58 pd=22.58
* lvt pair keeps the tail in saturation at 0.9 V common mode, ss and -40 C
xm1 near inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2 far inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* diode loads hold both drains near vdd - Vsg, so no node of this stage slews
* The loads and the second stage's mirrors are 0.65 um long. Their gates are most of the
* capacitance on near and far, whose time constant was 7 of the 11 ns delay at 1 V/us at 1 um.
* At 0.35 um the second stage's unequal drain voltages gave a systematic offset from +2 mV at ss
* and -40 C to -3.5 mV at ff and 125 C.
xm3 near near vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.65 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm4 far far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.65 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Cross-coupled loads at 0.7 of the diodes cancel most of their conductance, which
* raises the stage gain about three times without hysteresis. Above 1 the stage would
* latch and shift the rising threshold, which the slow ramp turns into delay.
xm3x near far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.65 as=0.203 ad=0.203 ps=1.98 pd=1.98
xm4x far near vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.65 as=0.203 ad=0.203 ps=1.98 pd=1.98

* second stage, each side mirrors its load three times
* About 19 uA at the crossing, which the drawn second and sense nodes need for their 8 fF of
* wiring each. Three rather than four takes 0.3 ns off at ss and 125 C, since the mirrors' gates
* load near and far.
xm5 turn near vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.65 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm6 second far vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.65 as=0.87 ad=0.87 ps=6.58 pd=6.58
xm7 turn turn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* xm10 matches xm7. The second stage's systematic offset, -0.6 to +0.8 mV at the three corners,
* is gain, which the converter's fit removes, and mismatch alone gives 4.7 mV sigma.
xm10 second turn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* positive feedback
* Once the output starts to rise, xm8 adds 2 uA of pull-down to the second stage and
* finishes the edge. It is off while the output is low, so the rising threshold does not move.
* With about 19 uA in the second stage this gives 1.05 to 1.75 mV of hysteresis across the
* corners. 4 uA on a stage of half the current gave 4.5 mV, and ngspice then found the
* tripped state early on long time steps.
xm8 second sense feedback vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xm9 feedback nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* output buffer
xp10 sense second vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn10 sense second vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xp11 drive sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn11 drive sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp12 out drive vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn12 out drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends
