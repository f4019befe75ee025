converter at 20 nA against the line through 200 nA and 2 uA
.include cells/converter.spice
.include benches/fixture.spice
.param iset=20n itest_set=0 supply_start=1 supply_ramp=1n
vtm tm_drive 0 0
vpor por_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
.save v(fout) i(vpin)

* Each run stops at the second rising edge of fout, the last that the post reads, and its
* tran stop time is only a bound for a run that never gets there. ngspice logs each stop as
* "Too many iterations without convergence" and "simulation interrupted".
.control
set wr_singlescale
set wr_vecnames
set currents = ( 20n 200n 2u )
set steps = ( 250n 25n 3n )
set stops = ( 430u 44u 5.7u )
let index = 0
foreach current $currents
  set point = $&index
  let index = index + 1
  set i = $&index
  alterparam iset = $current
  reset
  stop when v(fout) > 1
  tran $steps[$i] $stops[$i]
  delete all
  stop when v(fout) < 0.5
  resume
  delete all
  stop when v(fout) > 1
  resume
  delete all
  wrdata point_{$point}.dat v(fout) i(vpin)
end
.endc
.end
