look-ahead mux clock to out, select to out and retimed copies
.param cm={vdd-0.17} tap=0.05 overdrive=0.01
.csparam vddc={vdd}

* supplies, the mux under the clock to out test on its own
Vdd vdd 0 {vdd}
Vmux vddmux 0 {vdd}

* 5 GHz clock and its complement, each through two inverters
* every clock net carries 25 fF besides the cells here, about 40 fF in all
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
Cclock clk 0 25f
Cclockb clkb 0 25f

* thresholds of the speculative pair, +tap for S+ and -tap for S-, through 200 ohm
Vplusp plusrefpsource 0 {cm+tap/2}
Vplusn plusrefnsource 0 {cm-tap/2}
Vminusp minusrefpsource 0 {cm-tap/2}
Vminusn minusrefnsource 0 {cm+tap/2}
Rplusp plusrefpsource plusrefp 200
Rplusn plusrefnsource plusrefn 200
Rminusp minusrefpsource minusrefp 200
Rminusn minusrefnsource minusrefn 200

* clock to out: the summer output steps about the S+ threshold every clock, and the select holds S+
Vtogglep togglepsource 0 PULSE({cm+(tap-overdrive)/2} {cm+(tap+overdrive)/2} 30p 20p 20p 180p 400p)
Vtogglen togglensource 0 PULSE({cm-(tap-overdrive)/2} {cm-(tap+overdrive)/2} 30p 20p 20p 180p 400p)
Rtogglep togglepsource togglep 200
Rtogglen togglensource togglen 200
Xtoggleplus togglep togglen plusrefp plusrefn clk toggle_spp toggle_spn vdd 0 rx_slicer
Xtoggleminus togglep togglen minusrefp minusrefn clk toggle_smp toggle_smn vdd 0 rx_slicer
Nholdselp toggle_selp 0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nholdseln toggle_seln vdd 0 0 nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Xtoggle toggle_spp toggle_spn toggle_smp toggle_smn toggle_selp toggle_seln clk clkb toggle_dp toggle_dn toggle_r1p toggle_r1n toggle_r2p toggle_r2n vddmux 0 rx_lamux

* select to out: the summer output rests between the thresholds (S+ low, S- high) and the select moves
* select edges, 800 ps pattern: rising in the low phase of clock 0, falling in the high phase of
* clock 1, rising in the high phase of clock 2, falling in the low phase of clock 2
Vrestp restpsource 0 {cm}
Vrestn restnsource 0 {cm}
Rrestp restpsource restp 200
Rrestn restnsource restn 200
Xrestplus restp restn plusrefp plusrefn clk rest_spp rest_spn vdd 0 rx_slicer
Xrestminus restp restn minusrefp minusrefn clk rest_smp rest_smn vdd 0 rx_slicer
Vselect selectsource 0 PWL(0 0 218p 0 238p {vdd} 318p {vdd} 338p 0 518p 0 538p {vdd} 618p {vdd} 638p 0 800p 0) r=0
Vselectb selectbsource 0 PWL(0 {vdd} 218p {vdd} 238p 0 318p 0 338p {vdd} 518p {vdd} 538p 0 618p 0 638p {vdd} 800p {vdd}) r=0
Nselect1p selectmid selectsource vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nselect1n selectmid selectsource 0 0 nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nselect2p rest_selp selectmid vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
Nselect2n rest_selp selectmid 0 0 nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nselectb1p selectbmid selectbsource vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nselectb1n selectbmid selectbsource 0 0 nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nselectb2p rest_seln selectbmid vdd vdd pmos_lvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
Nselectb2n rest_seln selectbmid 0 0 nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Xrest rest_spp rest_spn rest_smp rest_smn rest_selp rest_seln clk clkb rest_dp rest_dn rest_r1p rest_r1n rest_r2p rest_r2n vdd 0 rx_lamux

