input mirror settling at 20 nA
vsup vdd 0 {vdd}
* swap held low in both mirrors, as no divider runs here
* a pin at rest, then 20 nA; and a pin carrying 2 uA that drops to 20 nA
iup 0 inup pwl(0 0 10u 0 10.01u 20n)
cpinup inup 0 1p
xup inup outup 0 vdd 0 input_mirror
voutup outup 0 0.4
idown 0 indown pwl(0 2u 10u 2u 10.01u 20n)
cpindown indown 0 1p
xdown indown outdown 0 vdd 0 input_mirror
voutdown outdown 0 0.4
.tran 10n 400u
.control
run
let iup = -i(voutup)
let idown = -i(voutdown)
let fup = iup[length(iup)-1]
let fdown = idown[length(idown)-1]
let uplo = fup*0.999
let downhi = fdown*1.001
meas tran tup when iup=uplo rise=1
meas tran tdown when idown=downhi fall=last
let up_us = (tup - 10u)*1e6
let down_us = (tdown - 10u)*1e6
let final_up = fup*1e9
let final_down = fdown*1e9
echo "settle_rise_us = $&up_us"
echo "settle_fall_us = $&down_us"
echo "final_rise_na = $&final_up"
echo "final_fall_na = $&final_down"
.endc
.end
