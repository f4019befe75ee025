model: mirror ratio in both phases, and leakage into the summing node
vsupply vdd 0 {vdd}
iin 0 in 200n
cpin in 0 1p
vswap swap 0 0
xmirror in out swap vdd 0 input_mirror
vout out 0 0.4

* reset switch open, ramp at the middle of its swing, guard at int_ref
vint int_ref 0 0.4
vramp ramp 0 0.65
vsum sum 0 0.4
xreset sum ramp int_ref 0 0 vdd 0 reset_switch

.control
op
set vhigh = "$&v(vdd)"
foreach current 5n 20n 200n 2u
  foreach phase 0 $vhigh
    alter vswap dc = $phase
    alter iin dc = $current
    op
    let output = -i(vout)
    echo "mirror at $current swap $phase = $&output"
  end
end
let switch = -i(vsum)
echo "switch_draw = $&switch"
.endc
.end
