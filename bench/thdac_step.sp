threshold dac code steps, loaded by a clocked slicer on a summer output
.csparam vddc={vdd}

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* bias as in the lane, from a reference current trimmed to 25 uA at the typical iref, 1 Mohm across it
Iref vbench iref {25e-06-(vdd-0.355)/1e+06}
Rref vbench iref 1e+06
Xbias iref vcm ibctle ibsum ibdac ibpi vdd 0 rx_bias

* bias diodes of the other nine dacs, the ctle, the other three summers and the interpolator
Nother ibdac ibdac 0 0 nmos_rvt l=20n nfin=45 asej={45*fin_area} adej={45*fin_area} psej={45*fin_perim+end_perim} pdej={45*fin_perim+end_perim}
Nctle ibctle ibctle 0 0 nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nsummers ibsum ibsum 0 0 nmos_rvt l=20n nfin=15 asej={15*fin_area} adej={15*fin_area} psej={15*fin_perim+end_perim} pdej={15*fin_perim+end_perim}
Npi ibpi ibpi 0 0 nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}

* code bits from the logic through 1 kohm with 20 ps edges
* codes +20, then +120 at 1 ns, +57 at 15 ns and -57 at 29 ns: a 100 lsb step and a sign flip at mid scale
Vbit7 bit7s 0 dc 0 pwl(0 0 28.99n 0 29.01n {vdd})
Vbit6 bit6s 0 dc 0 pwl(0 0 0.99n 0 1.01n {vdd} 14.99n {vdd} 15.01n 0)
Vbit5 bit5s 0 dc 0 pwl(0 0 0.99n 0 1.01n {vdd})
Vbit4 bit4s 0 dc 0 pwl(0 {vdd})
Vbit3 bit3s 0 dc 0 pwl(0 0 0.99n 0 1.01n {vdd})
Vbit2 bit2s 0 dc 0 pwl(0 {vdd} 0.99n {vdd} 1.01n 0)
Vbit1 bit1s 0 dc 0 pwl(0 0)
Vbit0 bit0s 0 dc 0 pwl(0 0 14.99n 0 15.01n {vdd})
Rbit7 bit7s bit7 1k
Rbit6 bit6s bit6 1k
Rbit5 bit5s bit5 1k
Rbit4 bit4s bit4 1k
Rbit3 bit3s bit3 1k
Rbit2 bit2s bit2 1k
Rbit1 bit1s bit1 1k
Rbit0 bit0s bit0 1k

Xdac bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0 refp refn ibdac vdd 0 rx_thdac

* load, one slicer clocked at 5 GHz through 50 ohm
Vclock clocks 0 pulse(0 {vdd} 42.5p 15p 15p 85p 200p)
Rclock clocks clock 50
Xslicer sump sumn refp refn clock qp qn vdd 0 rx_slicer
Cqp qp 0 1f
Cqn qn 0 1f

* summer at rest, inputs at the ctle common mode through 200 ohm, taps off
Vin ins 0 {vdd-0.14}
Rinp ins inp 200
Rinn ins inn 200
Xsum inp inn sump sumn vdd 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 ibsum vdd 0 rx_sum_data

* wire load
Cw1 refp 0 {0.15f*wire}
Cw2 refn 0 {0.15f*wire}
Cw3 clock 0 {0.15f*wire}
Cw4 sump 0 {0.15f*wire}
Cw5 sumn 0 {0.15f*wire}
Cw6 ibdac 0 {0.15f*wire}
Cw7 bit7 0 {0.15f*wire}
Cw8 bit6 0 {0.15f*wire}
Cw9 bit5 0 {0.15f*wire}
Cw10 bit4 0 {0.15f*wire}
Cw11 bit3 0 {0.15f*wire}
Cw12 bit2 0 {0.15f*wire}
Cw13 bit1 0 {0.15f*wire}
Cw14 bit0 0 {0.15f*wire}
Cw15 ibctle 0 {0.15f*wire}
Cw16 ibsum 0 {0.15f*wire}
Cw17 ibpi 0 {0.15f*wire}
Cw18 vcm 0 {0.15f*wire}
Cw19 inp 0 {0.15f*wire}
Cw20 inn 0 {0.15f*wire}

.nodeset v(qp)=0.7 v(qn)=0

.control
let level = vddc
set supply = "$&level"

* settled output at each code of the schedule, from operating points at the dc levels of the bits
* the first code comes last, because the transient starts from the dc levels
echo "code settled" > thdac_step_settled.txt
foreach code 120 57 -57 20
  let code = $code
  let magnitude = abs(code)
  let level = $supply*(code lt 0)
  alter vbit7 dc = $&level
  let level = $supply*(floor(magnitude/64) - 2*floor(magnitude/128))
  alter vbit6 dc = $&level
  let level = $supply*(floor(magnitude/32) - 2*floor(magnitude/64))
  alter vbit5 dc = $&level
  let level = $supply*(floor(magnitude/16) - 2*floor(magnitude/32))
  alter vbit4 dc = $&level
  let level = $supply*(floor(magnitude/8) - 2*floor(magnitude/16))
  alter vbit3 dc = $&level
  let level = $supply*(floor(magnitude/4) - 2*floor(magnitude/8))
  alter vbit2 dc = $&level
  let level = $supply*(floor(magnitude/2) - 2*floor(magnitude/4))
  alter vbit1 dc = $&level
  let level = $supply*(magnitude - 2*floor(magnitude/2))
  alter vbit0 dc = $&level
  * a failed op must leave no vector behind, so that it cannot pass the previous code's output on
  destroy all
  op
  let settled = v(refp) - v(refn)
  echo "code $code settled $&settled"
  echo "$code $&settled" >> thdac_step_settled.txt
end

* the steps
save v(refp) v(refn) v(clock) v(bit7s) v(bit6s) v(bit5s) v(bit4s) v(bit3s) v(bit2s) v(bit1s) v(bit0s)
tran 1p 43n 0 4p
rusage trantime traniter tranpoints
let difference = v(refp) - v(refn)
set wr_singlescale
set wr_vecnames
wrdata thdac_step_wave.txt difference v(clock) v(bit7s) v(bit6s) v(bit5s) v(bit4s) v(bit3s) v(bit2s) v(bit1s) v(bit0s)
let tend = time[length(time)-1]
echo "sim_stop = 4.3e-08"
echo "sim_end = $&tend"
echo "sim_stop 4.3e-08" > thdac_step_end.txt
echo "sim_end $&tend" >> thdac_step_end.txt
.endc
.end
