interpolator law over 64 codes with a running code step
.param period=200p edge=20p cm=0.45 swing=0.4
.param settle={4*period} first={2*settle} hold={period*65/64} lead=4 windows={lead+65}
.func tc(k) {first+k*hold}
.param tstop={tc(windows)+period/2}
.csparam tstop={tstop}
.csparam period={period}
.csparam settle={settle}
.csparam first={first}
.csparam hold={hold}
.csparam lead={lead}
.csparam windows={windows}

* the cells' resistor and capacitor spread, echoed to the log to show which one a run was made at
.csparam rfac={rfac}
.csparam cfac={cfac}

* supplies
Vpi vddpi 0 {vdd}
Vbufd vddbufd 0 {vdd}
Vbufe vddbufe 0 {vdd}
Vbench vddbench 0 {vdd}

* bias
Iref vddbench iref 25u
Xbias iref vcm ibctle ibsum ibdac ibpi vddbench 0 rx_bias
* stand-ins for the diodes of the other blocks
Rctle ibctle 0 14k
Rsum ibsum 0 3.5k
Rdac ibdac 0 1.4k

* quadrature clocks through 50 ohm per side
* each starts in the middle of a high level, so the ac couplings start settled
* i rises at 3/4 of each period
.param high={cm+swing/4} low={cm-swing/4}
Vip sip 0 pwl(0 {cm} {edge/2} {high} {period/4-edge/2} {high} {period/4+edge/2} {low} {3*period/4-edge/2} {low} {3*period/4+edge/2} {high} {5*period/4-edge/2} {high}) r={period/4-edge/2}
Vin sin 0 pwl(0 {cm} {edge/2} {low} {period/4-edge/2} {low} {period/4+edge/2} {high} {3*period/4-edge/2} {high} {3*period/4+edge/2} {low} {5*period/4-edge/2} {low}) r={period/4-edge/2}
Vqp sqp 0 pwl(0 {cm} {edge/2} {high} {period/4-edge/2} {high} {period/4+edge/2} {low} {3*period/4-edge/2} {low} {3*period/4+edge/2} {high} {5*period/4-edge/2} {high}) r={period/4-edge/2} td={period/4}
Vqn sqn 0 pwl(0 {cm} {edge/2} {low} {period/4-edge/2} {low} {period/4+edge/2} {high} {3*period/4-edge/2} {high} {3*period/4+edge/2} {low} {5*period/4-edge/2} {low}) r={period/4-edge/2} td={period/4}
Rip sip ip 50
Rin sin in 50
Rqp sqp qp 50
Rqn sqn qn 50

