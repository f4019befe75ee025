trip and reset timing of the converter at 2 uA, a held trip, tm into test mode, and the divider on short pulses
.include cells/converter.spice

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

* references through 1 kOhm
* comp_ref falls below int_ref for 120 ns in the first ramp, so trip stays high past the one-shot's timer.
* The comparator is slow this far below its common mode, and trip stays high only 56 ns of 80 at ss_cold.
vint int_source 0 0.4
rint int_source int_ref 1k
vcomp comp_source 0 pwl(0 0.9 1.2u 0.9 1.201u 0.3 1.32u 0.3 1.321u 0.9)
rcomp comp_source comp_ref 1k

* input, test pad and bias as 1 TOhm, 1 pF Norton sources, both inputs at 2 uA
isource 0 source dc 2u
rsource source 0 1t
csource source 0 1p
vpin source iin 0
itest_source 0 test_source dc 2u
rtest test_source 0 1t
ctest test_source 0 1p
vtest_pin test_source itest 0
ibias_source 0 bias_source dc 2u
rbias bias_source 0 1t
cbias bias_source 0 1p
vbias_pin bias_source ibias 0

* por and tm from logic drivers of 1 kOhm with 1 ns edges, tm rises at 3.9 us
vpor por_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpor por_drive por 1k
vtm tm_drive 0 pwl(0 0 3.9u 0 3.901u {vdd})
rtm tm_drive tm 1k

xdut vdd 0 iin itest tm int_ref comp_ref ibias por fout converter
cload fout 0 1p

* divider on 5 ns clock pulses, loaded as half is in the converter
* half drives the mirror's exchange, the output mux and 5 fF of wire
vclock clock 0 pulse(0 {vdd} 1.2u 0.5n 0.5n 4.5n 100n)
xdivider_fast clock por fast_half vdd 0 divider
iload_source 0 load_in dc 2u
vload_out load_out 0 0.4
xmirror_load load_in load_out fast_half vdd 0 input_mirror
xmux_load clock fast_half 0 por load_fout vdd 0 output_mux
cload_fout load_fout 0 1p
cwire_fast_half fast_half 0 5f

.tran 3n 5.4u
.save v(mid) v(comp_ref) v(xdut.ramp) v(xdut.trip) v(xdut.pulse) v(xdut.half) v(fout) v(xdut.xmux.delayed)
+ v(clock) v(fast_half)

.control
run

* period over two cycles after the held trip, each edge of the first cycle after its rise
meas tran rise1 when v(xdut.pulse)=v(mid) rise=1 td=1.9u
meas tran rise3 when v(xdut.pulse)=v(mid) rise=3 td=1.9u
let trip_from = rise1 - 5n
meas tran trip1 when v(xdut.trip)=v(mid) rise=1 td=$&trip_from
meas tran fall1 when v(xdut.pulse)=v(mid) fall=1 td=$&rise1
let period = (rise3 - rise1)/2*1e9
let pulse_width = (fall1 - rise1)*1e9
let trip_to_pulse = (rise1 - trip1)*1e9
echo "period_ns = $&period"
echo "pulse_width_ns = $&pulse_width"
echo "trip_to_pulse_ns = $&trip_to_pulse"

* fout in test mode, on the first pulse that starts after the select has changed
meas tran test_rise when v(xdut.pulse)=v(mid) rise=1 td=4.6u
meas tran test_fall when v(xdut.pulse)=v(mid) fall=1 td=$&test_rise
meas tran select_fall when v(xdut.xmux.delayed)=v(mid) fall=1 td=$&test_fall
meas tran fout_test_rise when v(fout)=v(mid) rise=1 td=$&test_rise
meas tran fout_test_fall when v(fout)=v(mid) fall=1 td=$&test_rise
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

* waveforms for the edge counts and pulse widths
set wr_singlescale
set wr_vecnames
wrdata chain.dat v(comp_ref) v(xdut.trip) v(xdut.pulse) v(xdut.half) v(fout) v(clock) v(fast_half)
.endc
.end
