summer, slicers, threshold dacs and look-ahead mux of the even data path, loaded as in the lane
.param vic={vdd-0.11}
.param in0=0 in1=0 in2=0 in3=0 in4=0 in5=0 in6=0 in7=0 in8=0
.param selstart=1 selmove=0
.param plus=0 minus=0 error=0 tap=0
.param period=100p smallest=10u
.csparam vddc={vdd}
.csparam period={period}
.csparam smallest={smallest}

* supplies and bias, 25 uA a block as the lane's shared mirrors split it
Vdd vdd 0 {vdd}
Isum vdd ibsum 25u
Idac vdd ibdac 75u

* ctle output stand-in, 220 ohm per side like its loads, 20 ps edges
* the level changes at each falling ckd edge, so bit k is sampled on ckd rise k
Vinp insp 0 PWL(0 {vic+in0/2} 190p {vic+in0/2} 210p {vic+in1/2} 390p {vic+in1/2} 410p {vic+in2/2} 590p {vic+in2/2} 610p {vic+in3/2} 790p {vic+in3/2} 810p {vic+in4/2} 990p {vic+in4/2} 1010p {vic+in5/2} 1190p {vic+in5/2} 1210p {vic+in6/2} 1390p {vic+in6/2} 1410p {vic+in7/2} 1590p {vic+in7/2} 1610p {vic+in8/2})
Vinn insn 0 PWL(0 {vic-in0/2} 190p {vic-in0/2} 210p {vic-in1/2} 390p {vic-in1/2} 410p {vic-in2/2} 590p {vic-in2/2} 610p {vic-in3/2} 790p {vic-in3/2} 810p {vic-in4/2} 990p {vic-in4/2} 1010p {vic-in5/2} 1190p {vic-in5/2} 1210p {vic-in6/2} 1390p {vic-in6/2} 1410p {vic-in7/2} 1590p {vic-in7/2} 1610p {vic-in8/2})
Rinp insp inp {220*rfac}
Rinn insn inn {220*rfac}
Cinp inp 0 {0.15f*wire}
Cinn inn 0 {0.15f*wire}

* clocks, ckd rising at 100 ps + 200 ps k, through a driver of rx_clkbuf's last two stages
.subckt clockdriver a y vdd
N1n m a 0 0 nmos_slvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perim+end_perim} pdej={20*fin_perim+end_perim}
N1p m a vdd vdd pmos_slvt l=20n nfin=26 asej={26*fin_area} adej={26*fin_area} psej={26*fin_perim+end_perim} pdej={26*fin_perim+end_perim}
N2n y m 0 0 nmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+end_perim} pdej={48*fin_perim+end_perim}
N2p y m vdd vdd pmos_slvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim}
Cm m 0 {0.15f*wire}
.ends
Vckd ckdsource 0 PULSE(0 {vdd} 80p 20p 20p 80p 200p)
Vckdb ckdbsource 0 PULSE({vdd} 0 80p 20p 20p 80p 200p)
Rckd ckdsource ckdin 50
Rckdb ckdbsource ckdbin 50
Xckd ckdin ckd vdd clockdriver
Xckdb ckdbin ckdb vdd clockdriver
* the rest of each clock net (the odd mux, demultiplexers, divider and route), to the 40 fF that
* rx_clkbuf is sized for
Cckd ckd 0 {38f*cfac}
Cckdb ckdb 0 {38f*cfac}

* summer, taps 2 and 3 of the lane
* h2 takes this path's own mux output, h3 the odd path's r2
Xsum inp inn sump sumn dp dn oddr2p oddr2n tap5 tap4 tap3 tap2 tap1 tap0 0 0 0 0 0 0 0 ibsum vdd 0 rx_sum_data
Csump sump 0 {0.15f*wire}
Csumn sumn 0 {0.15f*wire}

* threshold dacs, sign and magnitude codes held by the logic
Xdacplus plus7 plus6 plus5 plus4 plus3 plus2 plus1 plus0 plusrefp plusrefn ibdac vdd 0 rx_thdac
Xdacminus minus7 minus6 minus5 minus4 minus3 minus2 minus1 minus0 minusrefp minusrefn ibdac vdd 0 rx_thdac
Xdacerror ecode7 ecode6 ecode5 ecode4 ecode3 ecode2 ecode1 ecode0 erefp erefn ibdac vdd 0 rx_thdac
Cplusrefp plusrefp 0 {0.15f*wire}
Cplusrefn plusrefn 0 {0.15f*wire}
Cminusrefp minusrefp 0 {0.15f*wire}
Cminusrefn minusrefn 0 {0.15f*wire}
Cerefp erefp 0 {0.15f*wire}
Cerefn erefn 0 {0.15f*wire}

