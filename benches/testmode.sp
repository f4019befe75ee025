converter in test mode with the test pad at 2 uA
.include cells/converter.spice
.include benches/fixture.spice
.param iset=2u itest_set=2u supply_start=1 supply_ramp=1n
.param tm_first=0 tm_step=1
vtm tm 0 pwl(0 {vdd*tm_first} {tm_step} {vdd*tm_first} {tm_step+1n} {vdd*(1-tm_first)})
vpor por 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
.save v(fout) v(xdut.pulse) v(xdut.xreset.gate_n)

* pulse width against the switch gate, tm high throughout
.control
set wr_singlescale
set wr_vecnames
alterparam tm_first = 1
reset
tran 3n 5.7u
let gate = v(xdut.xreset.gate_n)
wrdata testmode.dat gate v(fout)

* tm falls at five phases of the third pulse
meas tran third when v(xdut.pulse)=0.9 fall=3
set third = "$&third"
let step = $third - 5n
alterparam tm_step = $&step
reset
tran 3n 5.7u
wrdata phase_0.dat v(fout)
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

* tm rises at the same phases
alterparam tm_first = 0
alterparam tm_step = 1
reset
tran 3n 5.7u
meas tran third when v(xdut.pulse)=0.9 fall=3
set third = "$&third"
let step = $third - 5n
alterparam tm_step = $&step
reset
tran 3n 5.7u
wrdata phase_5.dat v(fout)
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
.endc
.end
