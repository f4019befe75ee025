converter in test mode with the test pad at 1 uA and the input at 2 uA
.include cells/converter.spice
.include benches/fixture.spice
.param iset=2u itest_set=1u supply_start=1 supply_ramp=1n
.param tm_first=0 tm_step=1
vtm tm_drive 0 pwl(0 {vdd*tm_first} {tm_step} {vdd*tm_first} {tm_step+1n} {vdd*(1-tm_first)})
vpor por_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vmid mid 0 {vdd/2}
.save v(fout) v(tm) v(mid) v(xdut.pulse) v(xdut.xreset.gate_n) v(xdut.xmux.delayed)

.control
set wr_singlescale
set wr_vecnames

* pulse width against the switch gate and the test-mode period, tm high throughout
alterparam tm_first = 1
reset
tran 3n 5.7u
let gate = v(xdut.xreset.gate_n)
wrdata testmode.dat gate v(fout)
meas tran third when v(xdut.pulse)=v(mid) fall=3
meas tran delayed when v(xdut.xmux.delayed)=v(mid) fall=3
set third = "$&third"
set delayed = "$&delayed"

* tm falls at five phases of the third pulse
let step = $third - 5n
set step = "$&step"
alterparam tm_step = $step
reset
tran 3n 5.7u
wrdata phase_0.dat v(fout)
* the tm pin lags the middle of the driver's 1 ns edge by its RC
meas tran pin when v(tm)=v(mid) fall=1
let lag = pin - $step - 0.5n
set lag = "$&lag"
let step = $third - 0.2n
alterparam tm_step = $&step
reset
tran 3n 5.7u
wrdata phase_1.dat v(fout)
let step = $third + 0.2n
alterparam tm_step = $&step
reset
tran 3n 5.7u
wrdata phase_2.dat v(fout)
let step = $third + 3n
alterparam tm_step = $&step
reset
tran 3n 5.7u
wrdata phase_3.dat v(fout)
let step = $third - 250n
alterparam tm_step = $&step
reset
tran 3n 5.7u
wrdata phase_4.dat v(fout)

* tm falls at the pin within 2 ns of the third fall of the delayed clock, in 0.2 ns steps
let stop = $delayed + 400n
set stop = "$&stop"
set index = 0
foreach file retime_fall_0.dat retime_fall_1.dat retime_fall_2.dat retime_fall_3.dat retime_fall_4.dat retime_fall_5.dat retime_fall_6.dat
+ retime_fall_7.dat retime_fall_8.dat retime_fall_9.dat retime_fall_10.dat retime_fall_11.dat retime_fall_12.dat retime_fall_13.dat
+ retime_fall_14.dat retime_fall_15.dat retime_fall_16.dat retime_fall_17.dat retime_fall_18.dat retime_fall_19.dat retime_fall_20.dat
  let step = $delayed + ($index - 10)*0.2n - $lag - 0.5n
  alterparam tm_step = $&step
  reset
  tran 3n $stop
  wrdata $file v(fout) v(tm) v(xdut.xmux.delayed)
  let index = $index + 1
  set index = "$&index"
end

* the normal-mode period, tm low throughout
alterparam tm_first = 0
alterparam tm_step = 1
reset
tran 3n 5.7u
let gate = v(xdut.xreset.gate_n)
wrdata normal.dat gate
meas tran third when v(xdut.pulse)=v(mid) fall=3
meas tran delayed when v(xdut.xmux.delayed)=v(mid) fall=1
set third = "$&third"
set delayed = "$&delayed"

* tm rises at the same phases of the third pulse
let step = $third - 5n
set step = "$&step"
alterparam tm_step = $step
reset
tran 3n 5.7u
wrdata phase_5.dat v(fout)
meas tran pin when v(tm)=v(mid) rise=1
let lag = pin - $step - 0.5n
set lag = "$&lag"
let step = $third - 0.2n
alterparam tm_step = $&step
reset
tran 3n 5.7u
wrdata phase_6.dat v(fout)
let step = $third + 0.2n
alterparam tm_step = $&step
reset
tran 3n 5.7u
wrdata phase_7.dat v(fout)
let step = $third + 3n
alterparam tm_step = $&step
reset
tran 3n 5.7u
wrdata phase_8.dat v(fout)
let step = $third - 250n
alterparam tm_step = $&step
reset
tran 3n 5.7u
wrdata phase_9.dat v(fout)

* tm rises at the pin within 2 ns of the first fall of the delayed clock, while half is high
let stop = $delayed + 400n
set stop = "$&stop"
set index = 0
foreach file retime_rise_0.dat retime_rise_1.dat retime_rise_2.dat retime_rise_3.dat retime_rise_4.dat retime_rise_5.dat retime_rise_6.dat
+ retime_rise_7.dat retime_rise_8.dat retime_rise_9.dat retime_rise_10.dat retime_rise_11.dat retime_rise_12.dat retime_rise_13.dat
+ retime_rise_14.dat retime_rise_15.dat retime_rise_16.dat retime_rise_17.dat retime_rise_18.dat retime_rise_19.dat retime_rise_20.dat
  let step = $delayed + ($index - 10)*0.2n - $lag - 0.5n
  alterparam tm_step = $&step
  reset
  tran 3n $stop
  wrdata $file v(fout) v(tm) v(xdut.xmux.delayed)
  let index = $index + 1
  set index = "$&index"
end
.endc
.end