* slicers
Xplus sump sumn plusrefp plusrefn ckd plusqp plusqn vdd 0 rx_slicer
Xminus sump sumn minusrefp minusrefn ckd minusqp minusqn vdd 0 rx_slicer
Xerror sump sumn erefp erefn ckd eqp eqn vdd 0 rx_slicer
Cplusqp plusqp 0 {0.15f*wire}
Cplusqn plusqn 0 {0.15f*wire}
Cminusqp minusqp 0 {0.15f*wire}
Cminusqn minusqn 0 {0.15f*wire}
Ceqp eqp 0 {0.15f*wire}
Ceqn eqn 0 {0.15f*wire}

* look-ahead mux, selected by the odd path's decision
Xmux plusqp plusqn minusqp minusqn oddp oddn ckd ckdb dp dn r1p r1n r2p r2n vdd 0 rx_lamux

* gate loads of the next stages, drains and tails at their levels in the lane
Vtapdrain tapdrain 0 {vdd-0.17}
Vtaptail taptail 0 0.3
Vselectdrain selectdrain 0 0.2
Vselectpull selectpull 0 {vdd-0.2}
.subckt tappair8 d tapdrain taptail
Na tapdrain d taptail 0 nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nb tapdrain d taptail 0 nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
.ends
.subckt tappair12 d tapdrain taptail
Na tapdrain d taptail 0 nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
Nb tapdrain d taptail 0 nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
.ends
.subckt muxselect s selectdrain selectpull vdd
Nn1 selectdrain s 0 0 nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim}
Nn2 selectdrain s 0 0 nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim}
Np1 selectpull s vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Np2 selectpull s vdd vdd pmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
.ends
.subckt demuxinput d vdd
Np1 out1 d vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nn1 out2 d 0 0 nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Np2 out3 d vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nn2 out4 d 0 0 nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
.ends

* mux outputs: edge 270 g2, the odd and edge 90 mux selects, the demultiplexer
Xloaddpg2 dp tapdrain taptail tappair12
Xloaddng2 dn tapdrain taptail tappair12
Xloaddpodd dp selectdrain selectpull vdd muxselect
Xloaddnodd dn selectdrain selectpull vdd muxselect
Xloaddpedge dp selectdrain selectpull vdd muxselect
Xloaddnedge dn selectdrain selectpull vdd muxselect
Xloaddpdemux dp vdd demuxinput
Cdp dp 0 {0.15f*wire}
Cdn dn 0 {0.15f*wire}

* r1 to edge 90 g3, r2 to odd h3
Xloadr1p r1p tapdrain taptail tappair8
Xloadr1n r1n tapdrain taptail tappair8
Xloadr2p r2p tapdrain taptail tappair8
Xloadr2n r2n tapdrain taptail tappair8
Cr1p r1p 0 {0.15f*wire}
Cr1n r1n 0 {0.15f*wire}
Cr2p r2p 0 {0.15f*wire}
Cr2n r2n 0 {0.15f*wire}

* error slicer to its demultiplexer
Xloaderror eqp vdd demuxinput

* odd path outputs, driven like rx_lamux's output stages
.subckt muxoutput a y vdd
N1n m a 0 0 nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
N1p m a vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
N2n y m 0 0 nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
N2p y m vdd vdd pmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Cm m 0 {0.15f*wire}
.ends
.subckt copyoutput a y vdd
N1n y a 0 0 nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
N1p y a vdd vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim}
.ends

* odd decision, the select of this mux, moving once in each of two ckd high phases when selmove is 1
Vodd oddsource 0 PWL(0 {vdd*selstart} 715p {vdd*selstart} 735p {vdd*abs(selstart-selmove)} 1115p {vdd*abs(selstart-selmove)} 1135p {vdd*selstart})
Voddb oddbsource 0 PWL(0 {vdd*(1-selstart)} 715p {vdd*(1-selstart)} 735p {vdd*(1-abs(selstart-selmove))} 1115p {vdd*(1-abs(selstart-selmove))} 1135p {vdd*(1-selstart)})
Xoddp oddsource oddp vdd muxoutput
Xoddn oddbsource oddn vdd muxoutput
Xloadoddph2 oddp tapdrain taptail tappair8
Xloadoddnh2 oddn tapdrain taptail tappair8
Xloadoddpg2 oddp tapdrain taptail tappair12
Xloadoddng2 oddn tapdrain taptail tappair12
Xloadoddpedge oddp selectdrain selectpull vdd muxselect
Xloadoddnedge oddn selectdrain selectpull vdd muxselect
Xloadoddpdemux oddp vdd demuxinput
Coddp oddp 0 {0.15f*wire}
Coddn oddn 0 {0.15f*wire}

