converter in test mode with the test pad at 1 uA and the input at 2 uA, and in normal mode
.include cells/converter.spice
.include benches/fixture.spice
.param iset=2u itest_set=1u supply_start=1 supply_ramp=1n
.param tm_first=0 tm_step=1
vtm tm_drive 0 pwl(0 {vdd*tm_first} {tm_step} {vdd*tm_first} {tm_step+1n} {vdd*(1-tm_first)})
vpor por_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
.save v(fout) v(xdut.xreset.gate_n)

.control
set wr_singlescale
set wr_vecnames

* pulse width against the switch gate and the test-mode period, tm high throughout
alterparam tm_first = 1
reset
tran 3n 5.7u
let gate = v(xdut.xreset.gate_n)
wrdata testmode.dat gate v(fout)

* the normal-mode period, tm low throughout
alterparam tm_first = 0
alterparam tm_step = 1
reset
tran 3n 5.7u
let gate = v(xdut.xreset.gate_n)
wrdata normal.dat gate
.endc
.end
