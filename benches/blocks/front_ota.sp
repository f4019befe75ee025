front_ota open-loop gain, phase, range and current of the integrator OTA
vdd vdd 0 {vdd}
vss vss 0 0
* 2 uA reference sunk through a kit NMOS mirror, as the bias block will
iref vdd nref 2u
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnsink ibias nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
cwire_bias ibias vss 20f
vint int_src 0 0.4
rint int_src int_ref 1k
vin inp int_ref dc 0 ac 1
* the copy of the input current off, so the figures are the OTA's own
xota inp inn out ibias vss vdd vss integrator_ota
* DC feedback through a large L, inn grounded for AC; vshift sets the output level
vshift out outs dc 0
lfb outs inn 1g
cinn inn 0 1
* reset-mode load: ramp wire, comparator gate and MIM bottom plate on out,
* then through the closed switch the sum side with its 650 fF compensation and the mirror drain
cload out vss 40f
rswitch out sumload 400
csum sumload vss 800f
* transconductance: a second copy with its output held at 0.4 V and inn swept
* the input step that gives 2 uA of output sets the C/Gm share of the dead time
vdd_gm vdd_gm 0 {vdd}
xnsink_gm ibias_gm nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xota_gm int_ref inn_gm out_gm ibias_gm vss vdd_gm vss integrator_ota
vinn_gm inn_gm 0 0.4
vout_gm out_gm 0 0.4
.control
set wr_singlescale
dc vinn_gm 0.36 0.42 0.1m
meas dc vin_0 find v(inn_gm) when i(vout_gm)=0
meas dc vin_2u find v(inn_gm) when i(vout_gm)=2u
let input_2u = (vin_0 - vin_2u)*1e3
let gm_2u = 2/input_2u
echo "input_for_2ua_mv = $&input_2u"
echo "gm_at_2ua_ms = $&gm_2u"

* input shift as the output ramps from 0.4 V to 0.9 V, the finite gain's share of C dV
dc vshift 0 0.5 0.01
meas dc inn_low find v(inn) at=0
meas dc inn_high find v(inn) at=0.5
let shift = abs(inn_high - inn_low)*1e6
echo "input_shift_over_ramp_uv = $&shift"
op
let idd = -i(vdd)*1e6
echo "idd_ua = $&idd"
let offset = (v(out) - v(int_ref))*1e3
echo "offset_mv = $&offset"
ac dec 20 1 10g
let gain = vdb(out)
let ph = 180*cph(v(out))/pi
meas ac a0_db find gain at=10
meas ac ugf find frequency when gain=0
meas ac ph_ugf find ph when gain=0
let pm = 180 + ph_ugf
let ugf_mhz = ugf/1e6
echo "a0_db = $&a0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
* gain at the ends of the output range
alter vshift dc = -0.05
ac dec 20 1 10g
meas ac a0_low find vdb(out) at=10
echo "a0_db_at_0v35 = $&a0_low"
alter vshift dc = 0.7
ac dec 20 1 10g
meas ac a0_high find vdb(out) at=10
echo "a0_db_at_1v10 = $&a0_high"
.endc
.end