* odd r2, static, into h3
Xoddr2p 0 oddr2p vdd copyoutput
Xoddr2n vdd oddr2n vdd copyoutput
Coddr2p oddr2p 0 {0.15f*wire}
Coddr2n oddr2n 0 {0.15f*wire}

* code bits
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1))}
Vtap5 tap5 0 {vdd*bit(tap,5)}
Vtap4 tap4 0 {vdd*bit(tap,4)}
Vtap3 tap3 0 {vdd*bit(tap,3)}
Vtap2 tap2 0 {vdd*bit(tap,2)}
Vtap1 tap1 0 {vdd*bit(tap,1)}
Vtap0 tap0 0 {vdd*bit(tap,0)}
Vplus7 plus7 0 {vdd*bit(plus,7)}
Vplus6 plus6 0 {vdd*bit(plus,6)}
Vplus5 plus5 0 {vdd*bit(plus,5)}
Vplus4 plus4 0 {vdd*bit(plus,4)}
Vplus3 plus3 0 {vdd*bit(plus,3)}
Vplus2 plus2 0 {vdd*bit(plus,2)}
Vplus1 plus1 0 {vdd*bit(plus,1)}
Vplus0 plus0 0 {vdd*bit(plus,0)}
Vminus7 minus7 0 {vdd*bit(minus,7)}
Vminus6 minus6 0 {vdd*bit(minus,6)}
Vminus5 minus5 0 {vdd*bit(minus,5)}
Vminus4 minus4 0 {vdd*bit(minus,4)}
Vminus3 minus3 0 {vdd*bit(minus,3)}
Vminus2 minus2 0 {vdd*bit(minus,2)}
Vminus1 minus1 0 {vdd*bit(minus,1)}
Vminus0 minus0 0 {vdd*bit(minus,0)}
Verror7 ecode7 0 {vdd*bit(error,7)}
Verror6 ecode6 0 {vdd*bit(error,6)}
Verror5 ecode5 0 {vdd*bit(error,5)}
Verror4 ecode4 0 {vdd*bit(error,4)}
Verror3 ecode3 0 {vdd*bit(error,3)}
Verror2 ecode2 0 {vdd*bit(error,2)}
Verror1 ecode1 0 {vdd*bit(error,1)}
Verror0 ecode0 0 {vdd*bit(error,0)}

* the dac loops start near their operating point, which keeps the op off source stepping
.options noopiter
.nodeset v(xdacplus.gate)=0.33 v(xdacplus.top)=0.68 v(xdacplus.control)=0.47
.nodeset v(xdacplus.mirror)=0.49 v(xdacplus.tail)=0.28
.nodeset v(xdacminus.gate)=0.33 v(xdacminus.top)=0.68 v(xdacminus.control)=0.47
.nodeset v(xdacminus.mirror)=0.49 v(xdacminus.tail)=0.28
.nodeset v(xdacerror.gate)=0.33 v(xdacerror.top)=0.68 v(xdacerror.control)=0.47
.nodeset v(xdacerror.mirror)=0.49 v(xdacerror.tail)=0.28

.control
let half = vddc/2

* summer gain and offset and the S+ threshold, with S+ at code 0 for the decision run,
* S- and E at -60 and +140 mV, and h2 off
alterparam plus = 0
alterparam minus = 158
alterparam error = 70
alterparam tap = 0
alterparam in0 = 0.02
reset
op
let first = v(sump) - v(sumn)
set first = "$&first"
let threshold = v(plusrefp) - v(plusrefn)
set threshold = "$&threshold"
alterparam in0 = -0.02
reset
op
let gain = ($first - (v(sump) - v(sumn)))/0.04
let offset = ($first + (v(sump) - v(sumn)))/2
set gain = "$&gain"
set offset = "$&offset"
if (gain lt 0.5) | (gain gt 3)
  echo "error: summer gain $&gain out of range"
end
destroy all

* decision run: the input alternates about S+ at 10 mV up to bit 4, 1 mV for bits 5 and 6,
* 0.1 mV for bits 7 and 8, and the select holds S+
let level = ($threshold - 0.01 - $offset)/$gain
set level = "$&level"
alterparam in0 = $level
alterparam in2 = $level
alterparam in4 = $level
let level = ($threshold + 0.01 - $offset)/$gain
set level = "$&level"
alterparam in1 = $level
alterparam in3 = $level
let level = ($threshold + 0.001 - $offset)/$gain
set level = "$&level"
alterparam in5 = $level
let level = ($threshold - 0.001 - $offset)/$gain
set level = "$&level"
alterparam in6 = $level
let level = ($threshold + 0.0001 - $offset)/$gain
set level = "$&level"
alterparam in7 = $level
let level = ($threshold - 0.0001 - $offset)/$gain
set level = "$&level"
alterparam in8 = $level
alterparam selstart = 1
alterparam selmove = 0