* loads of each mux output: two summer tap pairs (8 fins each, drain and source at the summer's
* output and tail levels), three mux selects, a demux input (an inverter of 2 fins a side) and 0.3 fF
* of route; r1 and r2 drive one tap pair each
Vtapdrain tapdrain 0 {cm}
Vtaptail taptail 0 0.15
.subckt tapgate gate drain tail
Ntap drain gate tail 0 nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
.ends
.subckt demuxin d vdd
Ninp out d vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ninn out d 0 0 nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Cout out 0 0.3f
.ends
.subckt muxload dp dn r1p r1n r2p r2n clk clkb tapdrain taptail vdd
Xtap1p dp tapdrain taptail tapgate
Xtap1n dn tapdrain taptail tapgate
Xtap2p dp tapdrain taptail tapgate
Xtap2n dn tapdrain taptail tapgate
Xsel1 0 vdd vdd 0 dp dn clk clkb out1p out1n out1r1p out1r1n out1r2p out1r2n vdd 0 rx_lamux
Xsel2 0 vdd vdd 0 dp dn clk clkb out2p out2n out2r1p out2r1n out2r2p out2r2n vdd 0 rx_lamux
Xsel3 0 vdd vdd 0 dp dn clk clkb out3p out3n out3r1p out3r1n out3r2p out3r2n vdd 0 rx_lamux
Xdemux dp vdd demuxin
Croutep dp 0 0.3f
Crouten dn 0 0.3f
Xtapr1p r1p tapdrain taptail tapgate
Xtapr1n r1n tapdrain taptail tapgate
Xtapr2p r2p tapdrain taptail tapgate
Xtapr2n r2n tapdrain taptail tapgate
Croute1p r1p 0 0.3f
Croute1n r1n 0 0.3f
Croute2p r2p 0 0.3f
Croute2n r2n 0 0.3f
.ends
Xtoggleload toggle_dp toggle_dn toggle_r1p toggle_r1n toggle_r2p toggle_r2n clk clkb tapdrain taptail vdd muxload
Xrestload rest_dp rest_dn rest_r1p rest_r1n rest_r2p rest_r2n clk clkb tapdrain taptail vdd muxload

.control
save clk clkb toggle_dp toggle_dn toggle_r1p toggle_r1n toggle_r2p toggle_r2n rest_dp rest_dn rest_selp i(vmux)
let half = vddc/2

