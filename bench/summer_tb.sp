summer testbench, rx_sum_data and rx_sum_edge side by side
.param vic={vdd-0.14} vin=0 d2=1 d3=1 code2=0 code3=0 calon=0

* supplies
Vdd vdd 0 {vdd}

* tap decisions through inverters, d = +1 with the inverter input low
Vd2 d2in 0 dc {vdd*(1-d2)/2} pwl(0 0 192.5p 0 207.5p {vdd})
Vd2b d2inb 0 dc {vdd*(1+d2)/2} pwl(0 {vdd} 192.5p {vdd} 207.5p 0)
Vd3 d3in 0 dc {vdd*(1-d3)/2}
Vd3b d3inb 0 dc {vdd*(1+d3)/2}

* static codes and cal
Vc2_5 c2_5 0 dc {vdd*(floor(code2/32) - 2*floor(code2/64))}
Vc2_4 c2_4 0 dc {vdd*(floor(code2/16) - 2*floor(code2/32))}
Vc2_3 c2_3 0 dc {vdd*(floor(code2/8) - 2*floor(code2/16))}
Vc2_2 c2_2 0 dc {vdd*(floor(code2/4) - 2*floor(code2/8))}
Vc2_1 c2_1 0 dc {vdd*(floor(code2/2) - 2*floor(code2/4))}
Vc2_0 c2_0 0 dc {vdd*(floor(code2/1) - 2*floor(code2/2))}
Vc3_5 c3_5 0 dc {vdd*(floor(code3/32) - 2*floor(code3/64))}
Vc3_4 c3_4 0 dc {vdd*(floor(code3/16) - 2*floor(code3/32))}
Vc3_3 c3_3 0 dc {vdd*(floor(code3/8) - 2*floor(code3/16))}
Vc3_2 c3_2 0 dc {vdd*(floor(code3/4) - 2*floor(code3/8))}
Vc3_1 c3_1 0 dc {vdd*(floor(code3/2) - 2*floor(code3/4))}
Vc3_0 c3_0 0 dc {vdd*(floor(code3/1) - 2*floor(code3/2))}
Vcal cal 0 dc {vdd*calon}

* slicer references and clock
Vref refs 0 {vdd-0.17}
Rrefp refs refp 1k
Rrefn refs refn 1k
Vclk clks 0 {vdd}
Rclk clks clk 50

* tap driver
.subckt driver a y vdd vss
Np y a vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nn y a vss vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
C1 y vss {0.15f*wire}
.ends

* rx_sum_data: ctle stand-in, 200 ohm per side
Vainp asp 0 dc {vic+vin/2} pwl(0 {vic-0.025} 300p {vic-0.025} 320p {vic+0.025})
Vainn asn 0 dc {vic-vin/2} pwl(0 {vic+0.025} 300p {vic+0.025} 320p {vic-0.025})
Rainp asp ainp 200
Rainn asn ainn 200

* rx_sum_data: tap drivers
Xad2p d2in ad2p vdd 0 driver
Xad2n d2inb ad2n vdd 0 driver
Xad3p d3in ad3p vdd 0 driver
Xad3n d3inb ad3n vdd 0 driver

Xasum ainp ainn aoutp aoutn ad2p ad2n ad3p ad3n c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 cal ibiasa vdda 0 rx_sum_data
Vdda vdda 0 {vdd}
Iabias vdd ibiasa 25u

* rx_sum_data: three slicers, clock held high, where their inputs load the summer most
Xas1 aoutp aoutn refp refn clk aq1p aq1n vdd 0 rx_slicer
Xas2 aoutp aoutn refp refn clk aq2p aq2n vdd 0 rx_slicer
Xas3 aoutp aoutn refp refn clk aq3p aq3n vdd 0 rx_slicer

* rx_sum_edge: ctle stand-in, 200 ohm per side
Vbinp bsp 0 dc {vic+vin/2} pwl(0 {vic-0.025} 300p {vic-0.025} 320p {vic+0.025})
Vbinn bsn 0 dc {vic-vin/2} pwl(0 {vic+0.025} 300p {vic+0.025} 320p {vic-0.025})
Rbinp bsp binp 200
Rbinn bsn binn 200

