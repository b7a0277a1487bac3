threshold dac over every code, loaded by a slicer, against the summer output common mode

* supplies and bias
Vdd vdd 0 {vdd}
Vdac vdac 0 {vdd}
Idac vdd ibdac 25u
Isum vdd ibsum 25u

* code bits from one swept code, sign and magnitude
* a dc sweep starts each code from the previous one's solution; an op at each code started from
* scratch and missed a few codes at fast and at slow, -40 C
Vcode code 0 0
Bt7 t7 0 v = v(code) < -0.5 ? {vdd} : 0
Bt6 t6 0 v = {vdd}*(floor(floor(abs(v(code))+0.5)/64) - 2*floor(floor(abs(v(code))+0.5)/128))
Bt5 t5 0 v = {vdd}*(floor(floor(abs(v(code))+0.5)/32) - 2*floor(floor(abs(v(code))+0.5)/64))
Bt4 t4 0 v = {vdd}*(floor(floor(abs(v(code))+0.5)/16) - 2*floor(floor(abs(v(code))+0.5)/32))
Bt3 t3 0 v = {vdd}*(floor(floor(abs(v(code))+0.5)/8) - 2*floor(floor(abs(v(code))+0.5)/16))
Bt2 t2 0 v = {vdd}*(floor(floor(abs(v(code))+0.5)/4) - 2*floor(floor(abs(v(code))+0.5)/8))
Bt1 t1 0 v = {vdd}*(floor(floor(abs(v(code))+0.5)/2) - 2*floor(floor(abs(v(code))+0.5)/4))
Bt0 t0 0 v = {vdd}*(floor(abs(v(code))+0.5) - 2*floor(floor(abs(v(code))+0.5)/2))

Xdac t7 t6 t5 t4 t3 t2 t1 t0 refp refn ibdac vdac 0 rx_thdac

* load: one slicer with its clock held low through 50 ohm, so it rests in precharge
* with the clock high the decided latch left the op with no solution at some codes at fast
Vclk clks 0 0
Rclk clks clk 50
Xslicer sump sumn refp refn clk qp qn vdd 0 rx_slicer

* summer for the common-mode reference, inputs at the ctle common mode through 200 ohm, taps off
Vin ins 0 {vdd-0.14}
Rinp ins inp 200
Rinn ins inn 200
Xsum inp inn sump sumn vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ibsum vdd 0 rx_sum_data

* the first code's op ends in gmin stepping, so the plain newton try is skipped
* the dac's common-mode loop and the latch start near their operating point, which keeps it off source stepping
.options noopiter
.nodeset v(qp)=0.7 v(qn)=0 v(xdac.gate)=0.33 v(xdac.top)=0.68 v(xdac.control)=0.47
.nodeset v(xdac.mirror)=0.49 v(xdac.tail)=0.28 v(xdac.sense)=0.54 v(xdac.target)=0.54

.control
dc vcode -127 127 1
let codes = v(code)
let threshold = (v(refp) - v(refn))*1e3
let common = (v(refp) + v(refn))*500
let offset = common - (v(sump) + v(sumn))*500
let current = -i(vdac)*1e6
let swept = length(threshold)
if swept ne 255
  echo "error: $&swept codes swept of 255"
end

let index = 0
repeat 255
  let code = codes[index]
  let level = threshold[index]
  let middle = common[index]
  echo "code $&code threshold $&level common $&middle"
  let index = index + 1
end

* inl is taken from the line through the end points
let lsb = (threshold[254] - threshold[0])/254
let dnl = vecmax(abs((threshold[1,254] - threshold[0,253])/lsb - 1))
let inl = vecmax(abs((threshold - threshold[0] - lsb*(codes + 127))/lsb))
let low = threshold[0]
let zero = threshold[127]
let high = threshold[254]
let cmmin = vecmin(common)
let cmmax = vecmax(common)
let range = cmmax - cmmin
let summers = (v(sump) + v(sumn))*500
let summer = summers[127]
let offsetmin = vecmin(offset)
let offsetmax = vecmax(offset)
let currentmax = vecmax(current)
echo "codes_swept = $&swept"
echo "lsb_mv = $&lsb"
echo "threshold_at_minus127_mv = $&low"
echo "threshold_at_0_mv = $&zero"
echo "threshold_at_127_mv = $&high"
echo "dnl_worst_lsb = $&dnl"
echo "inl_worst_lsb = $&inl"
echo "cm_min_mv = $&cmmin"
echo "cm_max_mv = $&cmmax"
echo "cm_range_mv = $&range"
echo "summer_cm_mv = $&summer"
echo "cm_minus_summer_min_mv = $&offsetmin"
echo "cm_minus_summer_max_mv = $&offsetmax"
echo "dac_supply_max_ua = $&currentmax"
.endc
.end