* the corner's own temperature first, then both ends of the range
set temperatures = ( corner -40 125 )
set tdnames = ( clock_to_out_ps clock_to_out_m40c_ps clock_to_out_125c_ps )
set selectnames = ( select_to_out_ps select_to_out_m40c_ps select_to_out_125c_ps )
foreach case 1 2 3
  reset
  if $case gt 1
    option temp = $temperatures[$case]
  end
  tran 0.5p 1.7n
  let tend = time[length(time)-1]
  echo "sim_stop = 1.7e-9"
  echo "sim_end = $&tend"

  * clock to out, S+ deciding 1 at clock 5 and 0 at clock 6
  meas tran clockup5 when v(clk)=$&half rise=5
  meas tran clockup6 when v(clk)=$&half rise=6
  meas tran clockup7 when v(clk)=$&half rise=7
  meas tran clockbup5 when v(clkb)=$&half rise=1 td=$&clockup5
  meas tran clockbup6 when v(clkb)=$&half rise=1 td=$&clockup6
  meas tran dprise when v(toggle_dp)=$&half rise=1 td=$&clockup5
  meas tran dnfall when v(toggle_dn)=$&half fall=1 td=$&clockup5
  meas tran dpfall when v(toggle_dp)=$&half fall=1 td=$&clockup6
  meas tran dnrise when v(toggle_dn)=$&half rise=1 td=$&clockup6
  let outrise = (dprise gt dnfall ? dprise : dnfall) - clockup5
  let outfall = (dpfall gt dnrise ? dpfall : dnrise) - clockup6
  let clocktoout = outrise gt outfall ? outrise : outfall

  * r1 from clkb, r2 from the next clk
  meas tran r1prise when v(toggle_r1p)=$&half rise=1 td=$&clockbup5
  meas tran r1nfall when v(toggle_r1n)=$&half fall=1 td=$&clockbup5
  meas tran r1pfall when v(toggle_r1p)=$&half fall=1 td=$&clockbup6
  meas tran r1nrise when v(toggle_r1n)=$&half rise=1 td=$&clockbup6
  meas tran r2prise when v(toggle_r2p)=$&half rise=1 td=$&clockup6
  meas tran r2nfall when v(toggle_r2n)=$&half fall=1 td=$&clockup6
  meas tran r2pfall when v(toggle_r2p)=$&half fall=1 td=$&clockup7
  meas tran r2nrise when v(toggle_r2n)=$&half rise=1 td=$&clockup7
  let r1rise = (r1prise gt r1nfall ? r1prise : r1nfall) - clockbup5
  let r1fall = (r1pfall gt r1nrise ? r1pfall : r1nrise) - clockbup6
  let r1delay = r1rise gt r1fall ? r1rise : r1fall
  let r2rise = (r2prise gt r2nfall ? r2prise : r2nfall) - clockup6
  let r2fall = (r2pfall gt r2nrise ? r2pfall : r2nrise) - clockup7
  let r2delay = r2rise gt r2fall ? r2rise : r2fall
  let r1valid = (r1prise gt r1nfall ? r1prise : r1nfall) - clockup5
  let r2valid = (r2prise gt r2nfall ? r2prise : r2nfall) - clockup5

  * select to out in the high phase, and the latch opening on a select that moved in the low phase
  meas tran selectrise1 when v(rest_selp)=$&half rise=1 td=$&clockup5
  meas tran selectfall1 when v(rest_selp)=$&half fall=1 td=$&clockup6
  meas tran selectrise2 when v(rest_selp)=$&half rise=1 td=$&clockup7
  meas tran selectfall2 when v(rest_selp)=$&half fall=1 td=$&selectrise2
  meas tran clockup8 when v(clk)=$&half rise=1 td=$&selectfall2
  meas tran opendpfall when v(rest_dp)=$&half fall=1 td=$&clockup6
  meas tran opendnrise when v(rest_dn)=$&half rise=1 td=$&clockup6
  meas tran selectdprise when v(rest_dp)=$&half rise=1 td=$&selectfall1
  meas tran selectdnfall when v(rest_dn)=$&half fall=1 td=$&selectfall1
  meas tran selectdpfall when v(rest_dp)=$&half fall=1 td=$&selectrise2
  meas tran selectdnrise when v(rest_dn)=$&half rise=1 td=$&selectrise2
  meas tran opendprise when v(rest_dp)=$&half rise=1 td=$&clockup8
  meas tran opendnfall when v(rest_dn)=$&half fall=1 td=$&clockup8
  let selectfall = (selectdprise gt selectdnfall ? selectdprise : selectdnfall) - selectfall1
  let selectrise = (selectdpfall gt selectdnrise ? selectdpfall : selectdnrise) - selectrise2
  let selecttoout = selectfall gt selectrise ? selectfall : selectrise
  let openfall = (opendpfall lt opendnrise ? opendpfall : opendnrise) - clockup6
  let openrise = (opendprise lt opendnfall ? opendprise : opendnfall) - clockup8
  let opentoout = openfall lt openrise ? openfall : openrise

  * the output must hold while the select moves in the low phase
  let rippleend1 = clockup6 - 2p
  let rippleend2 = clockup8 - 2p
  meas tran ripplemax1 max v(rest_dp) from=$&selectrise1 to=$&rippleend1
  meas tran ripplemin1 min v(rest_dp) from=$&selectrise1 to=$&rippleend1
  meas tran ripplemax2 max v(rest_dp) from=$&selectfall2 to=$&rippleend2
  meas tran ripplemin2 min v(rest_dp) from=$&selectfall2 to=$&rippleend2
  let ripple1 = ripplemax1 - ripplemin1
  let ripple2 = ripplemax2 - ripplemin2
  let ripple = (ripple1 gt ripple2 ? ripple1 : ripple2)*1000
  if ripple gt 0.1*vddc*1000
    echo "error: the hold latch let the select through while clk was low"
  end
  if (selectrise1 ge clockup6) | (selectfall2 ge clockup8)
    echo "error: the select moved outside the clock low phase"
  end

  * every delay must fall inside half a clock
  let delays = vector(7)
  let delays[0] = clocktoout
  let delays[1] = r1delay
  let delays[2] = r2delay
  let delays[3] = selecttoout
  let delays[4] = opentoout
  let delays[5] = outrise
  let delays[6] = outfall
  if (vecmax(delays) gt 100p) | (vecmin(delays) le 0)
    echo "error: a delay is outside the clock high phase"
  end

  let clocktoout = clocktoout*1e12
  let selecttoout = selecttoout*1e12
  if $case = 1
    let r1delay = r1delay*1e12
    let r2delay = r2delay*1e12
    let r1valid = r1valid*1e12
    let r2valid = r2valid*1e12
    let opentoout = opentoout*1e12
    let setup = 100 - clocktoout
    echo "clock_to_out_ps = $&clocktoout"
    echo "select_to_out_ps = $&selecttoout"
    echo "loop_setup_ps = $&setup"
    echo "r1_delay_ps = $&r1delay"
    echo "r2_delay_ps = $&r2delay"
    echo "r1_valid_ps = $&r1valid"
    echo "r2_valid_ps = $&r2valid"
    echo "hold_after_clock_ps = $&opentoout"
    echo "hold_ripple_mv = $&ripple"
    meas tran clockup2 when v(clk)=$&half rise=2
    meas tran supply avg i(Vmux) from=$&clockup2 to=$&clockup2+1.2n
    let microamps = -supply*1e6
    echo "supply_toggle_ua = $&microamps"
  else
    echo "$tdnames[$case] = $&clocktoout"
    echo "$selectnames[$case] = $&selecttoout"
    set clocktoout$case = "$&clocktoout"
  end
  destroy all
end
if $clocktoout2 = $clocktoout3
  echo "error: the temperature option did not take"
end
.endc
.end
