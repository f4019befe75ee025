noise of the input path and the integrator during integration, referred to the input current
vdd vdd 0 {vdd}
vss vss 0 0
* references through 1 kOhm, bias and input as 1 TOhm, 1 pF Norton sources
vint int_src 0 0.4
rint int_src int_ref 1k
vcmp cmp_src 0 0.9
rcmp cmp_src comp_ref 1k
ibias_source 0 bias_source dc 2u
rbias bias_source 0 1t
cbias bias_source 0 1p
vbias_pin bias_source ibias 0
isource 0 source dc 20n ac 1
rsource source 0 1t
csource source 0 1p
vpin source iin 0
rtest itest 0 1t
ctest itest 0 1p
vtm tm 0 0
vpulse pulse 0 0
vpor por 0 0
vswap swap 0 0

* leaf blocks wired as in converter.spice, switch open, one phase of the mirror
xselect iin itest tm sel vdd vss input_select
xmirror sel sum swap vdd vss input_mirror
xota int_ref sum ramp ota_bias sel vdd vss integrator_ota
xcap sum ramp integrator_cap
xreset sum ramp int_ref pulse por vdd vss reset_switch
xcomp ramp comp_ref trip comp_bias vdd vss comparator
xbias ibias ota_bias comp_bias shot_bias vdd vss bias

* wire loads as in converter.spice
cwire_sel sel vss 15f
cwire_sum sum vss 6f
cwire_ramp ramp vss 12f
cwire_trip trip vss 5f
cwire_ota_bias ota_bias vss 20f
cwire_comp_bias comp_bias vss 20f
cwire_shot_bias shot_bias vss 20f

* With the switch open the integrator has no DC path, so ramp is held 0.25 V above sum through
* 1e15 H. Its admittance falls below that of the 2 pF capacitor above 3.6 mHz, under the 0.1 Hz
* where the analysis starts, so the OTA's noise is referred through the capacitor alone.
lhold ramp hold_source 1e15
vhold hold_source sum dc 0.25

* A summary interval keeps every device's contribution in the noise plot. With an interval
* of 100, ngspice-45 wrote a spectrum of a single point.
.control
set filetype = ascii
foreach current 20n 200n 2u
  alter isource dc = $current
  noise v(ramp) isource dec 10 0.1 10meg 1
  setplot previous
  write noise_{$current}.raw all
  destroy all
end
.endc
.end
