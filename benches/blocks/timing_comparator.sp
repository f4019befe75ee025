comparator delay against ramp slope, release delay and current

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ibias bias 0 dc 2u

* ramps at 1, 0.1, 1 and 0.01 V/us, each pulled down after it, then a 0.01 V/us triangle
* through the threshold for the hysteresis
* The 0.01 V/us ramp starts 30 mV below comp_ref, which leaves the comparator 3 us to settle
* low before the threshold and keeps the run short. Every ramp runs at least 20 mV past comp_ref,
* so a part with a few millivolts of offset still trips.
vsource source 0 pwl(0 0.4 0.2u 0.4 0.73u 0.93 0.733u 0.4
+ 1u 0.4 6.2u 0.92 6.203u 0.4
+ 6.5u 0.4 7.03u 0.93 7.033u 0.4
+ 7.3u 0.4 7.31u 0.87 12.31u 0.92 12.313u 0.4
+ 12.6u 0.4 12.61u 0.88 16.61u 0.92 20.61u 0.88)
rsource source ramp 1k
cramp ramp 0 12f

vreference reference_source 0 0.9
rreference reference_source reference 1k

xcomp ramp reference trip bias vdd 0 comparator
ctrip trip 0 10f

* A 0.5 ns step gives the delays of a 0.1 ns step within 3 ps at ss_cold and -40 C and at ff_hot
* and 125 C, in a quarter of the time, since the step shrinks by itself at each trip.
.tran 0.5n 20.7u

.control
run
* The thresholds and crossings are read on the source, since the comparator's kickback through
* 1 kOhm moves v(ramp) by about 30 uV at the trip, which is 3 ns on the 0.01 V/us triangle.
meas tran rising_threshold find v(source) when v(trip)=v(mid) rise=5
meas tran falling_threshold find v(source) when v(trip)=v(mid) fall=5
* every delay runs from the triangle's threshold, so an offset reads as no delay
let above_rising = v(source) - rising_threshold
let above_falling = v(source) - falling_threshold
meas tran cross_fast1 when above_rising=0 rise=1
meas tran cross_slow when above_rising=0 rise=2
meas tran cross_fast when above_rising=0 rise=3
meas tran cross_slowest when above_rising=0 rise=4
meas tran back_fast1 when above_falling=0 fall=1
meas tran back_slow when above_falling=0 fall=2
meas tran back_fast when above_falling=0 fall=3
meas tran trip_fast1 when v(trip)=v(mid) rise=1
meas tran trip_slow when v(trip)=v(mid) rise=2
meas tran trip_fast when v(trip)=v(mid) rise=3
meas tran trip_slowest when v(trip)=v(mid) rise=4
meas tran release_fast1 when v(trip)=v(mid) fall=1
meas tran release_slow when v(trip)=v(mid) fall=2
meas tran release_fast when v(trip)=v(mid) fall=3
meas tran idd avg i(vdd) from=0.85u to=0.99u
let delay_fast = (trip_fast - cross_fast)*1e9
let delay_slow = (trip_slow - cross_slow)*1e9
let delay_slowest = (trip_slowest - cross_slowest)*1e9
let delay_first = (trip_fast1 - cross_fast1)*1e9
let delay_change = abs(delay_slow - delay_fast)
let release_fast_ns = (release_fast - back_fast)*1e9
let release_slow_ns = (release_slow - back_slow)*1e9
let current = -idd*1e6
let hysteresis = (rising_threshold - falling_threshold)*1e3
echo "delay_fast_ns = $&delay_fast"
echo "delay_slow_ns = $&delay_slow"
echo "delay_slowest_ns = $&delay_slowest"
echo "delay_first_ns = $&delay_first"
echo "delay_change_ns = $&delay_change"
echo "release_fast_ns = $&release_fast_ns"
echo "release_slow_ns = $&release_slow_ns"
echo "current_ua = $&current"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