* rx_sum_edge: tap drivers
Xbd2p d2in bd2p vdd 0 driver
Xbd2n d2inb bd2n vdd 0 driver
Xbd3p d3in bd3p vdd 0 driver
Xbd3n d3inb bd3n vdd 0 driver

Xbsum binp binn boutp boutn bd2p bd2n bd3p bd3n c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 cal ibiasb vddb 0 rx_sum_edge
Vddb vddb 0 {vdd}
Ibbias vdd ibiasb 25u

* rx_sum_edge: three slicers, clock held high
Xbs1 boutp boutn refp refn clk bq1p bq1n vdd 0 rx_slicer
Xbs2 boutp boutn refp refn clk bq2p bq2n vdd 0 rx_slicer
Xbs3 boutp boutn refp refn clk bq3p bq3n vdd 0 rx_slicer

.control
* operating point, codes at zero, d = +1
op
let vsupply = v(vdd)
let a_supply = -i(vdda)*1e3
let b_supply = -i(vddb)*1e3
let a_drop = (vsupply - (v(aoutp) + v(aoutn))/2)*1e3
let b_drop = (vsupply - (v(boutp) + v(boutn))/2)*1e3
echo "data_supply_ma = $&a_supply"
echo "edge_supply_ma = $&b_supply"
echo "data_out_cm_drop_mv = $&a_drop"
echo "edge_out_cm_drop_mv = $&b_drop"
let a_tail = @n.xasum.ntail[ids]*1e6
let b_tail = @n.xbsum.ntail[ids]*1e6
echo "data_tail_ua = $&a_tail"
echo "edge_tail_ua = $&b_tail"

* dc gain, 20 mV each way
alterparam vin = 0.02
reset
op
let a_first = v(aoutp) - v(aoutn)
let b_first = v(boutp) - v(boutn)
set a_first = "$&a_first"
set b_first = "$&b_first"
alterparam vin = -0.02
reset
op
let a_result = ($a_first - (v(aoutp) - v(aoutn)))*25
let b_result = ($b_first - (v(boutp) - v(boutn)))*25
echo "data_dc_gain = $&a_result"
echo "edge_dc_gain = $&b_result"

* largest input, 150 mV each way, output in mV
alterparam vin = 0.15
reset
op
let a_first = v(aoutp) - v(aoutn)
let b_first = v(boutp) - v(boutn)
set a_first = "$&a_first"
set b_first = "$&b_first"
alterparam vin = -0.15
reset
op
let a_result = ($a_first - (v(aoutp) - v(aoutn)))*500
let b_result = ($b_first - (v(boutp) - v(boutn)))*500
echo "data_out_at_150mv_in_mv = $&a_result"
echo "edge_out_at_150mv_in_mv = $&b_result"

* cal high: gain, output and common mode at zero input
alterparam calon = 1
alterparam vin = 0
reset
op
let vsupply = v(vdd)
let a_out = (v(aoutp) - v(aoutn))*1e3
let b_out = (v(boutp) - v(boutn))*1e3
let a_drop = (vsupply - (v(aoutp) + v(aoutn))/2)*1e3
let b_drop = (vsupply - (v(boutp) + v(boutn))/2)*1e3
echo "data_cal_out_mv = $&a_out"
echo "edge_cal_out_mv = $&b_out"
echo "data_cal_cm_drop_mv = $&a_drop"
echo "edge_cal_cm_drop_mv = $&b_drop"

* cal high, 20 mV each way
alterparam vin = 0.02
reset
op
let a_first = v(aoutp) - v(aoutn)
let b_first = v(boutp) - v(boutn)
set a_first = "$&a_first"
set b_first = "$&b_first"
alterparam vin = -0.02
reset
op
let a_result = ($a_first - (v(aoutp) - v(aoutn)))*25
let b_result = ($b_first - (v(boutp) - v(boutn)))*25
echo "data_cal_gain = $&a_result"
echo "edge_cal_gain = $&b_result"
alterparam calon = 0
alterparam vin = 0

