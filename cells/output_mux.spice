.subckt output_mux pulse half tm por fout vdd vss

* retiming clock, pulse with its falling edge delayed by about 10 ns
* Leaving test mode while half is high leaves fout low from the fall of pulse to the change
* of select. The delay holds that gap over 5 ns, so the counter never sees a runt.
xpd1 slow pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnd1 slow pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xcd slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xpd2 delayed slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnd2 delayed slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* local clock and clear
xpc1 clock_n delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnc1 clock_n delayed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpc2 clock clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnc2 clock clock_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpr1 clear_n por vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnr1 clear_n por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* tm retimed after the falling edge of pulse
* The select then changes only while pulse is low and half has long settled.
* master, transparent while the delayed pulse is high
xpm1 master_in clock_n tm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnm1 master_in clock tm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* master_out = nand(master_in, clear_n)
xpm2 master_out master_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpm3 master_out clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xnm2 master_out master_in master_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnm3 master_stack clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* master keeper, closed while the delayed pulse is low
xpm4 master_back master_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnm4 master_back master_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpm5 master_in clock master_back vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnm5 master_in clock_n master_back vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* slave, transparent while the delayed pulse is low
xps1 slave_in clock master_out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xns1 slave_in clock_n master_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* select = nor(slave_in, por), low while cleared
xps2 slave_stack slave_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xps3 select por slave_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xns2 select slave_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xns3 select por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* select_n fed back to the slave while the delayed pulse is high
xps4 select_n select vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xns4 select_n select vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xps5 slave_in clock_n select_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xns5 slave_in clock select_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* fout_n = not((select and pulse) or (select_n and half))
xna1 fout_n pulse pulse_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xna2 pulse_stack select vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xna3 fout_n half half_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xna4 half_stack select_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpa1 mux_stack pulse vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpa2 mux_stack select vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpa3 fout_n half mux_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpa4 fout_n select_n mux_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output buffer for the 1 pF pin, taper of about 5
* p to n width ratio of 2.5 evens the rise and fall delays
xpb1 buffer_a fout_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xnb1 buffer_a fout_n vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78
xpb2 buffer_b buffer_a vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 as=2.175 ad=2.175 ps=15.58 pd=15.58
xnb2 buffer_b buffer_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xpb3 fout buffer_b vdd vdd sky130_fd_pr__pfet_01v8 w=37.5 l=0.15 as=10.875 ad=10.875 ps=75.58 pd=75.58
xnb3 fout buffer_b vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 as=4.35 ad=4.35 ps=30.58 pd=30.58
.ends
