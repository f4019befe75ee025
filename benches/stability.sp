stability of the integrator loop in reset (OTA as a unity-gain buffer) and during integration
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
isource vdd sel dc 2u
rsource vdd sel 1t
csource vdd sel 1p
vpulse pulse 0 {vdd}
vpor por_drive 0 0
rpor por_drive por 1k

* leaf blocks wired as in converter.spice, the OTA's inn pin behind the probe
xmirror sel sum vss vdd vss input_mirror $ swap held low, as no divider runs here
xota int_ref inn ramp ota_bias sel vdd vss integrator_ota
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

* loop probe between sum and the OTA's inverting input, with voltage and current injection.
* The loop is not broken, so the pair's gate stays on sum. The loop gain follows from both
* injections (Middlebrook's double injection), which holds for a bilateral probe point.
vprobe sum inn dc 0 ac 0
iprobe 0 inn dc 0 ac 0

* with the switch open the integrator has no DC path, so ramp is held 0.25 V above sum through 1 GH.
* rhold cuts that path in reset and is shorted for integration.
lhold ramp hold_source 1g
vhold hold_source hold_sink dc 0.25
rhold hold_sink sum 1t

.control
set wr_singlescale
set integration_margin = 1000
foreach case 0 1 2
  if $case = 0
    set name = reset
  end
  if $case = 1
    set name = integration_2u
    alter vpulse dc = 0
    alter rhold = 1m
  end
  if $case = 2
    set name = integration_20n
    alter isource dc = 20n
  end
  op
  echo "{$name}_sum_v = $&v(sum)"
  echo "{$name}_ramp_v = $&v(ramp)"

  * voltage injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 10 1g
  let tv = -v(sum)/v(inn)
  set voltage_plot = $curplot

  * current injection
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 10 1g
  let tv = {$voltage_plot}.tv
  let ti = -i(vprobe)/(i(vprobe) + 1)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180*cph(loop)/pi
  meas ac a0_db find loop_db at=100
  meas ac ugf find frequency when loop_db=0
  meas ac ph_ugf find loop_ph when loop_db=0
  let pm = 180 + ph_ugf
  let ugf_mhz = ugf/1e6
  echo "{$name}_ugf_mhz = $&ugf_mhz"
  echo "{$name}_a0_db = $&a0_db"
  echo "{$name}_phase_margin_deg = $&pm"
  if $case = 0
    echo "phase_margin_deg = $&pm"
  else
    if pm < $integration_margin
      set integration_margin = "$&pm"
    end
  end
end
echo "integration_phase_margin_deg = $integration_margin"
.endc
.end