* tap 2, code 33: half the output change when d flips, in mV
alterparam code2 = 33
alterparam d2 = 1
reset
op
let a_first = v(aoutp) - v(aoutn)
let b_first = v(boutp) - v(boutn)
set a_first = "$&a_first"
set b_first = "$&b_first"
let vsupply = v(vdd)
let a_drop = (vsupply - (v(aoutp) + v(aoutn))/2)*1e3
let b_drop = (vsupply - (v(boutp) + v(boutn))/2)*1e3
set a_drop = "$&a_drop"
set b_drop = "$&b_drop"
alterparam d2 = -1
reset
op
let a_result = ($a_first - (v(aoutp) - v(aoutn)))*500
let b_result = ($b_first - (v(boutp) - v(boutn)))*500
echo "data_h2_lsb_add_mv = $&a_result"
echo "edge_g2_lsb_add_mv = $&b_result"

* tap 2, code 1: half the output change when d flips, in mV
alterparam code2 = 1
alterparam d2 = 1
reset
op
let a_first = v(aoutp) - v(aoutn)
let b_first = v(boutp) - v(boutn)
set a_first = "$&a_first"
set b_first = "$&b_first"
let vsupply = v(vdd)
let a_drop = (vsupply - (v(aoutp) + v(aoutn))/2)*1e3
let b_drop = (vsupply - (v(boutp) + v(boutn))/2)*1e3
set a_drop = "$&a_drop"
set b_drop = "$&b_drop"
alterparam d2 = -1
reset
op
let a_result = ($a_first - (v(aoutp) - v(aoutn)))*500
let b_result = ($b_first - (v(boutp) - v(boutn)))*500
echo "data_h2_lsb_sub_mv = $&a_result"
echo "edge_g2_lsb_sub_mv = $&b_result"

* tap 2, code 63: half the output change when d flips, in mV
alterparam code2 = 63
alterparam d2 = 1
reset
op
let a_first = v(aoutp) - v(aoutn)
let b_first = v(boutp) - v(boutn)
set a_first = "$&a_first"
set b_first = "$&b_first"
let vsupply = v(vdd)
let a_drop = (vsupply - (v(aoutp) + v(aoutn))/2)*1e3
let b_drop = (vsupply - (v(boutp) + v(boutn))/2)*1e3
set a_drop = "$&a_drop"
set b_drop = "$&b_drop"
alterparam d2 = -1
reset
op
let a_result = ($a_first - (v(aoutp) - v(aoutn)))*500
let b_result = ($b_first - (v(boutp) - v(boutn)))*500
echo "data_h2_full_add_mv = $&a_result"
echo "edge_g2_full_add_mv = $&b_result"
echo "data_h2_full_cm_drop_mv = $a_drop"
echo "edge_g2_full_cm_drop_mv = $b_drop"

* tap 2, code 31: half the output change when d flips, in mV
alterparam code2 = 31
alterparam d2 = 1
reset
op
let a_first = v(aoutp) - v(aoutn)
let b_first = v(boutp) - v(boutn)
set a_first = "$&a_first"
set b_first = "$&b_first"
let vsupply = v(vdd)
let a_drop = (vsupply - (v(aoutp) + v(aoutn))/2)*1e3
let b_drop = (vsupply - (v(boutp) + v(boutn))/2)*1e3
set a_drop = "$&a_drop"
set b_drop = "$&b_drop"
alterparam d2 = -1
reset
op
let a_result = ($a_first - (v(aoutp) - v(aoutn)))*500
let b_result = ($b_first - (v(boutp) - v(boutn)))*500
echo "data_h2_full_sub_mv = $&a_result"
echo "edge_g2_full_sub_mv = $&b_result"
alterparam code2 = 0
alterparam d2 = 1

