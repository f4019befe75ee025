converter with tm stepping at phases around the third pulse, the test pad at 1 uA and the input at 2 uA
.include cells/converter.spice
.include benches/fixture.spice
.param iset=2u itest_set=1u supply_start=1 supply_ramp=1n
.param tm_first=0 tm_step=1
vtm tm_drive 0 pwl(0 {vdd*tm_first} {tm_step} {vdd*tm_first} {tm_step+1n} {vdd*(1-tm_first)})
vpor por_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vmid mid 0 {vdd/2}
.save v(fout) v(mid) v(xdut.pulse)

.control
set wr_singlescale
set wr_vecnames

* the third pulse in test mode, tm high throughout
alterparam tm_first = 1
reset
tran 3n 5.7u
meas tran third when v(xdut.pulse)=v(mid) fall=3
set third = "$&third"

* tm falls at five phases of the third pulse
let step = $third - 5n
set step = "$&step"
alterparam tm_step = $step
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

* the third pulse in normal mode, tm low throughout
alterparam tm_first = 0
alterparam tm_step = 1
reset
tran 3n 5.7u
meas tran third when v(xdut.pulse)=v(mid) fall=3
set third = "$&third"

* tm rises at the same phases of the third pulse
let step = $third - 5n
set step = "$&step"
alterparam tm_step = $step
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
