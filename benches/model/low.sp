converter at 60, 20, 10 and 5 nA, one settled period each
.include cells/converter.spice
.include benches/fixture.spice
.param iset=20n itest_set=0 supply_start=1 supply_ramp=1n
vtm tm_drive 0 0
vpor por_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
.save v(fout) i(vpin)

* The mirror starts from its operating point at the input, and the first whole period of fout,
* the second and third ramps, already repeats the later ones to 1e-6 at tt. Each run stops at
* the second rising edge of fout, and its stop time, three ramps of the largest C dV (ss_cold)
* with the input less 10%, is only a bound for a run that never gets there.
.control
set wr_singlescale
set wr_vecnames
set currents = ( 60n 20n 10n 5n )
set steps = ( 330n 1u 2u 4u )
set stops = ( 65u 195u 385u 765u )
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