* tap 3, code 33: half the output change when d flips, in mV
alterparam code3 = 33
alterparam d3 = 1
reset
op
let a_first = v(aoutp) - v(aoutn)
let b_first = v(boutp) - v(boutn)
set a_first = "$&a_first"
set b_first = "$&b_first"
let vsupply = v(vdd)
let a_drop = (vsupply - (v(aoutp) + v(aoutn))/2)*1e3
let b_drop = (vsupply - (v(boutp) + v(boutn))/2)*1e3
set a_drop = "$&a_drop"
set b_drop = "$&b_drop"
alterparam d3 = -1
reset
op
let a_result = ($a_first - (v(aoutp) - v(aoutn)))*500
let b_result = ($b_first - (v(boutp) - v(boutn)))*500
echo "data_h3_lsb_add_mv = $&a_result"
echo "edge_g3_lsb_add_mv = $&b_result"

* tap 3, code 1: half the output change when d flips, in mV
alterparam code3 = 1
alterparam d3 = 1
reset
op
let a_first = v(aoutp) - v(aoutn)
let b_first = v(boutp) - v(boutn)
set a_first = "$&a_first"
set b_first = "$&b_first"
let vsupply = v(vdd)
let a_drop = (vsupply - (v(aoutp) + v(aoutn))/2)*1e3
let b_drop = (vsupply - (v(boutp) + v(boutn))/2)*1e3
set a_drop = "$&a_drop"
set b_drop = "$&b_drop"
alterparam d3 = -1
reset
op
let a_result = ($a_first - (v(aoutp) - v(aoutn)))*500
let b_result = ($b_first - (v(boutp) - v(boutn)))*500
echo "data_h3_lsb_sub_mv = $&a_result"
echo "edge_g3_lsb_sub_mv = $&b_result"

* tap 3, code 63: half the output change when d flips, in mV
alterparam code3 = 63
alterparam d3 = 1
reset
op
let a_first = v(aoutp) - v(aoutn)
let b_first = v(boutp) - v(boutn)
set a_first = "$&a_first"
set b_first = "$&b_first"
let vsupply = v(vdd)
let a_drop = (vsupply - (v(aoutp) + v(aoutn))/2)*1e3
let b_drop = (vsupply - (v(boutp) + v(boutn))/2)*1e3
set a_drop = "$&a_drop"
set b_drop = "$&b_drop"
alterparam d3 = -1
reset
op
let a_result = ($a_first - (v(aoutp) - v(aoutn)))*500
let b_result = ($b_first - (v(boutp) - v(boutn)))*500
echo "data_h3_full_add_mv = $&a_result"
echo "edge_g3_full_add_mv = $&b_result"
echo "data_h3_full_cm_drop_mv = $a_drop"
echo "edge_g3_full_cm_drop_mv = $b_drop"

* tap 3, code 31: half the output change when d flips, in mV
alterparam code3 = 31
alterparam d3 = 1
reset
op
let a_first = v(aoutp) - v(aoutn)
let b_first = v(boutp) - v(boutn)
set a_first = "$&a_first"
set b_first = "$&b_first"
let vsupply = v(vdd)
let a_drop = (vsupply - (v(aoutp) + v(aoutn))/2)*1e3
let b_drop = (vsupply - (v(boutp) + v(boutn))/2)*1e3
set a_drop = "$&a_drop"
set b_drop = "$&b_drop"
alterparam d3 = -1
reset
op
let a_result = ($a_first - (v(aoutp) - v(aoutn)))*500
let b_result = ($b_first - (v(boutp) - v(boutn)))*500
echo "data_h3_full_sub_mv = $&a_result"
echo "edge_g3_full_sub_mv = $&b_result"
alterparam code3 = 0
alterparam d3 = 1

