trip and reset timing chain with a 2 uA ramp, late release, divider and tm phases

.param half = {vdd/2}
vmid mid 0 {half}
vcomparator vdd_comparator 0 {vdd}
voneshot vdd_oneshot 0 {vdd}
vdivider vdd_divider 0 {vdd}
vmux vdd_mux 0 {vdd}
vspare vdd_spare 0 {vdd}
vpor por 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* 2 uA ramp on 2 pF, reset to 0.4 V by pulse or por
* The switch stands in for the reset switch. R_on C is 1.2 ns and its gate load is the 1 pF on pulse.
.model bench_switch sw vt={half} vh=0.05 ron=600 roff=1e12
iramp 0 ramp dc 2u
cintegrator ramp 0 2p
vint_ref int_ref 0 0.4
spulse ramp int_ref pulse 0 bench_switch
spor ramp int_ref por 0 bench_switch
vcomp_ref comp_ref_source 0 0.9
rcomp_ref comp_ref_source comp_ref 1k
icomp comp_bias 0 dc 2u
ishot shot_bias 0 dc 2u
.ic v(ramp)=0.4

* the chain as wired in the converter, tm rises at 2.3 us
vtm tm 0 pwl(0 0 2.3u 0 2.301u {vdd})
xcomp ramp comp_ref trip comp_bias vdd_comparator 0 comparator
xshot trip por pulse shot_bias vdd_oneshot 0 oneshot
xdivider pulse por half vdd_divider 0 divider
xmux pulse half tm por fout vdd_mux 0 output_mux
cwire_trip trip 0 5f
cwire_pulse pulse 0 15f
cwire_half half 0 5f
cswitch_gate pulse 0 1p
cpin fout 0 1p

* late release: trip held 50 ns, then a 3 ns trip
vlate late 0 pwl(0 0 1.2u 0 1.2005u {vdd} 1.25u {vdd} 1.2505u 0 1.6u 0 1.6005u {vdd} 1.603u {vdd} 1.6035u 0)
ilate late_bias 0 dc 2u
xlate late por late_pulse late_bias vdd_spare 0 oneshot
clate late_pulse 0 1p

* divider on 5 ns clock pulses
vclock clock 0 pulse(0 {vdd} 1.2u 0.5n 0.5n 4.5n 100n)
xdivider_fast clock por fast_half vdd_spare 0 divider
cfast fast_half 0 10f

* tm stepped at eight phases around the fall of a 15 ns test pulse, 0.4 ns edges
* The test pulse falls through vdd/2 at 1.2156 us plus 200 ns steps. tm rises near the third
* fall (1.6156 us) and falls near the sixth (2.2156 us), offset by the phase of each instance.
vtest test 0 pulse(0 {vdd} 1.2u 0.4n 0.4n 15n 200n)
xdivider_test test por test_half vdd_spare 0 divider
.subckt phase test test_half por fout vdd phase=0
vtm tm 0 pwl(0 0 {1.6151u+phase} 0 {1.6161u+phase} {vdd} {2.2151u+phase} {vdd} {2.2161u+phase} 0)
xmux test test_half tm por fout vdd 0 output_mux
cpin fout 0 1p
.ends
xphase1 test test_half por phase1 vdd_spare phase phase=-14n
xphase2 test test_half por phase2 vdd_spare phase phase=-5n
xphase3 test test_half por phase3 vdd_spare phase phase=-1n
xphase4 test test_half por phase4 vdd_spare phase phase=-0.2n
xphase5 test test_half por phase5 vdd_spare phase phase=0
xphase6 test test_half por phase6 vdd_spare phase phase=0.2n
xphase7 test test_half por phase7 vdd_spare phase phase=1n
xphase8 test test_half por phase8 vdd_spare phase phase=5n

.tran 0.1n 3.7u uic
.save v(mid) v(ramp) v(trip) v(pulse) v(half) v(fout) v(late) v(late_pulse) v(clock) v(fast_half) v(xmux.delayed)
+ v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(phase8)
+ i(vcomparator) i(voneshot) i(vdivider) i(vmux)

.control
run

* period and dead time over three cycles after the first
meas tran rise2 when v(pulse)=v(mid) rise=2 td=1.05u
meas tran rise4 when v(pulse)=v(mid) rise=4 td=1.05u
meas tran fall2 when v(pulse)=v(mid) fall=2 td=1.05u
meas tran trip2 when v(trip)=v(mid) rise=2 td=1.05u
let period = (rise4 - rise2)/2
let dead_time = (period - 0.5e-6)*1e9
let pulse_width = (fall2 - rise2)*1e9
let trip_to_pulse = (rise2 - trip2)*1e9
echo "pulse_width_ns = $&pulse_width"
echo "trip_to_pulse_ns = $&trip_to_pulse"
echo "td_ns = $&dead_time"

* fout in normal mode and in test mode
meas tran test_rise when v(pulse)=v(mid) rise=1 td=2.9u
meas tran test_fall when v(pulse)=v(mid) fall=1 td=2.9u
meas tran select_fall when v(xmux.delayed)=v(mid) fall=1 td=2.9u
meas tran fout_test_rise when v(fout)=v(mid) rise=1 td=2.9u
meas tran fout_test_fall when v(fout)=v(mid) fall=1 td=2.9u
let fout_rise = (fout_test_rise - test_rise)*1e9
let fout_fall = (fout_test_fall - test_fall)*1e9
let fout_skew = abs(fout_rise - fout_fall)
let fout_width_error = abs((fout_test_fall - fout_test_rise) - (test_fall - test_rise))*1e9
echo "fout_rise_delay_ns = $&fout_rise"
echo "fout_fall_delay_ns = $&fout_fall"
echo "fout_skew_ns = $&fout_skew"
echo "fout_width_error_ns = $&fout_width_error"
let retime_delay = (select_fall - test_fall)*1e9
echo "retime_delay_ns = $&retime_delay"

* current of each block over the three timed cycles
meas tran comparator_current avg i(vcomparator) from=rise2 to=rise4
meas tran oneshot_current avg i(voneshot) from=rise2 to=rise4
meas tran mux_current avg i(vmux) from=rise2 to=rise4
let comparator_ua = -comparator_current*1e6
let oneshot_ua = -oneshot_current*1e6
let mux_ua = -mux_current*1e6
echo "comparator_current_ua = $&comparator_ua"
echo "oneshot_current_ua = $&oneshot_ua"
echo "mux_current_ua = $&mux_ua"

* waveforms for the edge counts and pulse widths
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(pulse) v(half) v(fout) v(late_pulse) v(clock) v(fast_half)
wrdata phase.dat v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6) v(phase7) v(phase8)
.endc
.end
