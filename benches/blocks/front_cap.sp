front_cap capacitance of the integrator capacitor
vdd vdd 0 {vdd}
vtop top 0 dc 0.4 ac 1
vbot bottom 0 dc 0.9
xcap top bottom integrator_cap
.control
ac lin 1 1e6 1e6
let c = abs(imag(i(vtop)))/(2*pi*1e6)
let c_pf = c*1e12
echo "c_pf = $&c_pf"
.endc
.end
