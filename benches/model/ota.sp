model: offset of the integrator OTA as a buffer, and its input for 2 uA of output
vdd vdd 0 {vdd}
vss vss 0 0
* bias as in front_ota, 2 uA sunk through a kit NMOS mirror
iref vdd nref 2u
xnref nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnsink ibias nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
vint int_src 0 0.4
rint int_src int_ref 1k

* buffer, as while the reset switch is closed
xbuffer int_ref out out ibias vss vdd vss integrator_ota

* output held at 0.4 V and the inverting input swept, the copy gated by a mirror of the input
icopy vdd copy 2u
xmirror copy mirror_out vss vdd vss input_mirror
vmirror_out mirror_out 0 0.4
xnsink_gm ibias_gm nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgm int_ref inn_gm out_gm ibias_gm copy vdd vss integrator_ota
vinn_gm inn_gm 0 0.4
vout_gm out_gm 0 0.4
.control
op
let offset = (v(out) - v(int_ref))*1e3
echo "offset_mv = $&offset"
* no output current with no input, then 2 uA of output with the input's copy at 2 uA
alter icopy dc = 0
dc vinn_gm 0.37 0.41 0.5m
meas dc vin_0 find v(inn_gm) when i(vout_gm)=0
alter icopy dc = 2u
dc vinn_gm 0.37 0.41 0.5m
meas dc vin_2u find v(inn_gm) when i(vout_gm)=2u
let vin_0 = dc1.vin_0
let input_2u = (vin_0 - vin_2u)*1e3
echo "input_for_2ua_mv = $&input_2u"
.endc
.end
