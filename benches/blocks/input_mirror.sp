input mirror ratio in each phase and swapped, exchange charge, input range and switch drop
* trapezoidal integration rings on i(vout) by 0.4% at 2 uA, which swamps the exchange charge
.options method=gear
vsup vdd 0 {vdd}
iin 0 in 20n
cpin in 0 1p
* swap driven as the divider's state would be, edges of 0.2 ns, exchanges at 10 us and 140 us in the transient
vswap swap 0 dc 0 pwl(0 0 10u 0 10.0002u {vdd} 140u {vdd} 140.0002u 0)
xmirror in out swap vdd 0 input_mirror
vout out 0 0.4
.control
let ratio_0 = 1
let ratio_1 = 1
let window = 0
let charge_20n = 0
let charge_2u = 0
let gapmin = 100
let swerrlo = 0
let swlowout_lo = 0
let swlowout_hi = 0
let swerrhi = 0
let swmin = 100
let swmax = -100
let aerrlo = 0
let berrlo = 0
let aerrhi = 0
let berrhi = 0
let vinmin = 10
let vinmax = 0
let dropmax = 0
op
set vhigh = "$&v(vdd)"
foreach cur 20n 60n 200n 600n 2u
  alter iin dc = $cur
  foreach vo 0.3 0.4
    alter vout dc = $vo
    foreach phase 0 1
      if $phase = 0
        alter vswap dc = 0
      else
        alter vswap dc = $vhigh
      end
      op
      let ratio_{$phase} = -i(vout)/$cur
      if $phase = 0
        let drop = max(abs(v(xmirror.x) - v(xmirror.a)), abs(v(xmirror.y) - v(xmirror.b)))
      else
        let drop = max(abs(v(xmirror.y) - v(xmirror.a)), abs(v(xmirror.x) - v(xmirror.b)))
      end
      let err = 100*(ratio_{$phase} - 1)
      echo "i $cur out $vo phase $phase: error $&err %, in $&v(in), drop $&drop"
      if v(in) < vinmin
        let vinmin = v(in)
      end
      if v(in) > vinmax
        let vinmax = v(in)
      end
      if $cur = 2u
        if drop > dropmax
          let dropmax = drop
        end
      end
    end
    * one fout period holds a ramp in each phase, so the period follows the mean of 1/ratio
    let swerr = 100*(2/(1/ratio_0 + 1/ratio_1) - 1)
    let aerr = 100*(ratio_0 - 1)
    let berr = 100*(ratio_1 - 1)
    echo "i $cur out $vo: swapped error $&swerr %"
    * ratios at 0.4 V, where the OTA holds sum, and at 0.3 V for reference
    if $vo = 0.4
      if swerr < swmin
        let swmin = swerr
      end
      if swerr > swmax
        let swmax = swerr
      end
      if $cur = 20n
        let swerrlo = swerr
        let aerrlo = aerr
        let berrlo = berr
      end
      if $cur = 2u
        let swerrhi = swerr
        let aerrhi = aerr
        let berrhi = berr
      end
    else
      if $cur = 20n
        let swlowout_lo = swerr
      end
      if $cur = 2u
        let swlowout_hi = swerr
      end
    end
  end
end
* exchange charge, output at 0.4 V
* Each exchange is measured against the settled currents before and after it. Under mismatch the gate node
* then resettles to the other input device and moves equal and opposite charge at the two exchanges of a
* period, so their mean is the charge that a period keeps.
alter vout dc = 0.4
alter vswap dc = 0
foreach cur 20n 2u
  alter iin dc = $cur
  if $cur = 20n
    let window = 120u
  else
    let window = 3u
  end
  tran 10n 270u
  let iout = -i(vout)
  let qsum = 0
  foreach edge 10u 140u
    let t0 = $edge - window/20
    let t1 = $edge + window
    let tlate = $edge + 0.9*window
    meas tran ipre avg iout from=$&t0 to=$edge
    meas tran ipost avg iout from=$&tlate to=$&t1
    meas tran qall integ iout from=$&t0 to=$&t1
    let q = qall - ipre*($edge - t0) - ipost*(t1 - $edge)
    let qfc = q*1e15
    echo "i $cur exchange at $edge: charge $&qfc fC, current before $&ipre after $&ipost"
    let qsum = qsum + qfc
  end
  let charge_{$cur} = abs(qsum/2)
  * gap between one phase falling through 0.4 V and the other rising through it
  meas tran tfalla when v(xmirror.phase_a)=0.4 fall=1
  meas tran triseb when v(xmirror.phase_b)=0.4 rise=1
  meas tran tfallb when v(xmirror.phase_b)=0.4 fall=1
  meas tran trisea when v(xmirror.phase_a)=0.4 rise=1
  let gap = min(triseb - tfalla, trisea - tfallb)*1e9
  if gap < gapmin
    let gapmin = gap
  end
end
let swchange = swmax - swmin
let dropmv = dropmax*1e3

echo "swapped_error_20n_pct = $&swerrlo"
echo "swapped_error_2u_pct = $&swerrhi"
echo "swapped_error_20n_out_0v3_pct = $&swlowout_lo"
echo "swapped_error_2u_out_0v3_pct = $&swlowout_hi"
echo "swapped_change_pct = $&swchange"
echo "phase_a_error_20n_pct = $&aerrlo"
echo "phase_b_error_20n_pct = $&berrlo"
echo "phase_a_error_2u_pct = $&aerrhi"
echo "phase_b_error_2u_pct = $&berrhi"
echo "exchange_charge_20n_fc = $&charge_20n"
echo "exchange_charge_2u_fc = $&charge_2u"
echo "phase_gap_ns = $&gapmin"
echo "input_min_v = $&vinmin"
echo "input_max_v = $&vinmax"
echo "switch_drop_2u_mv = $&dropmv"
.endc
.end
