converter model for the counter's bench, its fout and por recorded for Icarus
.include case.sp
.param vdd=1.8

vsupply vdd 0 {vdd}
vint int_source 0 0.4
rint int_source int_ref 1k
vcomp comp_source 0 0.9
rcomp comp_source comp_ref 1k
vtm tm 0 0
ibias_source 0 bias_source dc 2u
rbias bias_source 0 1t
cbias bias_source 0 1p
vbias_pin bias_source ibias 0
vtest_pin itest 0 0

* replica as a 1 TOhm, 1 pF Norton source that goes idle from idle_start to idle_end
isource 0 source pwl(0 {iload} {idle_start} {iload} {idle_start+1u} 0 {idle_end} 0 {idle_end+1u} {iload})
rsource source 0 1t
csource source 0 1p
vpin source iin 0

* por high from power-on, released at 10.05 us between clock edges, and pulsed again from reset_start to reset_end
vpor por 0 pwl(0 {vdd} 10u {vdd} 10.1u 0 {reset_start} 0 {reset_start+0.1u} {vdd} {reset_end} {vdd} {reset_end+0.1u} 0)

* the model's card at tt, as the model bench writes it
.include converter_tt.spice
nconverter vdd 0 iin itest tm int_ref comp_ref ibias por fout converter_card
cload fout 0 1p

.save v(fout) v(por)
.control
set filetype=binary
run
write analog.raw v(fout) v(por)
* rising edges of fout while por is low, counted on the analog side
let high = (v(fout) gt 0.9) * (v(por) lt 0.9)
let points = length(high)
let rising = pos(high[1,points-1] - high[0,points-2])
let analog_edges = mean(rising) * (points - 1)
echo "analog_edges $&analog_edges"
.endc
.end
