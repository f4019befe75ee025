converter transfer at eight input currents from 20 nA to 2 uA
.include cells/converter.spice
.include benches/fixture.spice
.param iset=20n itest_set=0 supply_start=1 supply_ramp=1n
vtm tm 0 0
vpor por 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
.save v(fout) i(vpin)

* each run lasts por plus 8.5 nominal half periods, so four rising edges of fout
* fall inside it even with the capacitor 15% high
.control
set wr_singlescale
set wr_vecnames
alterparam iset = 20n
reset
tran 250n 430u
wrdata point_0.dat v(fout) i(vpin)

alterparam iset = 38.66n
reset
tran 130n 222u
wrdata point_1.dat v(fout) i(vpin)

alterparam iset = 74.71n
reset
tran 70n 116u
wrdata point_2.dat v(fout) i(vpin)

alterparam iset = 144.4n
reset
tran 35n 61u
wrdata point_3.dat v(fout) i(vpin)

alterparam iset = 279.1n
reset
tran 20n 32u
wrdata point_4.dat v(fout) i(vpin)

alterparam iset = 539.5n
reset
tran 10n 17.5u
wrdata point_5.dat v(fout) i(vpin)

alterparam iset = 1.0427u
reset
tran 5n 9.6u
wrdata point_6.dat v(fout) i(vpin)

alterparam iset = 2u
reset
tran 3n 5.7u
wrdata point_7.dat v(fout) i(vpin)
.endc
.end
