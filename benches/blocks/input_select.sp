input select drop, park level and off leakage
vsup vdd 0 {vdd}
* tm from a logic driver of 1 kOhm
vtm tm_drive 0 0
rtm tm_drive tm 1k
* drop: both pins fed by current, sel loaded by the mirror
iin 0 iin 2u
itest 0 itest 2u
xselect iin itest tm sel vdd 0 input_select
csel sel 0 15f
* mirror swap held low, as no divider runs here
xmirror sel sum 0 vdd 0 input_mirror
vsum sum 0 0.4
* leakage: the selected pin forced to the out level, so only leakage reaches vout
vlin lin 0 0.3
ilpark 0 ltest 2u
xleakin lin ltest tm lout vdd 0 input_select
vlout lout 0 0.3
vltest ltest2 0 0.3
ilpark2 0 lin2 2u
xleaktest lin2 ltest2 tm lout2 vdd 0 input_select
vlout2 lout2 0 0.3
.control
let dropmax = 0
let pinmax = 0
let pinmin = 10
let parkmin = 10
let parkmax = 0
let leakmax = 0
foreach mode 0 1.8
  alter vtm dc = $mode
  foreach cur 20n 2u
    alter iin dc = $cur
    alter itest dc = $cur
    op
    if $mode = 0
      let pin = v(iin)
      let park = v(itest)
    else
      let pin = v(itest)
      let park = v(iin)
    end
    let drop = pin - v(sel)
    echo "tm $mode, $cur: pin $&pin V, drop $&drop V, parked pin $&park V"
    if drop > dropmax
      let dropmax = drop
    end
    if pin > pinmax
      let pinmax = pin
    end
    if pin < pinmin
      let pinmin = pin
    end
    if park > parkmax
      let parkmax = park
    end
    if park < parkmin
      let parkmin = park
    end
  end
end
alter vtm dc = 0
foreach mode 0 1.8
  alter vtm dc = $mode
  foreach vlevel 0.15 0.6
    alter vlin dc = $vlevel
    alter vlout dc = $vlevel
    alter vltest dc = $vlevel
    alter vlout2 dc = $vlevel
    foreach cur 20n 2u
      alter ilpark dc = $cur
      alter ilpark2 dc = $cur
      op
      if $mode = 0
        let leak = abs(i(vlout))*1e12
      else
        let leak = abs(i(vlout2))*1e12
      end
      echo "tm $mode, out $vlevel V, parked $cur: leakage $&leak pA"
      if leak > leakmax
        let leakmax = leak
      end
    end
  end
end
let dropmv = dropmax*1000
echo "drop_mv = $&dropmv"
echo "pin_min_v = $&pinmin"
echo "pin_max_v = $&pinmax"
echo "park_min_v = $&parkmin"
echo "park_max_v = $&parkmax"
echo "leakage_pa = $&leakmax"
.endc
.end
