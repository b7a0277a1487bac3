termination return loss with the ctle input and the bias on vcm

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

* differential port, 50 ohm a side, ac-coupled so that the circuit holds the pads' common mode
Vportp portp 0 dc 0 ac 0.5
Vportn portn 0 dc 0 ac -0.5
Rportp portp couplep 50
Rportn portn couplen 50
Ccouplep couplep padp 10n
Ccouplen couplen padn 10n

.control
ac lin 99 100meg 5g
let zin = (v(padp) - v(padn)) / (-i(vportp))
wrdata term_zin.txt zin
.endc
.end
