converter with no input current, ramp slope from leakage alone
.include cells/converter.spice
.include benches/fixture.spice
.param iset=0 itest_set=0 supply_start=1 supply_ramp=1n
vtm tm_drive 0 0
vpor por_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
.save v(xdut.ramp) v(xdut.sum) v(xdut.sel) v(fout)

.control
set wr_singlescale
tran 20n 60u
meas tran ramp_early find v(xdut.ramp) at=20u
meas tran ramp_late find v(xdut.ramp) at=60u
meas tran input_node find v(xdut.sel) at=60u
* The net leakage out of sum lifts the ramp. Its rate is that of an input of the same size,
* f = I / (2 C dV), with C at its 2 pF nominal and dV = comp_ref - int_ref = 0.5 V.
let slope = (ramp_late - ramp_early)/40u
let leakage_pa = 2p*slope*1e12
let rate_hz = slope/(2*0.5)
let input_node_mv = input_node*1e3
echo "idle_leakage_pa = $&leakage_pa"
echo "idle_rate_hz = $&rate_hz"
echo "idle_input_node_mv = $&input_node_mv"
.endc
.end
