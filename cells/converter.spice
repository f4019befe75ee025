.subckt converter vdd vss iin itest tm int_ref comp_ref ibias por fout

* input path
xselect iin itest tm sel vdd vss input_select
xmirror sel sum half vdd vss input_mirror

* integrator
xota int_ref sum ramp ota_bias sel vdd vss integrator_ota
xcap sum ramp integrator_cap
xreset sum ramp int_ref pulse por vdd vss reset_switch

* trip and reset timing
xcomp ramp comp_ref trip comp_bias vdd vss comparator
xshot trip por pulse shot_bias vdd vss oneshot

* output
xdivider pulse por half vdd vss divider
xmux pulse half tm por fout vdd vss output_mux

xbias ibias ota_bias comp_bias shot_bias vdd vss bias

* estimated wire loads, 0.1 fF/um of met1/met2 over field
* sel 150 um from the pad side, sum 60 um (kept short), ramp 120 um to the comparator
* pulse 150 um to switch, divider and mux, bias lines 200 um each
cwire_sel sel vss 15f
cwire_sum sum vss 6f
cwire_ramp ramp vss 12f
cwire_trip trip vss 5f
cwire_pulse pulse vss 15f
cwire_half half vss 5f
cwire_ota_bias ota_bias vss 20f
cwire_comp_bias comp_bias vss 20f
cwire_shot_bias shot_bias vss 20f
.ends
