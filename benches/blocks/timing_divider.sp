divider alone on 5 ns clock pulses, cleared from either state, loaded as half is in the converter

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

* clr from a logic driver of 1 kOhm with 1 ns edges, high at the start and again while q is high
vclr clr_drive 0 pwl(0 {vdd} 0.45u {vdd} 0.451u 0 2.55u 0 2.551u {vdd} 2.75u {vdd} 2.751u 0)
rclr clr_drive clr 1k

* 30 pulses of 5 ns with 0.5 ns edges every 100 ns from 0.1 us, four and two of them under clr
vclock clk 0 pulse(0 {vdd} 0.1u 0.5n 0.5n 4.5n 100n)

xdut clk clr q vdd 0 divider

* half drives the mirror's swap inverter and nor and the mux's and-or-invert, here as their gates, and 5 fF of wire
xpswap swap_n q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnswap swap_n q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpnora nora q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnnora nora q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpmux mux q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xnmux mux q 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
cwire q 0 5f

.tran 0.1n 3.05u

.control
run

* q and clr 2 ns before each pulse and 40 ns after its start, from samples 0.1 ns apart
* q must fall or stay low while clr is high, toggle across each pulse after it and hold between
* pulses. A sample whose change from the one before differs from that is a miss.
linearize v(q) v(clr) v(mid)
let level = v(mid)[0]
let expected = 0
let high = 0
let misses = 0
let index = 0
repeat 30
  let start = 0.1u*(index + 1)
  let sample = 0
  repeat 2
    let point = floor((start - 2n + 42n*sample)/0.1n + 0.5)
    let was = high
    let high = v(q)[point] gt level
    let expected_was = expected
    if v(clr)[point] gt level
      let expected = 0
    else
      if sample eq 1
        let expected = 1 - expected
      end
    end
    let misses = misses + ((high ne was) ne (expected ne expected_was))
    let sample = sample + 1
  end
  let index = index + 1
end
let pulses = 30
echo "pulses = $&pulses"
echo "misses = $&misses"
set missed = $&misses

* clock to q on the first two pulses after clr, where none was missed
setplot tran1
if $missed eq 0
  meas tran clock_rise1 when v(clk)=v(mid) rise=5
  meas tran clock_rise2 when v(clk)=v(mid) rise=6
  meas tran q_rise when v(q)=v(mid) rise=1 td=0.45u
  meas tran q_fall when v(q)=v(mid) fall=1 td=0.45u
  let rise_delay = (q_rise - clock_rise1)*1e9
  let fall_delay = (q_fall - clock_rise2)*1e9
  echo "clock_to_q_rise_ns = $&rise_delay"
  echo "clock_to_q_fall_ns = $&fall_delay"
end
.endc
.end
