converter transfer at eight input currents from 20 nA to 2 uA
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
set currents = ( 20n 38.66n 74.71n 144.4n 279.1n 539.5n 1.0427u 2u )
set steps = ( 250n 130n 70n 35n 20n 10n 5n 3n )
set stops = ( 430u 222u 116u 61u 32u 17.5u 9.6u 5.7u )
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
