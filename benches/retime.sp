converter with tm stepping within 2 ns of the fall of the output mux's delayed clock
.include cells/converter.spice
.include benches/fixture.spice
* itest at 2 uA like iin, so that the third delayed fall in test mode comes after three short ramps
.param iset=2u itest_set=2u supply_start=1 supply_ramp=1n
.param tm_step=5.6u
* tm_first is given by the row: 1 steps tm down from test mode, 0 steps it up from normal mode
vtm tm_drive 0 pwl(0 {vdd*tm_first} {tm_step} {vdd*tm_first} {tm_step+1n} {vdd*(1-tm_first)})
vpor por_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vmid mid 0 {vdd/2}
vfirst first 0 {tm_first}
rfirst first 0 1meg
.save v(fout) v(tm) v(mid) v(first) v(xdut.xmux.delayed)

.control
set wr_singlescale
set wr_vecnames

* reference run, tm stepping after the retiming edge
tran 3n 5.7u
* tm falls at the third delayed fall in test mode, and rises at the first in normal mode, both while half is high
let falling = v(first)[0]
if falling > 0.5
  meas tran delayed when v(xdut.xmux.delayed)=v(mid) fall=3
else
  meas tran delayed when v(xdut.xmux.delayed)=v(mid) fall=1
end
* the tm pin lags the middle of the driver's 1 ns edge by its RC
meas tran pin when v(tm)=v(mid) cross=1
let lag = pin - 5.6u - 0.5n
set lag = "$&lag"
set delayed = "$&delayed"
let stop = $delayed + 400n
set stop = "$&stop"

* 23 runs from 2.2 ns before to 2.2 ns after the edge at the pin, in 0.2 ns steps
* A step just before the edge delays it by up to 0.15 ns in the drawn mux, through the master latch
* that follows tm, so the sweep reaches 0.2 ns past the 1.9 ns that the post asks of each side.
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22
  let step = $delayed + ($index - 11)*0.2n - $lag - 0.5n
  alterparam tm_step = $&step
  reset
  tran 3n $stop
  wrdata retime_{$index}.dat v(fout) v(tm) v(xdut.xmux.delayed)
end
.endc
.end
