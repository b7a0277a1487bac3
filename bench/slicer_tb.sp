slicer clock to q, threshold, supply current and offset
.param cm={vdd-0.17} low=-0.01 high=0.01 ref=0 dvin=0 dvref=0
.csparam vddc={vdd}

* supplies, the slicer on its own
Vdd vdd 0 {vdd}
Vslicer vddslicer 0 {vdd}

* 5 GHz clock through two inverters, with 40 fF standing in for the rest of the clock net
Vclock clocksource 0 PWL(0 0 70p 0 90p {vdd} 170p {vdd} 190p 0 200p 0) r=0
Vclockb clockbsource 0 PWL(0 {vdd} 70p {vdd} 90p 0 170p 0 190p {vdd} 200p {vdd}) r=0
Nclock1p clockmid clocksource vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
Nclock1n clockmid clocksource 0 0 nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nclock2p clk clockmid vdd vdd pmos_lvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+end_perim} pdej={48*fin_perim+end_perim}
Nclock2n clk clockmid 0 0 nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nclockb1p clockbmid clockbsource vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
Nclockb1n clockbmid clockbsource 0 0 nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nclockb2p clkb clockbmid vdd vdd pmos_lvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+end_perim} pdej={48*fin_perim+end_perim}
Nclockb2n clkb clockbmid 0 0 nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Cclock clk 0 40f
Cclockb clkb 0 40f

* summer output through 200 ohm, alternating between low and high every clock
Vinp inpsource 0 PULSE({cm+low/2} {cm+high/2} 30p 20p 20p 180p 400p)
Vinn innsource 0 PULSE({cm-low/2} {cm-high/2} 30p 20p 20p 180p 400p)
Rinp inpsource inp 200
Rinn innsource inn 200

* threshold dac output through 200 ohm
Vrefp refpsource 0 {cm+ref/2}
Vrefn refnsource 0 {cm-ref/2}
Rrefp refpsource refp 200
Rrefn refnsource refn 200

Xslicer inp inn refp refn clk qp qn vddslicer 0 rx_slicer dvin={dvin} dvref={dvref}

* next stage, the mux with this slicer selected, its outputs on stand-in loads
Xmux qp qn 0 vdd vdd 0 clk clkb dp dn r1p r1n r2p r2n vdd 0 rx_lamux
Cdp dp 0 2f
Cdn dn 0 2f
Cr1p r1p 0 1f
Cr1n r1n 0 1f
Cr2p r2p 0 1f
Cr2n r2n 0 1f

* only the nets that are measured are kept, and every run's plot is dropped after use
.control
save clk qp qn i(vslicer)
let half = vddc/2

* clock to q at 10 and 100 mV, the decision changing every clock
set overdrives = ( 0.01 0.1 )
set odnames = ( tcq_10mv_ps tcq_100mv_ps )
foreach case 1 2
  alterparam low = -$overdrives[$case]
  alterparam high = $overdrives[$case]
  reset
  tran 0.25p 1.4n
  let tend = time[length(time)-1]
  echo "sim_stop = 1.4e-9"
  echo "sim_end = $&tend"
  meas tran clockup5 when v(clk)=$&half rise=5
  meas tran clockup6 when v(clk)=$&half rise=6
  meas tran qprise when v(qp)=$&half rise=1 td=$&clockup5
  meas tran qnfall when v(qn)=$&half fall=1 td=$&clockup5
  meas tran qpfall when v(qp)=$&half fall=1 td=$&clockup6
  meas tran qnrise when v(qn)=$&half rise=1 td=$&clockup6
  let positive = (qprise gt qnfall ? qprise : qnfall) - clockup5
  let negative = (qpfall gt qnrise ? qpfall : qnrise) - clockup6
  if (positive gt 100p) | (negative gt 100p) | (positive le 0) | (negative le 0)
    echo "error: no decision within the clock high phase at $overdrives[$case] V"
  end
  let worst = (positive gt negative ? positive : negative)*1e12
  echo "$odnames[$case] = $&worst"
end

* supply current over whole clocks, decisions toggling
meas tran clockup2 when v(clk)=$&half rise=2
meas tran supply avg i(Vslicer) from=$&clockup2 to=$&clockup2+1n
let microamps = -supply*1e6
echo "supply_toggle_ua = $&microamps"
meas tran clock20 when v(clk)=$&vddc*0.2 rise=5
meas tran clock80 when v(clk)=$&vddc*0.8 rise=5
let slew = (clock80 - clock20)*1e12
echo "clock_slew_ps = $&slew"

* supply current, same decision every clock
alterparam low = 0.1
alterparam high = 0.1
reset
tran 0.25p 1.4n
let tend = time[length(time)-1]
echo "sim_stop = 1.4e-9"
echo "sim_end = $&tend"
meas tran clockup2 when v(clk)=$&half rise=2
meas tran supply avg i(Vslicer) from=$&clockup2 to=$&clockup2+1n
let microamps = -supply*1e6
echo "supply_static_ua = $&microamps"

