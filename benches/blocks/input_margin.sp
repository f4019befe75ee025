input mirror saturation margins in either phase
* An extracted netlist renumbers its devices, so no mirror device is read by name. Each kind of mirror device
* has a copy of the same size outside the mirror, held by ideal controlled sources at the terminal voltages that
* the mirror's labelled nets give its original, and the margin is that copy's Vds less its Vdsat. The copies
* carry no mismatch of their own and their sizes must follow cells/input_mirror.spice.
vsup vdd 0 {vdd}
iin 0 in 20n
cpin in 0 1p
vswap swap 0 0
xmirror in out swap vdd 0 input_mirror
vout out 0 0.4

* lower devices, gate on in and drain on a or b
ega gcopy 0 in 0 1
eda dcopya 0 xmirror.a 0 1
edb dcopyb 0 xmirror.b 0 1
xcopya dcopya gcopy 0 0 sky130_fd_pr__nfet_01v8_lvt w=10.37 l=9 as=3.007 ad=3.007 ps=21.32 pd=21.32
xcopyb dcopyb gcopy 0 0 sky130_fd_pr__nfet_01v8_lvt w=10.37 l=9 as=3.007 ad=3.007 ps=21.32 pd=21.32

* upper devices, sources on x and y, drains on in and out
esx scopyin 0 xmirror.x 0 1
esy scopyout 0 xmirror.y 0 1
edout dcopyout 0 out 0 1
xcopyin gcopy gcopy scopyin 0 sky130_fd_pr__nfet_01v8_lvt w=184 l=4 as=53.36 ad=53.36 ps=368.58 pd=368.58
xcopyout dcopyout gcopy scopyout 0 sky130_fd_pr__nfet_01v8_lvt w=184 l=4 as=53.36 ad=53.36 ps=368.58 pd=368.58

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
      let ma = v(dcopya) - @m.xcopya.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let mb = v(dcopyb) - @m.xcopyb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let min = v(gcopy) - v(scopyin) - @m.xcopyin.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let mout = v(dcopyout) - v(scopyout) - @m.xcopyout.msky130_fd_pr__nfet_01v8_lvt[vdsat]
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
