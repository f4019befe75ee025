one-shot width, trip-to-pulse delay and current into the pulse load

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ibias bias 0 dc 2u
* por from a logic driver of 1 kOhm
vpor por_drive 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
rpor por_drive por 1k

* three 3 ns trips with 1 ns edges, as the comparator gives them
vtrip trip 0 pulse(0 {vdd} 0.3u 1n 1n 3n 0.4u)
ctrip trip 0 5f

xshot trip por pulse bias vdd 0 oneshot
* switch gates, divider and mux, and the wire
cload pulse 0 1.015p

.tran 0.05n 1.3u

.control
run
meas tran trip1 when v(trip)=v(mid) rise=1
meas tran trip3 when v(trip)=v(mid) rise=3
meas tran rise1 when v(pulse)=v(mid) rise=1
meas tran rise3 when v(pulse)=v(mid) rise=3
meas tran fall1 when v(pulse)=v(mid) fall=1
meas tran fall3 when v(pulse)=v(mid) fall=3
meas tran idd avg i(vdd) from=0.7u to=1.1u
let width_first = (fall1 - rise1)*1e9
let width = (fall3 - rise3)*1e9
let delay = (rise3 - trip3)*1e9
let current = -idd*1e6
echo "width_first_ns = $&width_first"
echo "width_ns = $&width"
echo "trip_to_pulse_ns = $&delay"
echo "current_ua = $&current"
.endc
.end
