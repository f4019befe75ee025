.subckt bias ibias ota_bias comp_bias shot_bias vdd vss
* composite devices, a long lower device under a wide upper one
* the upper device keeps the lower one's drain near 0.1 V whatever the pin voltage, so each copy holds from 0.3 V up
* input
xinlow x ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xinhigh ibias ibias x vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* ota copy
xotalow xota ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xotahigh ota_bias ibias xota vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* comparator copy
xcomplow xcomp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcomphigh comp_bias ibias xcomp vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* one-shot copy
xshotlow xshot ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xshothigh shot_bias ibias xshot vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
.ends
