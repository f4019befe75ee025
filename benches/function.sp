converter from power-on at 200 nA
.include cells/converter.spice
.include benches/fixture.spice
.param iset=200n itest_set=0 supply_start=1 supply_ramp=1n
vtm tm_drive 0 0
vpor por_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
.save v(fout) i(vpin)

* two fout periods to settle and five to time, 15 nominal half periods and margin
.control
set wr_singlescale
set wr_vecnames
tran 25n 95u
wrdata point_0.dat v(fout) i(vpin)
.endc
.end
