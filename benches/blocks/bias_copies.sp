bias copies against ibias, block alone
vsup vdd 0 {vdd}
iref vdd ibias 2u
xbias ibias ota_bias comp_bias shot_bias vdd 0 bias
vota ota_bias 0 0.3
vcomp comp_bias 0 0.3
vshot shot_bias 0 0.3
.control
let worst = 0
foreach level 0.3 0.5 0.7 0.9 1.1
  alter vota dc = $level
  alter vcomp dc = $level
  alter vshot dc = $level
  op
  let ota = -i(vota)*1e6
  let comp = -i(vcomp)*1e6
  let shot = -i(vshot)*1e6
  echo "pins at $level V: ota $&ota uA, comp $&comp uA, shot $&shot uA, ibias at $&v(ibias) V"
  foreach copy ota comp shot
    let error = 100*abs($copy/2 - 1)
    if error > worst
      let worst = error
    end
  end
end
echo "copy_error_pct = $&worst"
.endc
.end
