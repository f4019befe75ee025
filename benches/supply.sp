converter supply current at 2 uA
.include cells/converter.spice
.include benches/fixture.spice
.param iset=2u itest_set=0 supply_start=1 supply_ramp=1n
vtm tm_drive 0 0
vpor por_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
.save v(fout) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
tran 3n 5.7u
wrdata supply.dat v(fout) i(vsupply)
.endc
.end
