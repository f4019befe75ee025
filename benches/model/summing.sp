model: mirror output and input pin in both phases, and leakage into the summing node
vsupply vdd 0 {vdd}
iin 0 pin 200n
cpin pin 0 1p
rtest test 0 1t
vswap swap 0 0
xselect pin test 0 in vdd 0 input_select
xmirror in out swap vdd 0 input_mirror

* sum where the integrating OTA holds it, its offset above int_ref
* The model bench gives ota_offset from benches/model/ota.sp.
vout out 0 {0.4 + ota_offset}

* reset switch open, ramp at the middle of its swing, guard at int_ref
vint int_ref 0 0.4
vramp ramp 0 0.65
vsum sum 0 {0.4 + ota_offset}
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
    echo "pin at $current swap $phase = $&v(pin)"
  end
end
let switch = -i(vsum)
echo "switch_draw = $&switch"
.endc
.end
