converter with tm stepping at phases around the third pulse, the test pad and the input at 2 uA
.include cells/converter.spice
.include benches/fixture.spice
.param iset=2u itest_set=2u supply_start=1 supply_ramp=1n
.param tm_first=0 tm_step=1
vtm tm_drive 0 pwl(0 {vdd*tm_first} {tm_step} {vdd*tm_first} {tm_step+1n} {vdd*(1-tm_first)})
vpor por_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
vmid mid 0 {vdd/2}
.save v(fout) v(mid) v(xdut.pulse)

.control
set wr_singlescale
set wr_vecnames

* the third pulse with tm held, then tm moved at five phases of it, falling from test mode
* into phase tables 0 to 4 and rising from normal mode into 5 to 9
set offsets = ( -5n -0.2n 0.2n 3n -250n )
foreach first 1 0
  alterparam tm_first = $first
  alterparam tm_step = 1
  reset
  tran 3n 4u
  meas tran third when v(xdut.pulse)=v(mid) fall=3
  set third = "$&third"
  * each run ends 1.5 us after the third pulse, past the select's change and the next toggle of half
  let stop = third + 1.5u
  set stop = "$&stop"
  foreach i 1 2 3 4 5
    let phase = $i - 1 + 5*(1 - $first)
    set phase = "$&phase"
    let step = $third + $offsets[$i]
    alterparam tm_step = $&step
    reset
    tran 3n $stop
    wrdata phase_{$phase}.dat v(fout)
  end
end
.endc
.end
