input select off leakage, block alone
vsup vdd 0 {vdd}
* each mode in its own copy, its selected pin held at out's level, so that vout reads only what
* the block adds to out
vtmlow tmlow 0 0
vinlow iinlow 0 0.3
iparklow 0 itestlow 2u
xlow iinlow itestlow tmlow outlow vdd 0 input_select
voutlow outlow 0 0.3
vtmhigh tmhigh 0 {vdd}
vtesthigh itesthigh 0 0.3
iparkhigh 0 iinhigh 2u
xhigh iinhigh itesthigh tmhigh outhigh vdd 0 input_select
vouthigh outhigh 0 0.3
.control
let worst = 0
foreach level 0.15 0.3 0.45 0.6
  alter vinlow dc = $level
  alter voutlow dc = $level
  alter vtesthigh dc = $level
  alter vouthigh dc = $level
  foreach cur 20n 2u
    alter iparklow dc = $cur
    alter iparkhigh dc = $cur
    op
    let low = i(voutlow)*1e12
    let high = i(vouthigh)*1e12
    echo "out $level V, parked pin fed $cur: tm low $&low pA (itest at $&v(itestlow) V), tm high $&high pA (iin at $&v(iinhigh) V)"
    if abs(low) > worst
      let worst = abs(low)
    end
    if abs(high) > worst
      let worst = abs(high)
    end
  end
end
echo "leakage_pa = $&worst"
.endc
.end