* code bits, one step a window from code 60 through 63, 0 to 63 and back to 0
* the four leading steps put the clock buffers in the state of a running sweep before code 0 is measured
* 1k stands in for the logic's drivers
Vc31 s31 0 pwl(0 {vdd} {tc(4)} {vdd} {tc(4)+edge} 0 {tc(36)} 0 {tc(36)+edge} {vdd} {tc(68)} {vdd} {tc(68)+edge} 0)
Vc30 s30 0 pwl(0 0 {tc(20)} 0 {tc(20)+edge} {vdd} {tc(52)} {vdd} {tc(52)+edge} 0)
Vc29 s29 0 pwl(0 {vdd} {tc(3)} {vdd} {tc(3)+edge} 0 {tc(35)} 0 {tc(35)+edge} {vdd} {tc(67)} {vdd} {tc(67)+edge} 0)
Vc28 s28 0 pwl(0 0 {tc(19)} 0 {tc(19)+edge} {vdd} {tc(51)} {vdd} {tc(51)+edge} 0)
Vc27 s27 0 pwl(0 {vdd} {tc(2)} {vdd} {tc(2)+edge} 0 {tc(34)} 0 {tc(34)+edge} {vdd} {tc(66)} {vdd} {tc(66)+edge} 0)
Vc26 s26 0 pwl(0 0 {tc(18)} 0 {tc(18)+edge} {vdd} {tc(50)} {vdd} {tc(50)+edge} 0)
Vc25 s25 0 pwl(0 {vdd} {tc(1)} {vdd} {tc(1)+edge} 0 {tc(33)} 0 {tc(33)+edge} {vdd} {tc(65)} {vdd} {tc(65)+edge} 0)
Vc24 s24 0 pwl(0 0 {tc(17)} 0 {tc(17)+edge} {vdd} {tc(49)} {vdd} {tc(49)+edge} 0)
Vc23 s23 0 pwl(0 0 {tc(32)} 0 {tc(32)+edge} {vdd} {tc(64)} {vdd} {tc(64)+edge} 0)
Vc22 s22 0 pwl(0 0 {tc(16)} 0 {tc(16)+edge} {vdd} {tc(48)} {vdd} {tc(48)+edge} 0)
Vc21 s21 0 pwl(0 0 {tc(31)} 0 {tc(31)+edge} {vdd} {tc(63)} {vdd} {tc(63)+edge} 0)
Vc20 s20 0 pwl(0 0 {tc(15)} 0 {tc(15)+edge} {vdd} {tc(47)} {vdd} {tc(47)+edge} 0)
Vc19 s19 0 pwl(0 0 {tc(30)} 0 {tc(30)+edge} {vdd} {tc(62)} {vdd} {tc(62)+edge} 0)
Vc18 s18 0 pwl(0 0 {tc(14)} 0 {tc(14)+edge} {vdd} {tc(46)} {vdd} {tc(46)+edge} 0)
Vc17 s17 0 pwl(0 0 {tc(29)} 0 {tc(29)+edge} {vdd} {tc(61)} {vdd} {tc(61)+edge} 0)
Vc16 s16 0 pwl(0 0 {tc(13)} 0 {tc(13)+edge} {vdd} {tc(45)} {vdd} {tc(45)+edge} 0)
Vc15 s15 0 pwl(0 0 {tc(28)} 0 {tc(28)+edge} {vdd} {tc(60)} {vdd} {tc(60)+edge} 0)
Vc14 s14 0 pwl(0 0 {tc(12)} 0 {tc(12)+edge} {vdd} {tc(44)} {vdd} {tc(44)+edge} 0)
Vc13 s13 0 pwl(0 0 {tc(27)} 0 {tc(27)+edge} {vdd} {tc(59)} {vdd} {tc(59)+edge} 0)
Vc12 s12 0 pwl(0 0 {tc(11)} 0 {tc(11)+edge} {vdd} {tc(43)} {vdd} {tc(43)+edge} 0)
Vc11 s11 0 pwl(0 0 {tc(26)} 0 {tc(26)+edge} {vdd} {tc(58)} {vdd} {tc(58)+edge} 0)
Vc10 s10 0 pwl(0 0 {tc(10)} 0 {tc(10)+edge} {vdd} {tc(42)} {vdd} {tc(42)+edge} 0)
Vc9 s9 0 pwl(0 0 {tc(25)} 0 {tc(25)+edge} {vdd} {tc(57)} {vdd} {tc(57)+edge} 0)
Vc8 s8 0 pwl(0 0 {tc(9)} 0 {tc(9)+edge} {vdd} {tc(41)} {vdd} {tc(41)+edge} 0)
Vc7 s7 0 pwl(0 0 {tc(24)} 0 {tc(24)+edge} {vdd} {tc(56)} {vdd} {tc(56)+edge} 0)
Vc6 s6 0 pwl(0 0 {tc(8)} 0 {tc(8)+edge} {vdd} {tc(40)} {vdd} {tc(40)+edge} 0)
Vc5 s5 0 pwl(0 0 {tc(23)} 0 {tc(23)+edge} {vdd} {tc(55)} {vdd} {tc(55)+edge} 0)
Vc4 s4 0 pwl(0 0 {tc(7)} 0 {tc(7)+edge} {vdd} {tc(39)} {vdd} {tc(39)+edge} 0)
Vc3 s3 0 pwl(0 0 {tc(22)} 0 {tc(22)+edge} {vdd} {tc(54)} {vdd} {tc(54)+edge} 0)
Vc2 s2 0 pwl(0 0 {tc(6)} 0 {tc(6)+edge} {vdd} {tc(38)} {vdd} {tc(38)+edge} 0)
Vc1 s1 0 pwl(0 0 {tc(21)} 0 {tc(21)+edge} {vdd} {tc(53)} {vdd} {tc(53)+edge} 0)
Vc0 s0 0 pwl(0 0 {tc(5)} 0 {tc(5)+edge} {vdd} {tc(37)} {vdd} {tc(37)+edge} 0)
Rc31 s31 c31 1k
Rc30 s30 c30 1k
Rc29 s29 c29 1k
Rc28 s28 c28 1k
Rc27 s27 c27 1k
Rc26 s26 c26 1k
Rc25 s25 c25 1k
Rc24 s24 c24 1k
Rc23 s23 c23 1k
Rc22 s22 c22 1k
Rc21 s21 c21 1k
Rc20 s20 c20 1k
Rc19 s19 c19 1k
Rc18 s18 c18 1k
Rc17 s17 c17 1k
Rc16 s16 c16 1k
Rc15 s15 c15 1k
Rc14 s14 c14 1k
Rc13 s13 c13 1k
Rc12 s12 c12 1k
Rc11 s11 c11 1k
Rc10 s10 c10 1k
Rc9 s9 c9 1k
Rc8 s8 c8 1k
Rc7 s7 c7 1k
Rc6 s6 c6 1k
Rc5 s5 c5 1k
Rc4 s4 c4 1k
Rc3 s3 c3 1k
Rc2 s2 c2 1k
Rc1 s1 c1 1k
Rc0 s0 c0 1k

