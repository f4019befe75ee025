.subckt oneshot trip por pulse ibias vdd vss

* timer current, 2 uA mirrored 1:1 from the reference
xmb0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmc starved ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* current-starved inverter on the timing capacitor
* The reset device is weak on purpose. The timer must not clear before the latch below has
* committed to the end of the pulse, or a runt follows.
xms timer armed_n starved vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmr timer armed_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Gate oxide rather than MIM. A MIM plate this small spreads +-19% across corners through its
* perimeter term, the oxide +-3.7%. The channel stays inverted over the whole timer swing.
* W = 1.67 counts on the 9.6 fF of the drawn timing node. The schematic alone gives 12.4 to
* 12.9 ns, so the width is judged on the extracted block.
xcap vdd timer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.67 l=1.5 as=0.4843 ad=0.4843 ps=3.92 pd=3.92

* threshold detector, sensed falls once the timer has run out
* The trip sits at the gate-source voltage of xmd at 2 uA, not at a fraction of vdd, so the
* width holds across supply. L = 4 puts that voltage near the zero temperature coefficient point.
xml sensed ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmd sensed timer vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=2.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* schmitt stage squares the slow edge of sensed
xps1 upper sensed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xps2 expired sensed upper vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xps3 upper expired vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xns2 expired sensed lower vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xns1 lower sensed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xns3 lower expired vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpe expired_n expired vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xne expired_n expired vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* pulse latch, armed = trip or (armed and not expired)
* Set by trip alone, so the pulse stays high while trip does, and ends only when the timer
* has run out and trip is low. A late release therefore never fires a second pulse.
xna1 armed_n trip foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xna2 armed_n armed hold vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xna3 hold expired_n foot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpa2 stack armed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpa3 stack expired_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpa1 armed_n trip stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* power-on clear
* por holds the latch disarmed and the timer discharged. Without it the operating point can
* leave the latch half set, and the first pulse then lasted 18 us at -40 C and 1.98 V.
xpor_p por_n por vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpor_n por_n por vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* footer twice the latch devices, so that it adds little to the trip-to-pulse delay
xfoot foot por_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclear armed_n por_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pulse driver for about 1 pF of switch gate, divider and mux, taper of about 6
xpd1 armed armed_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xnd1 armed armed_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08
xpd2 drive armed vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xnd2 drive armed vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpd3 pulse drive vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 as=13.92 ad=13.92 ps=96.58 pd=96.58
xnd3 pulse drive vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58
.ends
