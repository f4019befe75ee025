front_switch on-resistance, injection and guarded leakage of the reset switch
vdd vdd 0 {vdd}
vss vss 0 0
vref int_ref 0 0.4
* on-resistance: closed, 10 mV across, common level swept
vpon pon 0 {vdd}
vcm ramp_r 0 0.4
vdiff ramp_r sum_r 0.01
xron sum_r ramp_r int_ref pon vss vdd vss reset_switch
* injection: both sides held at 0.4 V, pulse falls with a 1 ns edge, charge into the sum source
* int_ref has its own source here, which takes the outer gate's charge through the guard
vpulse pinj 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vsum_i sum_i 0 0.4
vramp_i ramp_i 0 0.4
vref_i int_ref_i 0 0.4
xinj sum_i ramp_i int_ref_i pinj vss vdd vss reset_switch
* leakage: open, ramp at the top of its swing, sum 6 mV above int_ref (3 sigma OTA offset)
vsum_l sum_l 0 0.406
vramp_l ramp_l 0 0.9
xleak sum_l ramp_l int_ref vss vss vdd vss reset_switch
* the same with mid at the ramp level, the unguarded case
vsum_b sum_b 0 0.4
xbare sum_b ramp_l ramp_l vss vss vdd vss reset_switch
.control
set wr_singlescale
let rmax = 0
let rmin = 1e9
let rlanding = 0
foreach v 0.4 0.5 0.6 0.7 0.8 0.9
  alter vcm dc = $v
  op
  let r = 0.01/abs(i(vdiff))
  if r > rmax
    let rmax = r
  end
  if r < rmin
    let rmin = r
  end
  if $v < 0.55
    if r > rlanding
      let rlanding = r
    end
  end
  echo "ron_at_$v = $&r"
end
echo "ron_max_ohm = $&rmax"
echo "ron_min_ohm = $&rmin"
echo "ron_landing_ohm = $&rlanding"
op
let ileak = abs(i(vsum_l))*1e12
echo "leak_sum_pa = $&ileak"
let ibare = abs(i(vsum_b))*1e12
echo "leak_unguarded_pa = $&ibare"
tran 5p 60n
meas tran q0 integ i(vsum_i) from=15n to=19n
meas tran q1 integ i(vsum_i) from=19n to=50n
let q_fc = abs(q1 - q0*31/4)*1e15
echo "injection_fc = $&q_fc"
meas tran r0 integ i(vref_i) from=15n to=19n
meas tran r1 integ i(vref_i) from=19n to=50n
let r_fc = abs(r1 - r0*31/4)*1e15
echo "int_ref_charge_fc = $&r_fc"
.endc
.end