* the mux edges leave a residue of up to about 1 mV on the summer output through the h2 pair at
* code 0, which the operating point cannot show, so bits 3 to 8 are moved by what two runs read
set targets = ( 0.01 -0.01 0.001 -0.001 0.0001 -0.0001 )
set corrections = ( 0 0 0 0 0 0 )
foreach pass 1 2
  reset
  tran 0.5p 1.85n
  let tend = time[length(time)-1]
  echo "sim_stop = 1.85e-9"
  echo "sim_end = $&tend"
  let sampled = v(sump) - v(sumn) - v(plusrefp) + v(plusrefn)
  foreach case 1 2 3 4 5 6
    let bit = $case + 2
    set bit = "$&bit"
    let rise = bit + 1
    meas tran clockstart when v(ckd)=$&vddc*0.1 rise=$&rise
    meas tran input find sampled at=$&clockstart
    let correction = $corrections[$case] + input - $targets[$case]
    set correction$case = "$&correction"
    let level = ($threshold + $targets[$case] - $offset - correction)/$gain
    set level = "$&level"
    alterparam in$bit = $level
  end
  set corrections = ( $correction1 $correction2 $correction3 $correction4 $correction5 $correction6 )
  destroy all
end
reset
tran 0.5p 1.85n
let tend = time[length(time)-1]
echo "sim_stop = 1.85e-9"
echo "sim_end = $&tend"
let sampled = v(sump) - v(sumn) - v(plusrefp) + v(plusrefn)

* clock to q and mux delay of each bit, to the later rail of each pair
* the input is read as the clock starts to rise, before the slicer's kickback reaches the summer
foreach bit 3 4 5 6 7 8
  let rise = $bit + 1
  let parity = $bit - 2*floor($bit/2)
  meas tran clockup when v(ckd)=$&half rise=$&rise
  meas tran clockstart when v(ckd)=$&vddc*0.1 rise=$&rise
  meas tran input find sampled at=$&clockstart
  if parity gt 0.5
    meas tran qrail1 when v(plusqp)=$&half rise=1 td=$&clockup
    meas tran qrail2 when v(plusqn)=$&half fall=1 td=$&clockup
    meas tran drail1 when v(dp)=$&half rise=1 td=$&clockup
    meas tran drail2 when v(dn)=$&half fall=1 td=$&clockup
  else
    meas tran qrail1 when v(plusqp)=$&half fall=1 td=$&clockup
    meas tran qrail2 when v(plusqn)=$&half rise=1 td=$&clockup
    meas tran drail1 when v(dp)=$&half fall=1 td=$&clockup
    meas tran drail2 when v(dn)=$&half rise=1 td=$&clockup
  end
  if input*(2*parity - 1) le 0
    echo "error: bit $bit sampled $&input V, the wrong sign"
  end
  let q = (qrail1 gt qrail2 ? qrail1 : qrail2) - clockup
  let d = (drail1 gt drail2 ? drail1 : drail2) - clockup
  if (q le 0) | (d le q) | (d gt 2*period)
    echo "error: bit $bit decided out of order or a clock late"
  end
  set q$bit = "$&q"
  set d$bit = "$&d"
  let magnitude = abs(input)
  set v$bit = "$&magnitude"
end

* clock slew at the slicers
meas tran slew20 when v(ckd)=$&vddc*0.2 rise=4
meas tran slew80 when v(ckd)=$&vddc*0.8 rise=4
let clockslew = (slew80 - slew20)*1e12
set clockslew = "$&clockslew"
destroy all

* the sampled inputs must be near the levels asked for
* at slow they read up to 20% and 0.5 mV above them, so the figures use the sampled values
let ratio10 = ($v3 + $v4)/0.02
let ratio1 = ($v5 + $v6)/0.002
if (ratio10 lt 0.7) | (ratio10 gt 1.4) | (ratio1 lt 0.5) | (ratio1 gt 2) | ($v7 gt $v5/2) | ($v8 gt $v6/2)
  echo "error: sampled inputs $v3 $v4 $v5 $v6 $v7 $v8 V are off the levels asked for"
end