* interpolator and clock buffers
Xpi ip in qp qn c31 c30 c29 c28 c27 c26 c25 c24 c23 c22 c21 c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 dp dn ep en ibpi vddpi 0 rx_pi
Xbufd dp dn ckd ckdb vddbufd 0 rx_clkbuf
Xbufe ep en cke ckeb vddbufe 0 rx_clkbuf

* 40 fF stands in for the slicer, mux and divider clocks on each output
Cckd ckd 0 40f
Cckdb ckdb 0 40f
Ccke cke 0 40f
Cckeb ckeb 0 40f

* wire load of the nets between the blocks
Cw1 ibpi 0 {0.15f*wire}
Cw2 dp 0 {0.15f*wire}
Cw3 dn 0 {0.15f*wire}
Cw4 ep 0 {0.15f*wire}
Cw5 en 0 {0.15f*wire}
Cw6 ckd 0 {0.15f*wire}
Cw7 ckdb 0 {0.15f*wire}
Cw8 cke 0 {0.15f*wire}
Cw9 ckeb 0 {0.15f*wire}

.control
* the code steps every 65/64 period, so each step lands at one phase of the clock as the logic's would
* a first run finds where the data slice rises at code 0, and every step then lands 25 ps after the
* edge slice rises and 125 ps before the next rising data crossing
tran 1p $&settle 0 3p
let tend = time[length(time)-1]
echo "sim_stop = $&settle"
echo "sim_end = $&tend"
meas tran crossing when v(dp)=v(dn) rise=last
let offset = crossing - period*floor(crossing/period)
let start = settle + offset + period/4 + 25p
alterparam first = $&start
reset
tran 1p $&tstop 0 3p
let tend = time[length(time)-1]
echo "sim_stop = $&tstop"
echo "sim_end = $&tend"
echo "passives at rfac $&rfac and cfac $&cfac"

* supply current over the sweep
meas tran pi_current avg i(vpi) from=$&first to=$&tstop
meas tran clkbuf_current avg i(vbufd) from=$&first to=$&tstop
let pi_current_ua = -pi_current*1e6
let clkbuf_current_ua = -clkbuf_current*1e6
echo "pi_current_ua = $&pi_current_ua"
echo "clkbuf_current_ua = $&clkbuf_current_ua"

* waveforms and schedule for bench/pi_post.py
let vi = v(ip) - v(in)
let vckd = v(ckd)
let vcke = v(cke)
let vd = v(dp) - v(dn)
let ve = v(ep) - v(en)
set wr_singlescale
set wr_vecnames
wrdata pi_wave.txt vi vckd vcke vd ve
echo "period $&period" > pi_schedule.txt
echo "first $&first" >> pi_schedule.txt
echo "hold $&hold" >> pi_schedule.txt
echo "lead $&lead" >> pi_schedule.txt
echo "windows $&windows" >> pi_schedule.txt
let data_lag = period/8
let edge_lag = 3*period/8
echo "data_lag $&data_lag" >> pi_schedule.txt
echo "edge_lag $&edge_lag" >> pi_schedule.txt
.endc
.end
