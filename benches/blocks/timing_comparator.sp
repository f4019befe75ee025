comparator delay against ramp slope, release delay and current

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ibias bias 0 dc 2u

* fast ramp, pull-down, slow ramp, pull-down, fast ramp again, then a 10 mV/us triangle
* through the threshold for the hysteresis
vsource source 0 pwl(0 0.4 0.2u 0.4 0.73u 0.93 0.733u 0.4
+ 1u 0.4 6.03u 0.903 6.033u 0.4
+ 6.5u 0.4 7.03u 0.93 7.033u 0.4
+ 7.3u 0.4 7.31u 0.89 9.31u 0.91 11.31u 0.89)
rsource source ramp 1k
cramp ramp 0 12f

vreference reference_source 0 0.9
rreference reference_source reference 1k

xcomp ramp reference trip bias vdd 0 comparator
ctrip trip 0 10f

.tran 0.1n 11.4u

.control
run
meas tran cross_fast1 when v(ramp)=v(reference) rise=1
meas tran cross_slow when v(ramp)=v(reference) rise=2
meas tran cross_fast when v(ramp)=v(reference) rise=3
meas tran back_fast1 when v(ramp)=v(reference) fall=1
meas tran back_slow when v(ramp)=v(reference) fall=2
meas tran back_fast when v(ramp)=v(reference) fall=3
meas tran trip_fast1 when v(trip)=v(mid) rise=1
meas tran trip_slow when v(trip)=v(mid) rise=2
meas tran trip_fast when v(trip)=v(mid) rise=3
meas tran release_fast1 when v(trip)=v(mid) fall=1
meas tran release_slow when v(trip)=v(mid) fall=2
meas tran release_fast when v(trip)=v(mid) fall=3
meas tran idd avg i(vdd) from=0.85u to=0.99u
meas tran rising_threshold find v(ramp) when v(trip)=v(mid) rise=4
meas tran falling_threshold find v(ramp) when v(trip)=v(mid) fall=4
let delay_fast = (trip_fast - cross_fast)*1e9
let delay_slow = (trip_slow - cross_slow)*1e9
let delay_first = (trip_fast1 - cross_fast1)*1e9
let delay_change = abs(delay_slow - delay_fast)
let release_fast_ns = (release_fast - back_fast)*1e9
let release_slow_ns = (release_slow - back_slow)*1e9
let current = -idd*1e6
let hysteresis = (rising_threshold - falling_threshold)*1e3
echo "delay_fast_ns = $&delay_fast"
echo "delay_slow_ns = $&delay_slow"
echo "delay_first_ns = $&delay_first"
echo "delay_change_ns = $&delay_change"
echo "release_fast_ns = $&release_fast_ns"
echo "release_slow_ns = $&release_slow_ns"
echo "current_ua = $&current"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
