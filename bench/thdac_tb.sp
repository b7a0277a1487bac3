threshold dac over every code, loaded by a slicer, against the summer output common mode
.csparam vddc={vdd}

* supplies and bias
Vdd vdd 0 {vdd}
Vdac vdac 0 {vdd}
Idac vdd ibdac 25u
Isum vdd ibsum 25u

* code bits, set before each operating point
Vt7 t7 0 0
Vt6 t6 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

Xdac t7 t6 t5 t4 t3 t2 t1 t0 refp refn ibdac vdac 0 rx_thdac

* load: one slicer with its clock held high through 50 ohm, so the latch stays decided
Vclk clks 0 {vdd}
Rclk clks clk 50
Xslicer sump sumn refp refn clk qp qn vdd 0 rx_slicer

* summer for the common-mode reference, inputs at the ctle common mode through 200 ohm, taps off
Vin ins 0 {vdd-0.14}
Rinp ins inp 200
Rinn ins inn 200
Xsum inp inn sump sumn vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ibsum vdd 0 rx_sum_data

* every op ends in gmin stepping, so the plain newton try is skipped
* the dac loops and the latch start near their operating point, which keeps ops off source stepping
.options noopiter
.nodeset v(qp)=0.7 v(qn)=0 v(xdac.virtual)=0.26 v(xdac.drive)=0.4 v(xdac.hold)=0.12 v(xdac.top)=0.6
.nodeset v(xdac.control)=0.45 v(xdac.error)=0.45 v(xdac.mirror)=0.46 v(xdac.tail)=0.22

* results live in set variables because every op starts a new plot
.control
let level = vddc
set supply = "$&level"
set step = 0
set swept = 0
set dnlworst = 0
set inlworst = 0
set cmmin = 1e3
set cmmax = 0
set offsetmin = 1e3
set offsetmax = -1e3
set currentmax = 0

* the two end points come first, since inl is taken from the line through them
repeat 257
  let index = $step
  let code = (index lt 2)*(254*index - 127) + (index ge 2)*(index - 129)
  let magnitude = abs(code)
  set code = "$&code"

  * sign and magnitude bits
  let level = $supply*(code lt 0)
  alter vt7 dc = $&level
  let level = $supply*(floor(magnitude/64) - 2*floor(magnitude/128))
  alter vt6 dc = $&level
  let level = $supply*(floor(magnitude/32) - 2*floor(magnitude/64))
  alter vt5 dc = $&level
  let level = $supply*(floor(magnitude/16) - 2*floor(magnitude/32))
  alter vt4 dc = $&level
  let level = $supply*(floor(magnitude/8) - 2*floor(magnitude/16))
  alter vt3 dc = $&level
  let level = $supply*(floor(magnitude/4) - 2*floor(magnitude/8))
  alter vt2 dc = $&level
  let level = $supply*(floor(magnitude/2) - 2*floor(magnitude/4))
  alter vt1 dc = $&level
  let level = $supply*(magnitude - 2*floor(magnitude/2))
  alter vt0 dc = $&level
  op

  let threshold = (v(refp) - v(refn))*1e3
  let common = (v(refp) + v(refn))*500
  let offset = common - (v(sump) + v(sumn))*500
  let current = -i(vdac)*1e6

  if $step eq 0
    set low = "$&threshold"
  end
  if $step eq 1
    set high = "$&threshold"
    let lsb = (($high) - ($low))/254
    set lsb = "$&lsb"
  end
  if $step ge 2
    echo "code $code threshold $&threshold common $&common"
    if $code eq 0
      set zero = "$&threshold"
      let summer = (v(sump) + v(sumn))*500
      set summer = "$&summer"
    end
    if $code gt -127
      let dnl = abs((threshold - ($previous))/$lsb - 1)
      if dnl gt $dnlworst
        set dnlworst = "$&dnl"
      end
    end
    let inl = abs((threshold - ($low) - $lsb*(($code) + 127))/$lsb)
    if inl gt $inlworst
      set inlworst = "$&inl"
    end
    if common lt $cmmin
      set cmmin = "$&common"
    end
    if common gt $cmmax
      set cmmax = "$&common"
    end
    if offset lt $offsetmin
      set offsetmin = "$&offset"
    end
    if offset gt $offsetmax
      set offsetmax = "$&offset"
    end
    if current gt $currentmax
      set currentmax = "$&current"
    end
    set previous = "$&threshold"
    let swept = $swept + 1
    set swept = "$&swept"
  end

  let next = $step + 1
  set step = "$&next"
end

let range = $cmmax - $cmmin
echo "codes_swept = $swept"
echo "lsb_mv = $lsb"
echo "threshold_at_minus127_mv = $low"
echo "threshold_at_0_mv = $zero"
echo "threshold_at_127_mv = $high"
echo "dnl_worst_lsb = $dnlworst"
echo "inl_worst_lsb = $inlworst"
echo "cm_min_mv = $cmmin"
echo "cm_max_mv = $cmmax"
echo "cm_range_mv = $&range"
echo "summer_cm_mv = $summer"
echo "cm_minus_summer_min_mv = $offsetmin"
echo "cm_minus_summer_max_mv = $offsetmax"
echo "dac_supply_max_ua = $currentmax"
.endc
.end
