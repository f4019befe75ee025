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

.ends