* regeneration from the means of both decisions at the two small levels, in which an offset
* cancels to first order, then clock to q and mux delay moved onto exactly 10 mV
let mean1 = ($q5 + $q6)/2
let mean01 = ($q7 + $q8)/2
let input1 = ($v5 + $v6)/2
let input01 = ($v7 + $v8)/2
let regeneration = (mean01 - mean1)/ln(input1/input01)
if (regeneration le 0) | (regeneration gt 20p)
  echo "error: regeneration time constant $&regeneration s out of range"
end
let q3 = $q3 + regeneration*ln($v3/0.01)
let q4 = $q4 + regeneration*ln($v4/0.01)
let d3 = $d3 + regeneration*ln($v3/0.01)
let d4 = $d4 + regeneration*ln($v4/0.01)
let tcq10 = (q3 gt q4 ? q3 : q4)
let td10 = (d3 gt d4 ? d3 : d4)
let mean10 = (q3 + q4)/2
let extra = mean01 + regeneration*ln(input01/smallest) - mean10

* the least input still decided before the other path's mux needs its select
let least = input01*exp(-(period - td10 - (mean01 - mean10))/regeneration)

let tap1 = (period - td10 - extra)*1e12
let g1 = (period/2 + tcq10 - td10)*1e12
let g2 = (1.5*period - td10)*1e12
let tcq10 = tcq10*1e12
let td10 = td10*1e12
let extra = extra*1e12
let regeneration = regeneration*1e12
let least = least*1e6
echo "clk_to_q_ps = $&tcq10"
echo "mux_td_ps = $&td10"
echo "slicer_extra_ps = $&extra"
echo "regeneration_ps = $&regeneration"
echo "least_input_uv = $&least"
echo "tap1_setup_ps = $&tap1"
echo "g1_setup_ps = $&g1"
echo "g2_setup_ps = $&g2"
echo "clock_slew_ps = $clockslew"
set td10 = "$&td10"

* select and tap run: input at zero between S+ at +100 mV and S- at -100 mV, h2 adding 20 LSB,
* and the odd decision moving in the high phases of ckd 3 and 5
alterparam plus = 50
alterparam minus = 178
alterparam tap = 52
alterparam in0 = 0
alterparam in1 = 0
alterparam in2 = 0
alterparam in3 = 0
alterparam in4 = 0
alterparam in5 = 0
alterparam in6 = 0
alterparam in7 = 0
alterparam in8 = 0
alterparam selstart = 0
alterparam selmove = 1
reset
tran 0.5p 1.55n
let tend = time[length(time)-1]
echo "sim_stop = 1.55e-9"
echo "sim_end = $&tend"
let sampled = v(sump) - v(sumn)
let tapinput = v(dp) - v(dn)
foreach step 1 2
  if $step = 1
    meas tran selectedge when v(oddp)=$&half rise=1 from=600p
    meas tran railp when v(dp)=$&half fall=1 td=$&selectedge
    meas tran railn when v(dn)=$&half rise=1 td=$&selectedge
  else
    meas tran selectedge when v(oddp)=$&half fall=1 from=1000p
    meas tran railp when v(dp)=$&half rise=1 td=$&selectedge
    meas tran railn when v(dn)=$&half fall=1 td=$&selectedge
  end
  let select = (railp gt railn ? railp : railn) - selectedge
  meas tran crossing when tapinput=0 cross=1 from=$&selectedge
  let setuptime = crossing + 2*period - $td10*1e-12
  let endtime = crossing + 300p
  meas tran before find sampled at=$&selectedge
  meas tran after find sampled at=$&endtime
  meas tran atsetup find sampled at=$&setuptime
  let size = abs(after - before)
  if (size lt 0.02) | (size gt 0.3)
    echo "error: tap step of $&size V out of range"
  end

  * the time constant is read as the lag from the tap input's crossing to 63% of the step, an upper
  * bound that the overshoot of 1 to 2% left by the recovering tap tails does not upset
  let level63 = before + (1 - exp(-1))*(after - before)
  if after gt before
    meas tran time63 when sampled=$&level63 rise=1 from=$&selectedge
  else
    meas tran time63 when sampled=$&level63 fall=1 from=$&selectedge
  end
  let tau = time63 - crossing
  let settled = (atsetup - before)/(after - before)*100
  set select$step = "$&select"
  set tau$step = "$&tau"
  set settled$step = "$&settled"
end
let selecttoout = ($select1 gt $select2 ? $select1 : $select2)*1e12
let tau = ($tau1 gt $tau2 ? $tau1 : $tau2)*1e12
let settled = ($settled1 lt $settled2 ? $settled1 : $settled2)
echo "select_to_out_ps = $&selecttoout"
echo "tau_ps = $&tau"
echo "tap_settling_pct = $&settled"
.endc
.end
