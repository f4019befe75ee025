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
xota inp inn out ibias vdd vss integrator_ota
* DC feedback through a large L, inn grounded for AC; vshift sets the output level
vshift out outs dc 0
lfb outs inn 1g
cinn inn 0 1
* reset-mode load: ramp wire, comparator gate and MIM bottom plate on out,
* then through the closed switch the sum side with its 650 fF compensation and the mirror drain
cload out vss 40f
rswitch out sumload 400
csum sumload vss 800f
.control
set wr_singlescale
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