* tap step: tap 2 at full scale, input held at -50 mV, d falls at 200 ps
* a time constant is (t95 - t63)/(ln 20 - 1), which leaves out the delay and the edge
alterparam code2 = 63
alterparam vin = -0.05
alterparam d2 = 1
reset
tran 0.25p 300p
let tend = time[length(time)-1]
echo "sim_stop = 3e-10"
echo "sim_end = $&tend"
let vhalf = v(vdd)[0]/2
let adiff = v(aoutp) - v(aoutn)
meas tran a_tap_t0 when v(ad2p)=vhalf fall=1
meas tran a_tap_before find adiff at=195p
meas tran a_tap_after find adiff at=300p
let a_l63 = a_tap_before + 0.632*(a_tap_after - a_tap_before)
let a_l95 = a_tap_before + 0.95*(a_tap_after - a_tap_before)
meas tran a_tap_t63 when adiff=a_l63 fall=1 from=195p
meas tran a_tap_t95 when adiff=a_l95 fall=1 from=195p
let a_tap_tau = (a_tap_t95 - a_tap_t63)/1.9957*1e12
let a_tap_settle = (a_tap_t95 - a_tap_t0)*1e12
echo "data_h2_tau_ps = $&a_tap_tau"
echo "data_h2_settle95_ps = $&a_tap_settle"
let bdiff = v(boutp) - v(boutn)
meas tran b_tap_t0 when v(bd2p)=vhalf fall=1
meas tran b_tap_before find bdiff at=195p
meas tran b_tap_after find bdiff at=300p
let b_l63 = b_tap_before + 0.632*(b_tap_after - b_tap_before)
let b_l95 = b_tap_before + 0.95*(b_tap_after - b_tap_before)
meas tran b_tap_t63 when bdiff=b_l63 fall=1 from=195p
meas tran b_tap_t95 when bdiff=b_l95 fall=1 from=195p
let b_tap_tau = (b_tap_t95 - b_tap_t63)/1.9957*1e12
let b_tap_settle = (b_tap_t95 - b_tap_t0)*1e12
echo "edge_g2_tau_ps = $&b_tap_tau"
echo "edge_g2_settle95_ps = $&b_tap_settle"
let tend = time[length(time)-1]
set tap_end = "$&tend"

* input step: taps at zero, 50 mV to +50 mV differential at 310 ps
alterparam code2 = 0
reset
tran 0.25p 500p
let adiff = v(aoutp) - v(aoutn)
let aindiff = v(ainp) - v(ainn)
meas tran a_in_t0 when aindiff=0 rise=1 from=295p
meas tran a_in_before find adiff at=300p
meas tran a_in_after find adiff at=500p
let a_l63 = a_in_before + 0.632*(a_in_after - a_in_before)
let a_l95 = a_in_before + 0.95*(a_in_after - a_in_before)
meas tran a_in_t63 when adiff=a_l63 rise=1 from=300p
meas tran a_in_t95 when adiff=a_l95 rise=1 from=300p
let a_in_tau = (a_in_t95 - a_in_t63)/1.9957*1e12
let a_in_settle = (a_in_t95 - a_in_t0)*1e12
echo "data_input_tau_ps = $&a_in_tau"
echo "data_input_settle95_ps = $&a_in_settle"
let bdiff = v(boutp) - v(boutn)
let bindiff = v(binp) - v(binn)
meas tran b_in_t0 when bindiff=0 rise=1 from=295p
meas tran b_in_before find bdiff at=300p
meas tran b_in_after find bdiff at=500p
let b_l63 = b_in_before + 0.632*(b_in_after - b_in_before)
let b_l95 = b_in_before + 0.95*(b_in_after - b_in_before)
meas tran b_in_t63 when bdiff=b_l63 rise=1 from=300p
meas tran b_in_t95 when bdiff=b_l95 rise=1 from=300p
let b_in_tau = (b_in_t95 - b_in_t63)/1.9957*1e12
let b_in_settle = (b_in_t95 - b_in_t0)*1e12
echo "edge_input_tau_ps = $&b_in_tau"
echo "edge_input_settle95_ps = $&b_in_settle"
* both runs must reach their end
let tend = time[length(time)-1]
let tend = min(tend, $tap_end*5/3)
echo "sim_stop = 5e-10"
echo "sim_end = $&tend"
.endc
.end