* threshold against refp - refn, by bisection over runs of two clocks
* a run ends in the clock low phase after its second decision and reads the latch
* the last two cases put 10 mV of delvtrand on the inp device, then on the refp device
set levels = ( -0.23 -0.1 0 0.1 0.23 0 0 )
set names = ( minus230mv minus100mv zero plus100mv plus230mv dvin dvref )
set dvins = ( 0 0 0 0 0 0.01 0 )
set dvrefs = ( 0 0 0 0 0 0 0.01 )
foreach case 1 2 3 4 5 6 7
  set level = $levels[$case]
  alterparam ref = $level
  alterparam dvin = $dvins[$case]
  alterparam dvref = $dvrefs[$case]
  let lower = $level - 0.15*abs($level) - 0.025
  let upper = $level + 0.15*abs($level) + 0.025
  set lowerv = "$&lower"
  set upperv = "$&upper"
  set lowerstart = "$&lower"
  set upperstart = "$&upper"

  repeat 10
    let middle = ($lowerv + $upperv)/2
    set middlev = "$&middle"
    alterparam low = $middlev
    alterparam high = $middlev
    reset
    tran 0.5p 0.45n
    let tend = time[length(time)-1]
    echo "sim_stop = 4.5e-10"
    echo "sim_end = $&tend"
    if tend lt 0.449n
      echo "error: bisection run stopped at $&tend s"
    end
    let last = length(time) - 1
    let decision = v(qp)[last] gt v(qn)[last]
    if decision
      set upperv = $middlev
    else
      set lowerv = $middlev
    end
    destroy all
  end

  * a search that never turned is not bracketed
  if ($lowerv = $lowerstart) | ($upperv = $upperstart)
    echo "error: threshold at refp - refn = $level V is not between $lowerstart and $upperstart V"
  end
  let threshold = ($lowerv + $upperv)/2*1000
  set threshold$case = "$&threshold"
  if $case lt 6
    echo "threshold_$names[$case] = $&threshold"
  end
end

* gain and bow of the threshold, offset, and what 10 mV of delvtrand moves
let gain = ($threshold5 - $threshold1)/460
echo "threshold_gain = $&gain"
let bow1 = $threshold2 - ($threshold1 + $threshold5)/2 - gain*(-100)
let bow2 = $threshold3 - ($threshold1 + $threshold5)/2
let bow3 = $threshold4 - ($threshold1 + $threshold5)/2 - gain*100
let bow = abs(bow1) gt abs(bow2) ? abs(bow1) : abs(bow2)
let bow = bow gt abs(bow3) ? bow : abs(bow3)
echo "threshold_bow_mv = $&bow"
echo "offset_mv = $threshold3"
let moved = $threshold6 - $threshold3
echo "offset_dvin_10mv_mv = $&moved"

* 10 mV lower threshold voltage on the inp device acts as 10 mV more at inp, a known answer for the search
if abs(moved + 10) gt 1
  echo "error: delvtrand of 10 mV on the inp device moved the threshold by $&moved mV"
end
let moved = $threshold7 - $threshold3
echo "offset_dvref_10mv_mv = $&moved"

* clock to q at 10 mV at both ends of the temperature range, the corner's process and supply kept
alterparam ref = 0
alterparam dvin = 0
alterparam dvref = 0
alterparam low = -0.01
alterparam high = 0.01
set temperatures = ( -40 125 )
set tempnames = ( tcq_10mv_m40c_ps tcq_10mv_125c_ps )
foreach case 1 2
  reset
  option temp = $temperatures[$case]
  tran 0.25p 1.4n
  let tend = time[length(time)-1]
  echo "sim_stop = 1.4e-9"
  echo "sim_end = $&tend"
  meas tran clockup5 when v(clk)=$&half rise=5
  meas tran clockup6 when v(clk)=$&half rise=6
  meas tran qprise when v(qp)=$&half rise=1 td=$&clockup5
  meas tran qnfall when v(qn)=$&half fall=1 td=$&clockup5
  meas tran qpfall when v(qp)=$&half fall=1 td=$&clockup6
  meas tran qnrise when v(qn)=$&half rise=1 td=$&clockup6
  let positive = (qprise gt qnfall ? qprise : qnfall) - clockup5
  let negative = (qpfall gt qnrise ? qpfall : qnrise) - clockup6
  if (positive gt 100p) | (negative gt 100p) | (positive le 0) | (negative le 0)
    echo "error: no decision within the clock high phase at $temperatures[$case] C"
  end
  let worst = (positive gt negative ? positive : negative)*1e12
  echo "$tempnames[$case] = $&worst"
  set tcqtemp$case = "$&worst"
  destroy all
end
if $tcqtemp1 = $tcqtemp2
  echo "error: the temperature option did not take"
end
.endc
.end
