front_reset reset settling of the integrator with its real neighbours
vdd vdd 0 {vdd}
vss vss 0 0
* references and bias through their real source impedances
vint int_src 0 0.4
rint int_src int_ref 1k
vcmp cmp_src 0 0.9
rcmp cmp_src comp_ref 1k
ibias vdd ibias 2u
vpor por_drive 0 pwl(0 {vdd} 200n {vdd} 201n 0)
rpor por_drive por 1k
* input current as a Norton source of 1 TOhm and 1 pF
iin vdd sel 2u
rin vdd sel 1t
cin vdd sel 1p

* leaf blocks wired as in converter.spice, the OTA's inn pin broken out
xmirror sel sum vss vdd vss input_mirror $ swap held low, as no divider runs here
xota int_ref sum ramp ota_bias sel vdd vss integrator_ota
xcap sum ramp integrator_cap
xreset sum ramp int_ref pulse por vdd vss reset_switch
xcomp ramp comp_ref trip comp_bias vdd vss comparator
* the one-shot's own pulse, so the row sees the width that the block gives at each corner
xshot trip por pulse shot_bias vdd vss oneshot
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
save v(sum) v(ramp) v(trip) v(pulse) v(vdd)
tran 50p 950n
meas tran cap_ref find v(ramp) at=199n
meas tran sum_ref0 find v(sum) at=199n
* the first pulse after por, at the first trip
let pulse_share = v(pulse)/v(vdd)
meas tran t_rise when pulse_share=0.5 rise=1 from=300n
meas tran t_fall when pulse_share=0.5 fall=1 from=300n
meas tran ramp_top find v(ramp) at=$&t_rise
meas tran t_sum_back when v(sum)=sum_ref0+0.005 fall=last from=$&t_rise to=950n
meas tran sum_end find v(sum) at=$&t_fall
meas tran ramp_end find v(ramp) at=$&t_fall

* recovery from the fall of pulse until sum stays within 1 mV of where it settles, 40 ns on
* the ramp rises 1 V/us there, which moves sum by well under 0.1 mV through the OTA's gain
let settle_start = t_fall + 40n
let settle_end = t_fall + 45n
meas tran sum_settled avg v(sum) from=$&settle_start to=$&settle_end
let sum_off_mv = abs(v(sum) - sum_settled)*1e3
meas tran t_recovered when sum_off_mv=1 fall=last from=$&t_fall to=$&settle_start
let vc_start_mv = (cap_ref - sum_ref0)*1e3
let vc_end_mv = (ramp_end - sum_end)*1e3
let sum_err_mv = (sum_end - sum_ref0)*1e3
let back_ns = (t_sum_back - t_rise)*1e9
let width_ns = (t_fall - t_rise)*1e9
let recovery_ns = (t_recovered - t_fall)*1e9
echo "ramp_top_v = $&ramp_top"
echo "cap_voltage_after_por_mv = $&vc_start_mv"
echo "cap_voltage_at_pulse_end_mv = $&vc_end_mv"
echo "sum_error_at_pulse_end_mv = $&sum_err_mv"
echo "sum_within_5mv_ns = $&back_ns"
echo "recovery_ns = $&recovery_ns"
echo "pulse_width_ns = $&width_ns"

* sum's level while integrating at 20 nA, 40 ns after por lets the switch open, against the same
* at 2 uA after the first pulse; what the input's copy leaves of I/Gm
alter iin dc = 20n
tran 50p 250n
meas tran sum_low avg v(sum) from=241n to=246n
let level_shift_mv = (sum_low - tran1.sum_settled)*1e3
echo "sum_low_current_v = $&sum_low"
echo "sum_high_current_v = $&tran1.sum_settled"
echo "sum_level_shift_mv = $&level_shift_mv"
.endc
.end
