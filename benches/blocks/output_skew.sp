output mux rise and fall delays into 1 pF, on half in normal mode, on pulse in test mode and on half after it

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
* por and tm from logic drivers of 1 kOhm with 1 ns edges, tm high from 0.85 to 1.25 us
vpor por_drive 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rpor por_drive por 1k
vtm tm_drive 0 pwl(0 0 0.85u 0 0.851u {vdd} 1.25u {vdd} 1.251u 0)
rtm tm_drive tm 1k

* 15 ns pulses every 200 ns, and half toggling midway between every other pair, both with 1 ns edges
* Each edge of half lies 84 ns after the fall of a pulse, past the retimed select at every corner.
* A select that never changes leaves fout on the other input, whose edges lie 84 ns or more away,
* so the skew then reads tens of ns.
vpulse pulse 0 pulse(0 {vdd} 100n 1n 1n 15n 200n)
vhalf half 0 pulse(0 {vdd} 200n 1n 1n 199n 400n)

xmux pulse half tm por fout vdd 0 output_mux
cload fout 0 1p

.tran 0.05n 1.65u

.control
run

* normal mode, half's edges at 0.6 and 0.8 us
meas tran half_rise when v(half)=v(mid) rise=1 td=0.55u
meas tran half_fall when v(half)=v(mid) fall=1 td=0.55u
meas tran normal_rise when v(fout)=v(mid) rise=1 td=0.55u
meas tran normal_fall when v(fout)=v(mid) fall=1 td=0.55u

* test mode, the pulse at 1.1 us, after the select has changed at the retimed fall of the one at 0.9 us
meas tran select_pulse_fall when v(pulse)=v(mid) fall=1 td=0.85u
meas tran delayed_fall when v(xmux.delayed)=v(mid) fall=1 td=0.85u
meas tran pulse_rise when v(pulse)=v(mid) rise=1 td=1.05u
meas tran pulse_fall when v(pulse)=v(mid) fall=1 td=1.05u
meas tran test_rise when v(fout)=v(mid) rise=1 td=1.05u
meas tran test_fall when v(fout)=v(mid) fall=1 td=1.05u

* normal mode again, half's edges at 1.4 and 1.6 us, after the select has changed back at 1.3 us
meas tran back_half_rise when v(half)=v(mid) rise=1 td=1.35u
meas tran back_half_fall when v(half)=v(mid) fall=1 td=1.35u
meas tran back_rise when v(fout)=v(mid) rise=1 td=1.35u
meas tran back_fall when v(fout)=v(mid) fall=1 td=1.35u

let normal_rise_delay = (normal_rise - half_rise)*1e9
let normal_fall_delay = (normal_fall - half_fall)*1e9
let test_rise_delay = (test_rise - pulse_rise)*1e9
let test_fall_delay = (test_fall - pulse_fall)*1e9
let back_rise_delay = (back_rise - back_half_rise)*1e9
let back_fall_delay = (back_fall - back_half_fall)*1e9
let normal_skew = abs(normal_rise_delay - normal_fall_delay)
let test_skew = abs(test_rise_delay - test_fall_delay)
let back_skew = abs(back_rise_delay - back_fall_delay)
let larger = (normal_skew + test_skew + abs(normal_skew - test_skew))/2
let skew = (larger + back_skew + abs(larger - back_skew))/2
let retime = (delayed_fall - select_pulse_fall)*1e9
echo "normal_rise_delay_ns = $&normal_rise_delay"
echo "normal_fall_delay_ns = $&normal_fall_delay"
echo "test_rise_delay_ns = $&test_rise_delay"
echo "test_fall_delay_ns = $&test_fall_delay"
echo "back_rise_delay_ns = $&back_rise_delay"
echo "back_fall_delay_ns = $&back_fall_delay"
echo "skew_ns = $&skew"
echo "retime_delay_ns = $&retime"
.endc
.end
