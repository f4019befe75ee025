.subckt input_mirror in out vdd vss
* input composite
* m1 sets the ratio. lvt at W/L = 2 keeps in between 0.17 V (20 nA, ff, 125 C) and 0.56 V (2 uA, ss, -40 C),
* and 450 um2 brings the ratio sigma to 1.3% at 20 nA, at the cost of 140 us settling there.
xm1 x in vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=15 as=8.7 ad=8.7 ps=60.58 pd=60.58
* m2 is 50 times stronger than m1, so x sits near UT ln 51 and follows the input current and temperature
xm2 in in x vss sky130_fd_pr__nfet_01v8_lvt w=200 l=2 as=58 ad=58 ps=400.58 pd=400.58
* output composite, a copy of the input
xm3 y in vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=15 as=8.7 ad=8.7 ps=60.58 pd=60.58
xm4 out in y vss sky130_fd_pr__nfet_01v8_lvt w=200 l=2 as=58 ad=58 ps=400.58 pd=400.58
.ends
