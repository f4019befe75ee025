converter at 200 nA and 2 uA for dead time and gain
.include cells/converter.spice
.include benches/fixture.spice
.param iset=200n itest_set=0 supply_start=1 supply_ramp=1n
vtm tm 0 0
vpor por 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
.save v(fout) i(vpin)

.control
set wr_singlescale
set wr_vecnames
alterparam iset = 200n
reset
tran 25n 44u
wrdata point_0.dat v(fout) i(vpin)

alterparam iset = 2u
reset
tran 3n 5.7u
wrdata point_1.dat v(fout) i(vpin)
.endc
.end
