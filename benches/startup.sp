converter start-up after a supply ramp at 200 nA
.include cells/converter.spice
.include benches/fixture.spice
.param iset=200n itest_set=0 supply_start=0 supply_ramp=10u
vtm tm_drive 0 0
vpor por_drive 0 pwl(0 0 10u {vdd} 12u {vdd} 12.001u 0)
.save v(fout) v(por)

.control
set wr_singlescale
set wr_vecnames
tran 25n 40u
wrdata startup.dat v(por) v(fout)
.endc
.end
