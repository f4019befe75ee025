stability of the integrator OTA as a unity-gain buffer during reset
vdd vdd 0 {vdd}
vss vss 0 0
* references and bias through their real source impedances
vint int_src 0 0.4
rint int_src int_ref 1k
vcmp cmp_src 0 0.9
rcmp cmp_src comp_ref 1k
ibias vdd ibias 2u
* reset held closed by pulse, por low
vpulse pulse 0 {vdd}
vpor por 0 0
* input current as a Norton source of 1 TOhm and 1 pF
iin vdd sel 2u
rin vdd sel 1t
cin vdd sel 1p

* leaf blocks wired as in converter.spice, the OTA's inn pin broken out
xmirror sel sum vss vdd vss input_mirror $ swap held low, as no divider runs here
xota int_ref inn ramp ota_bias vdd vss integrator_ota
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

* loop broken at inn: DC closed through the inductor, AC driven through the capacitor
lbreak sum inn 1g
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1

.control
set wr_singlescale
op
echo "v_ramp_dc = $&v(ramp)"
echo "v_sum_dc = $&v(sum)"
ac dec 40 10 1g
let loop = -v(sum)/v(inn)
let loop_db = db(loop)
let loop_ph = 180*cph(loop)/pi
meas ac a0_db find loop_db at=100
meas ac ugf find frequency when loop_db=0
meas ac ph_ugf find loop_ph when loop_db=0
let pm = 180 + ph_ugf
let ugf_mhz = ugf/1e6
echo "loop_ugf_mhz = $&ugf_mhz"
echo "loop_a0_db = $&a0_db"
echo "phase_margin_deg = $&pm"
.endc
.end
