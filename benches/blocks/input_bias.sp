bias block copies of ibias
vsup vdd 0 {vdd}
iref vdd ibias 2u
xbias ibias ota_bias comp_bias shot_bias vdd 0 bias
vota ota_bias 0 1.0
vcomp comp_bias 0 1.0
vshot shot_bias 0 1.0
.control
let worst = 0
let lo = 10
let hi = 0
foreach vpin 1.0 1.15 1.3
  alter vota dc = $vpin
  alter vcomp dc = $vpin
  alter vshot dc = $vpin
  op
  let iota = -i(vota)*1e6
  let icomp = -i(vcomp)*1e6
  let ishot = -i(vshot)*1e6
  echo "pin $vpin V: ota $&iota uA, comp $&icomp uA, shot $&ishot uA, ibias pin $&v(ibias) V"
  foreach k iota icomp ishot
    if $k < lo
      let lo = $k
    end
    if $k > hi
      let hi = $k
    end
  end
  let itotal = 2 + iota + icomp + ishot
end
let err = 100*max(abs(hi/2 - 1), abs(lo/2 - 1))
echo "copy_min_ua = $&lo"
echo "copy_max_ua = $&hi"
echo "copy_error_pct = $&err"
echo "ibias_pin_v = $&v(ibias)"
echo "total_ua = $&itotal"
.endc
.end
