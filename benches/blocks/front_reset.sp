front_reset reset settling of the integrator with its real neighbours
vdd vdd 0 {vdd}
vss vss 0 0
* references and bias through their real source impedances
vint int_src 0 0.4
rint int_src int_ref 1k
vcmp cmp_src 0 0.9
rcmp cmp_src comp_ref 1k
ibias vdd ibias 2u
* por, then one reset pulse of 12 ns, shorter than any the one-shot gives now
vpulse pulse 0 pwl(0 0 700n 0 701n {vdd} 713n {vdd} 714n 0)
vpor por_drive 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rpor por_drive por 1k
* input current as a Norton source of 1 TOhm and 1 pF
iin vdd sel 2u
rin vdd sel 1t
cin vdd sel 1p

* leaf blocks wired as in converter.spice, the OTA's inn pin broken out
xmirror sel sum vss vdd vss input_mirror $ swap held low, as no divider runs here
xota int_ref sum ramp ota_bias vdd vss integrator_ota
xcap sum ramp integrator_cap
xreset sum ramp int_ref pulse por vdd vss reset_switch
xcomp ramp comp_ref trip comp_bias vdd vss comparator
xbias ibias ota_bias comp_bias shot_bias vdd vss bias

* wire loads as in converter.spice
cwire_sel sel vss 15f
cwire_sum sum vss 6f
cwire_ramp ramp vss 12f
cwire_trip trip vss 5f
cwire_pulse pulse vss 15f
cwire_ota_bias ota_bias vss 20f
cwire_comp_bias comp_bias vss 20f
cwire_shot_bias shot_bias vss 20f


.control
set wr_singlescale
save v(sum) v(ramp) v(trip)
tran 50p 760n
meas tran sum_ref find v(sum) at=699n
meas tran cap_ref find v(ramp) at=199n
meas tran sum_ref0 find v(sum) at=199n
meas tran ramp_top find v(ramp) at=700n
meas tran t_sum_back when v(sum)=sum_ref0+0.005 fall=last from=701n to=760n
meas tran sum_end find v(sum) at=713n
meas tran ramp_end find v(ramp) at=713n
let vc_start_mv = (cap_ref - sum_ref0)*1e3
let vc_end_mv = (ramp_end - sum_end)*1e3
let sum_err_mv = (sum_end - sum_ref0)*1e3
let back_ns = (t_sum_back - 701n)*1e9
echo "ramp_top_v = $&ramp_top"
echo "cap_voltage_after_por_mv = $&vc_start_mv"
echo "cap_voltage_at_pulse_end_mv = $&vc_end_mv"
echo "sum_error_at_pulse_end_mv = $&sum_err_mv"
echo "sum_within_5mv_ns = $&back_ns"
.endc
.end
