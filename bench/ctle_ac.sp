ctle differential gain against frequency for each peaking code

* supplies and reference
Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}
Iref vdd iref 25u

* front end as in the lane
Xbias iref vcm ibctle ibsum ibdac ibpi vdd 0 rx_bias
Xterm padp padn vcm vdd 0 rx_term
Xctle padp padn ctlep ctlen pk0 pk1 ibctle vdd 0 rx_ctle
Vpk0 pk0 0 0
Vpk1 pk1 0 0

* summers as in the lane, calibration off and every tap at zero
Xsde ctlep ctlen sdep sden high 0 high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ibsum vdd 0 rx_sum_data
Xsdo ctlep ctlen sdop sdon high 0 high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ibsum vdd 0 rx_sum_data
Xsxe ctlep ctlen sxep sxen high 0 high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ibsum vdd 0 rx_sum_edge
Xsxo ctlep ctlen sxop sxon high 0 high 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ibsum vdd 0 rx_sum_edge

* slicers, clock low
* the thresholds come from a stand-in for rx_thdac at 170 mV below vdd
Vthreshold threshold high -0.17
Xslicer1 sdep sden threshold threshold 0 q1p q1n vdd 0 rx_slicer
Xslicer2 sdep sden threshold threshold 0 q2p q2n vdd 0 rx_slicer
Xslicer3 sdep sden threshold threshold 0 q3p q3n vdd 0 rx_slicer
Xslicer4 sdop sdon threshold threshold 0 q4p q4n vdd 0 rx_slicer
Xslicer5 sdop sdon threshold threshold 0 q5p q5n vdd 0 rx_slicer
Xslicer6 sdop sdon threshold threshold 0 q6p q6n vdd 0 rx_slicer
Xslicer7 sxep sxen threshold threshold 0 q7p q7n vdd 0 rx_slicer
Xslicer8 sxep sxen threshold threshold 0 q8p q8n vdd 0 rx_slicer
Xslicer9 sxop sxon threshold threshold 0 q9p q9n vdd 0 rx_slicer
Xslicer10 sxop sxon threshold threshold 0 q10p q10n vdd 0 rx_slicer

* stand-in loads on the other bias outputs
Ndacdiode ibdac ibdac 0 0 nmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perim+end_perim} pdej={160*fin_perim+end_perim}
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

* source, 50 ohm a side and ac-coupled like the bench transmitter
Vportp portp 0 dc 0 ac 0.5
Vportn portn 0 dc 0 ac -0.5
Rportp portp couplep 50
Rportn portn couplen 50
Ccouplep couplep padp 10n
Ccouplen couplen padn 10n

.control
op
let supply = v(vdd)
set high = "$&supply"
let ctle_ma = 1e3 * (@n.xctle.ntailp[ids] + @n.xctle.ntailn[ids] + @n.xctle.ndiode[ids])
let out_cm_mv = 1e3 * (supply - (v(ctlep) + v(ctlen)) / 2)
let vcm_mv = 1e3 * v(vcm)
let bias_ctle_ua = 1e6 * abs(@n.xbias.nctle[ids])
let bias_sum_ua = 1e6 * abs(@n.xbias.nsum[ids])
let bias_dac_ua = 1e6 * abs(@n.xbias.ndac[ids])
let bias_pi_ua = 1e6 * abs(@n.xbias.npi[ids])
echo "ctle_current_ma = $&ctle_ma"
echo "out_cm_below_vdd_mv = $&out_cm_mv"
echo "vcm_mv = $&vcm_mv"
echo "bias_ctle_ua = $&bias_ctle_ua"
echo "bias_sum_ua = $&bias_sum_ua"
echo "bias_dac_ua = $&bias_dac_ua"
echo "bias_pi_ua = $&bias_pi_ua"

* code = 2 pk1 + pk0
foreach code 0 1 2 3
  if $code = 0
    alter vpk0 dc=0
    alter vpk1 dc=0
  end
  if $code = 1
    alter vpk0 dc=$high
    alter vpk1 dc=0
  end
  if $code = 2
    alter vpk0 dc=0
    alter vpk1 dc=$high
  end
  if $code = 3
    alter vpk0 dc=$high
    alter vpk1 dc=$high
  end

  * the sweep ends exactly at 10 MHz and 5 GHz
  ac lin 500 10meg 5g
  let gain = db((v(ctlep) - v(ctlen)) / (v(padp) - v(padn)))
  wrdata ctle_gain_{$code}.txt gain
  let last = length(gain) - 1
  let dc_gain = gain[0]
  let peaking = gain[last] - gain[0]
  echo "dc_gain_db_$code = $&dc_gain"
  echo "peaking_db_$code = $&peaking"
end
.endc
.end
