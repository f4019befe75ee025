input mirror ratio, headroom and input range
vsup vdd 0 {vdd}
iin 0 in 20n
cpin in 0 1p
xmirror in out vdd 0 input_mirror
vout out 0 0.3
.control
let errlo = 0
let errhi = 0
let emin = 100
let emax = -100
let vinmin = 10
let vinmax = 0
let m1 = 10
let m2 = 10
let m3 = 10
let m4 = 10
foreach cur 20n 60n 200n 600n 2u
  alter iin dc = $cur
  foreach vo 0.3 0.4
    alter vout dc = $vo
    op
    let err = 100*(-i(vout)/$cur - 1)
    let vds1 = v(xmirror.x)
    let vds2 = v(in) - v(xmirror.x)
    let vds3 = v(xmirror.y)
    let vds4 = v(out) - v(xmirror.y)
    let mg1 = vds1 - @m.xmirror.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let mg2 = vds2 - @m.xmirror.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let mg3 = vds3 - @m.xmirror.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let mg4 = vds4 - @m.xmirror.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    echo "i $cur out $vo: error $&err %, in $&v(in), vds $&vds1 $&vds2 $&vds3 $&vds4, margin $&mg1 $&mg2 $&mg3 $&mg4"
    if $cur = 20n
      if abs(err) > abs(errlo)
        let errlo = err
      end
    end
    if $cur = 2u
      if abs(err) > abs(errhi)
        let errhi = err
      end
    end
    if err < emin
      let emin = err
    end
    if err > emax
      let emax = err
    end
    if v(in) < vinmin
      let vinmin = v(in)
    end
    if v(in) > vinmax
      let vinmax = v(in)
    end
    if mg1 < m1
      let m1 = mg1
    end
    if mg2 < m2
      let m2 = mg2
    end
    if mg3 < m3
      let m3 = mg3
    end
    if mg4 < m4
      let m4 = mg4
    end
  end
end
let change = emax - emin
echo "ratio_error_20n_pct = $&errlo"
echo "ratio_error_2u_pct = $&errhi"
echo "ratio_change_pct = $&change"
echo "input_min_v = $&vinmin"
echo "input_max_v = $&vinmax"
echo "margin_m1_v = $&m1"
echo "margin_m2_v = $&m2"
echo "margin_m3_v = $&m3"
echo "margin_m4_v = $&m4"
.endc
.end
