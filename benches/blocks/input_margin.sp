input mirror saturation margins in either phase
* The margins read each device's vdsat by its schematic name, so this deck runs on the schematic only.
vsup vdd 0 {vdd}
iin 0 in 20n
cpin in 0 1p
vswap swap 0 0
xmirror in out swap vdd 0 input_mirror
vout out 0 0.4
.control
let mga = 10
let mgb = 10
let mgin = 10
let mgout = 10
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
      let ma = v(xmirror.a) - @m.xmirror.xma.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let mb = v(xmirror.b) - @m.xmirror.xmb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let min = v(in) - v(xmirror.x) - @m.xmirror.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let mout = v(out) - v(xmirror.y) - @m.xmirror.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      echo "i $cur out $vo phase $phase: margin $&ma $&mb $&min $&mout"
      if ma < mga
        let mga = ma
      end
      if mb < mgb
        let mgb = mb
      end
      if min < mgin
        let mgin = min
      end
      if mout < mgout
        let mgout = mout
      end
    end
  end
end
let mgall = min(min(mga, mgb), min(mgin, mgout))

echo "margin_lower_a_v = $&mga"
echo "margin_lower_b_v = $&mgb"
echo "margin_upper_in_v = $&mgin"
echo "margin_upper_out_v = $&mgout"
echo "margin_min_v = $&mgall"
.endc
.end
