.subckt input_mirror in out swap vdd vss

* non-overlapping phases
* Each phase waits for the other to fall, since swap and its local complement overlap by 0.1 to 0.3 ns.
xpswap swap_n swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnswap swap_n swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* phase_a = nor(swap, phase_b), delayed
xpnora1 nora_stack swap vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpnora2 nora phase_b nora_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnnora1 nora swap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnnora2 nora phase_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* L = 1 stretches the gap to 0.2 ns at ff_hot, from 0.06 ns at minimum length
xpdelaya delaya nora vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xndelaya delaya nora vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdrivea phase_a delaya vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xndrivea phase_a delaya vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* phase_b = nor(swap_n, phase_a), delayed
xpnorb1 norb_stack swap_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpnorb2 norb phase_a norb_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnnorb1 norb swap_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnnorb2 norb phase_a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdelayb delayb norb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xndelayb delayb norb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpdriveb phase_b delayb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xndriveb phase_b delayb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* lower devices, exchanged, as the two 10.37 um fingers drawn
* lvt at W/L = 2.3 keeps in between 0.17 V (20 nA, ff, 125 C) and 0.55 V (2 uA, ss, -40 C). The kit's threshold
* carries a 1/W term, so the fingers are listed as drawn: one 20 um device sits 0.6 mV lower at ss and -40 C.
* Only the square of their mismatch survives the exchange, so 187 um2 is enough. More area would raise the charge
* at an exchange, which is their drain capacitance times the offset between x and y, carried into sum.
xma1 a in vss vss sky130_fd_pr__nfet_01v8_lvt w=10.37 l=9 as=3.007 ad=3.007 ps=21.32 pd=21.32
xma2 a in vss vss sky130_fd_pr__nfet_01v8_lvt w=10.37 l=9 as=3.007 ad=3.007 ps=21.32 pd=21.32
xmb1 b in vss vss sky130_fd_pr__nfet_01v8_lvt w=10.37 l=9 as=3.007 ad=3.007 ps=21.32 pd=21.32
xmb2 b in vss vss sky130_fd_pr__nfet_01v8_lvt w=10.37 l=9 as=3.007 ad=3.007 ps=21.32 pd=21.32

* upper devices, fixed
* Their drains stay on in and out, since moving their 140 fF between the two would inject 16 fC or more.
* About 20 times stronger than a lower device, so x and y sit near 0.09 V at 2 uA and follow the current.
* L = 4 halves the drain-induced offset between x and y that in and out at different voltages leave, which
* sets the mean ratio error and the exchange charge. A stronger upper device would cut the error further but
* pulls in down at 20 nA, ff and 125 C, where the lower device leaves saturation first.
xm2 in in x vss sky130_fd_pr__nfet_01v8_lvt w=184 l=4 as=53.36 ad=53.36 ps=368.58 pd=368.58
xm4 out in y vss sky130_fd_pr__nfet_01v8_lvt w=184 l=4 as=53.36 ad=53.36 ps=368.58 pd=368.58

* exchange switches, a on the input side in phase_a
* W/L = 27 holds the drop under 0.5 mV at 2 uA, ss and -40 C. At an exchange one switch on each midpoint
* opens as another closes, so their channel charges cancel there without dummies.
xsax a phase_a x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsby b phase_a y vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsay a phase_b y vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsbx b phase_b x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends
