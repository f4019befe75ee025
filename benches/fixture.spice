* supply and references through 1 kOhm
vsupply vdd 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
vint int_source 0 0.4
rint int_source int_ref 1k
vcomp comp_source 0 0.9
rcomp comp_source comp_ref 1k

* replica and test pad as 1 TOhm, 1 pF Norton sources, measured at the pins
isource 0 source dc {iset}
rsource source 0 1t
csource source 0 1p
vpin source iin 0
itest_source 0 test_source dc {itest_set}
rtest test_source 0 1t
ctest test_source 0 1p
vtest_pin test_source itest 0

* bias reference
ibias_source 0 bias_source dc 2u
rbias bias_source 0 1t
cbias bias_source 0 1p
vbias_pin bias_source ibias 0

xdut vdd 0 iin itest tm int_ref comp_ref ibias por fout converter
cload fout 0 1p

* por and tm from logic drivers of 1 kOhm, the decks giving their edges
rpor por_drive por 1k
rtm tm_drive tm 1k
