.subckt input_select iin itest tm out vdd vss
* select complement
xinvp tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn tmb tm vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* iin to out while tm is low
* L = 1 um keeps the off leakage low, W = 3 um keeps the drop under 10 mV at 2 uA, ss, -40 C
xinn out tmb iin vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xinp out tm iin vdd sky130_fd_pr__pfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
* itest to out while tm is high
xtestn out tm itest vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xtestp out tmb itest vdd sky130_fd_pr__pfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
* park the unused input
xparkinn park tm iin vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xparkinp park tmb iin vdd sky130_fd_pr__pfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xparktestn park tmb itest vss sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
xparktestp park tm itest vdd sky130_fd_pr__pfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
* park load, lvt like the mirror input and a little wider, so a parked pin waits within 20 mV above the level it takes when selected
xparkload park park vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 as=1.74 ad=1.74 ps=12.58 pd=12.58
.ends
