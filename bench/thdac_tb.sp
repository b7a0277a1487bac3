threshold dac testbench

* supplies and bias
Vdd vdd 0 {vdd}
Vdac vdac 0 {vdd}
Idac vdd ibdac 25u
Isum vdd ibsum 25u

* code, swept from -127 to 127 as sign and magnitude
Vcode code 0 0
Bt7 t7 0 v = {vdd}*(V(code) < -0.5 ? 1 : 0)
Bt6 t6 0 v = {vdd}*(floor((floor(abs(V(code)) + 0.5))/64) - 2*floor((floor(abs(V(code)) + 0.5))/128))
Bt5 t5 0 v = {vdd}*(floor((floor(abs(V(code)) + 0.5))/32) - 2*floor((floor(abs(V(code)) + 0.5))/64))
Bt4 t4 0 v = {vdd}*(floor((floor(abs(V(code)) + 0.5))/16) - 2*floor((floor(abs(V(code)) + 0.5))/32))
Bt3 t3 0 v = {vdd}*(floor((floor(abs(V(code)) + 0.5))/8) - 2*floor((floor(abs(V(code)) + 0.5))/16))
Bt2 t2 0 v = {vdd}*(floor((floor(abs(V(code)) + 0.5))/4) - 2*floor((floor(abs(V(code)) + 0.5))/8))
Bt1 t1 0 v = {vdd}*(floor((floor(abs(V(code)) + 0.5))/2) - 2*floor((floor(abs(V(code)) + 0.5))/4))
Bt0 t0 0 v = {vdd}*(floor(abs(V(code)) + 0.5) - 2*floor((floor(abs(V(code)) + 0.5))/2))

Xdac t7 t6 t5 t4 t3 t2 t1 t0 refp refn ibdac vdac 0 rx_thdac

* load: one slicer, clock held high through 50 ohm
Vclk clks 0 {vdd}
Rclk clks clk 50
Xslicer sump sumn refp refn clk qp qn vdd 0 rx_slicer

* the latch and the bias diodes start from a known state, to avoid a singular first iteration
.nodeset v(qp)=0.7 v(qn)=0 v(ibdac)=0.4 v(ibsum)=0.4

* summer for the common-mode reference, inputs at the ctle common mode through 200 ohm, codes at zero
Vin ins 0 {vdd-0.14}
Rinp ins inp 200
Rinn ins inn 200
Xsum inp inn sump sumn vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ibsum vdd 0 rx_sum_data

.control
dc vcode -127 127 1
let vsupply = v(vdd)[0]
let supply = -i(vdac)[127]*1e6
let threshold = (v(refp) - v(refn))*1e3
let cm = (v(refp) + v(refn))/2
let sumcm = (v(sump) + v(sumn))/2
let lsb = (threshold[254] - threshold[0])/254
let ideal = threshold[0] + lsb*(v(code) + 127)
let inl = (threshold - ideal)/lsb
let step = threshold[1,254] - threshold[0,253]
let dnl = step/lsb - 1
let cmoff = (cm - sumcm)*1e3
let cmdrop = (vsupply - cm)*1e3
let low = threshold[0]
let zero = threshold[127]
let high = threshold[254]
let inlmax = vecmax(abs(inl))
let dnlmax = vecmax(abs(dnl))
let cmoffmax = vecmax(cmoff)
let cmoffmin = vecmin(cmoff)
let cmdropmax = vecmax(cmdrop)
let cmdropmin = vecmin(cmdrop)
let sumdrop = (vsupply - sumcm[127])*1e3
echo "dac_supply_ua = $&supply"
echo "lsb_mv = $&lsb"
echo "threshold_at_minus127_mv = $&low"
echo "threshold_at_0_mv = $&zero"
echo "threshold_at_127_mv = $&high"
echo "dnl_worst_lsb = $&dnlmax"
echo "inl_worst_lsb = $&inlmax"
echo "cm_drop_min_mv = $&cmdropmin"
echo "cm_drop_max_mv = $&cmdropmax"
echo "summer_cm_drop_mv = $&sumdrop"
echo "cm_minus_summer_min_mv = $&cmoffmin"
echo "cm_minus_summer_max_mv = $&cmoffmax"
.endc
.end
