front-end headroom at full input swing

* supplies and reference
Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}
Iref vdd iref 25u

* front end
Xbias iref vcm ibctle ibsum ibdac ibpi vdd 0 rx_bias
Xterm padp padn vcm vdd 0 rx_term
Xctle padp padn ctlep ctlen pk0 pk1 ibctle vdd 0 rx_ctle
Vpk0 pk0 0 0
Vpk1 pk1 high 0

* summers as in the lane, calibration off and every tap at zero
Xsde ctlep ctlen sdep sden high 0 high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ibsum vdd 0 rx_sum_data
Xsdo ctlep ctlen sdop sdon high 0 high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ibsum vdd 0 rx_sum_data
Xsxe ctlep ctlen sxep sxen high 0 high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ibsum vdd 0 rx_sum_edge
Xsxo ctlep ctlen sxop sxon high 0 high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ibsum vdd 0 rx_sum_edge

* slicers, clock low
* one threshold dac at code zero drives every threshold pair, and diodes stand for the other nine on ibdac
Xdac 0 0 0 0 0 0 0 0 thresholdp thresholdn ibdac vdd 0 rx_thdac
Xslicer1 sdep sden thresholdp thresholdn 0 q1p q1n vdd 0 rx_slicer
Xslicer2 sdep sden thresholdp thresholdn 0 q2p q2n vdd 0 rx_slicer
Xslicer3 sdep sden thresholdp thresholdn 0 q3p q3n vdd 0 rx_slicer
Xslicer4 sdop sdon thresholdp thresholdn 0 q4p q4n vdd 0 rx_slicer
Xslicer5 sdop sdon thresholdp thresholdn 0 q5p q5n vdd 0 rx_slicer
Xslicer6 sdop sdon thresholdp thresholdn 0 q6p q6n vdd 0 rx_slicer
Xslicer7 sxep sxen thresholdp thresholdn 0 q7p q7n vdd 0 rx_slicer
Xslicer8 sxep sxen thresholdp thresholdn 0 q8p q8n vdd 0 rx_slicer
Xslicer9 sxop sxon thresholdp thresholdn 0 q9p q9n vdd 0 rx_slicer
Xslicer10 sxop sxon thresholdp thresholdn 0 q10p q10n vdd 0 rx_slicer

* stand-in loads on the other bias outputs
Ndacdiode ibdac ibdac 0 0 nmos_rvt l=20n nfin=45 asej={45*fin_area} adej={45*fin_area} psej={45*fin_perim+end_perim} pdej={45*fin_perim+end_perim}
Npidiode ibpi ibpi 0 0 nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}

* wire load as in the lane
Cw1 vcm 0 {0.15f*wire}
Cw2 ibctle 0 {0.15f*wire}
Cw3 ibsum 0 {0.15f*wire}
Cw4 ibdac 0 {0.15f*wire}
Cw5 ibpi 0 {0.15f*wire}
Cw6 ctlep 0 {0.15f*wire}
Cw7 ctlen 0 {0.15f*wire}
Cw8 sdep 0 {0.15f*wire}
Cw9 sden 0 {0.15f*wire}
Cw10 sdop 0 {0.15f*wire}
Cw11 sdon 0 {0.15f*wire}
Cw12 sxep 0 {0.15f*wire}
Cw13 sxen 0 {0.15f*wire}
Cw14 sxop 0 {0.15f*wire}
Cw15 sxon 0 {0.15f*wire}
Cw16 thresholdp 0 {0.15f*wire}
Cw17 thresholdn 0 {0.15f*wire}

* pads at vcm +-150 mV from 50 ohm sources
* each source loop returns to vcm, so the drive adds no current to it, as with the ac-coupled transmitter
* the level is scaled by the termination's spread so that the pads stay at exactly 150 mV
Vlevel level 0 {0.15*(1+1/rfac)}
Rlevel level 0 1k
Vdrivep drivep vcm 0
Vdriven driven vcm 0
Rdrivep drivep padp 50
Rdriven driven padn 50

.control
* vectors belong to one analysis, so the running results are kept in variables
op
let level = v(level)
set levelv = "$&level"
set worstv = 1
set failedv = 0
foreach sign 1 -1
  if $sign > 0
    set polarity = positive
  else
    set polarity = negative
  end
  let drive = $levelv * $sign
  let opposite = -drive
  set drivep = "$&drive"
  set driven = "$&opposite"
  alter vdrivep dc=$drivep
  alter vdriven dc=$driven
  op
  let supply = v(vdd)

  * a converged point with every node inside the rails and the pads 150 mV off vcm
  let swing = (v(padp) - v(vcm)) * $sign
  let imbalance = abs(v(padp) + v(padn) - 2 * v(vcm))
  let ctle = @n.xctle.ntailp[ids] + @n.xctle.ntailn[ids]
  if swing < 0.145 | swing > 0.155 | imbalance > 0.002
    echo "error: pads not at vcm +-150 mV ($polarity)"
    set failedv = 1
  end
  if ctle < 0.5e-3 | ctle > 1.5e-3
    echo "error: ctle tail current out of range ($polarity)"
    set failedv = 1
  end
  if v(vcm) < 0.3 | v(vcm) > supply - 0.1 | v(ctlep) > supply | v(ctlen) > supply | v(sdep) > supply | v(sden) > supply
    echo "error: operating point outside the rails ($polarity)"
    set failedv = 1
  end

  * ctle pair and tails
  let m1 = v(ctlen) - v(xctle.srcp) - @n.xctle.ninp[vdssat]
  let m2 = v(ctlep) - v(xctle.srcn) - @n.xctle.ninn[vdssat]
  let m3 = v(xctle.srcp) - @n.xctle.ntailp[vdssat]
  let m4 = v(xctle.srcn) - @n.xctle.ntailn[vdssat]
  let ctle_margin = m1
  if m2 < ctle_margin
    let ctle_margin = m2
  end
  if m3 < ctle_margin
    let ctle_margin = m3
  end
  if m4 < ctle_margin
    let ctle_margin = m4
  end

  * summer main pairs and tails
  let summer_margin = 1
  foreach summer sde sdo sxe sxo
    let s1 = v({$summer}n) - v(x{$summer}.tail) - @n.x{$summer}.ninp[vdssat]
    let s2 = v({$summer}p) - v(x{$summer}.tail) - @n.x{$summer}.ninn[vdssat]
    let s3 = v(x{$summer}.tail) - @n.x{$summer}.ntail[vdssat]
    if s1 < summer_margin
      let summer_margin = s1
    end
    if s2 < summer_margin
      let summer_margin = s2
    end
    if s3 < summer_margin
      let summer_margin = s3
    end
  end

  let vcm_mv = 1e3 * v(vcm)
  let ctle_mv = 1e3 * ctle_margin
  let summer_mv = 1e3 * summer_margin
  echo "vcm_mv_$polarity = $&vcm_mv"
  echo "ctle_margin_mv_$polarity = $&ctle_mv"
  echo "summer_margin_mv_$polarity = $&summer_mv"
  let worst = $worstv
  if ctle_margin < worst
    let worst = ctle_margin
  end
  if summer_margin < worst
    let worst = summer_margin
  end
  set worstv = "$&worst"
end

if $failedv = 0
  let margin = 1e3 * $worstv
  echo "margin_mv = $&margin"
end
.endc
.end
