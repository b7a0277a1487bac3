clock path random jitter from .noise at codes 0 and 8
.param period=200p edge=20p cm=0.45 swing=0.4 code=0

* klu refuses .noise, so the deck names sparse 1.3 for every analysis
* the operating point needs gmin stepping, so the direct attempt that fails each time is skipped
.options sparse noopiter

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
* every source sits at the common mode at time 0, so the operating point of the noise runs is the
* interpolator at a balanced input; ac 1 on vip only names the noise input
.param high={cm+swing/4} low={cm-swing/4}
Vip sip 0 dc {cm} ac 1 pwl(0 {cm} {edge/2} {high} {period/4-edge/2} {high} {period/4+edge/2} {low} {3*period/4-edge/2} {low} {3*period/4+edge/2} {high} {5*period/4-edge/2} {high}) r={period/4-edge/2}
Vin sin 0 pwl(0 {cm} {edge/2} {low} {period/4-edge/2} {low} {period/4+edge/2} {high} {3*period/4-edge/2} {high} {3*period/4+edge/2} {low} {5*period/4-edge/2} {low}) r={period/4-edge/2}
Vqp sqp 0 pwl(0 {cm} {edge/2} {high} {period/4-edge/2} {high} {period/4+edge/2} {low} {3*period/4-edge/2} {low} {3*period/4+edge/2} {high} {5*period/4-edge/2} {high}) r={period/4-edge/2} td={period/4}
Vqn sqn 0 pwl(0 {cm} {edge/2} {low} {period/4-edge/2} {low} {period/4+edge/2} {high} {3*period/4-edge/2} {high} {3*period/4+edge/2} {low} {5*period/4-edge/2} {low}) r={period/4-edge/2} td={period/4}
Rip sip ip 50
Rin sin in 50
Rqp sqp qp 50
Rqn sqn qn 50

* static code bits, cell j on its next axis from code j+1 (even bit) and j+17 (odd bit)
* 1k stands in for the logic's drivers
Vc31 s31 0 {(32<=code && code<=63) ? vdd : 0}
Vc30 s30 0 {(15<code && code<=47) ? vdd : 0}
Vc29 s29 0 {(31<=code && code<=62) ? vdd : 0}
Vc28 s28 0 {(14<code && code<=46) ? vdd : 0}
Vc27 s27 0 {(30<=code && code<=61) ? vdd : 0}
Vc26 s26 0 {(13<code && code<=45) ? vdd : 0}
Vc25 s25 0 {(29<=code && code<=60) ? vdd : 0}
Vc24 s24 0 {(12<code && code<=44) ? vdd : 0}
Vc23 s23 0 {(28<=code && code<=59) ? vdd : 0}
Vc22 s22 0 {(11<code && code<=43) ? vdd : 0}
Vc21 s21 0 {(27<=code && code<=58) ? vdd : 0}
Vc20 s20 0 {(10<code && code<=42) ? vdd : 0}
Vc19 s19 0 {(26<=code && code<=57) ? vdd : 0}
Vc18 s18 0 {(9<code && code<=41) ? vdd : 0}
Vc17 s17 0 {(25<=code && code<=56) ? vdd : 0}
Vc16 s16 0 {(8<code && code<=40) ? vdd : 0}
Vc15 s15 0 {(24<=code && code<=55) ? vdd : 0}
Vc14 s14 0 {(7<code && code<=39) ? vdd : 0}
Vc13 s13 0 {(23<=code && code<=54) ? vdd : 0}
Vc12 s12 0 {(6<code && code<=38) ? vdd : 0}
Vc11 s11 0 {(22<=code && code<=53) ? vdd : 0}
Vc10 s10 0 {(5<code && code<=37) ? vdd : 0}
Vc9 s9 0 {(21<=code && code<=52) ? vdd : 0}
Vc8 s8 0 {(4<code && code<=36) ? vdd : 0}
Vc7 s7 0 {(20<=code && code<=51) ? vdd : 0}
Vc6 s6 0 {(3<code && code<=35) ? vdd : 0}
Vc5 s5 0 {(19<=code && code<=50) ? vdd : 0}
Vc4 s4 0 {(2<code && code<=34) ? vdd : 0}
Vc3 s3 0 {(18<=code && code<=49) ? vdd : 0}
Vc2 s2 0 {(1<code && code<=33) ? vdd : 0}
Vc1 s1 0 {(17<=code && code<=48) ? vdd : 0}
Vc0 s0 0 {(0<code && code<=32) ? vdd : 0}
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
* a transient of each code gives the slews, and a noise analysis at each node of the four clock paths
* gives every clock buffer device's and bench resistor's share of that node's noise
* the lists below are the columns that bench/clkjitter_post.py checks, in its order
set bench = ( onoise_rip onoise_rin onoise_rqp onoise_rqn onoise_rctle onoise_rsum onoise_rdac onoise_rc31 onoise_rc30 onoise_rc29 onoise_rc28 onoise_rc27 onoise_rc26 onoise_rc25 onoise_rc24 onoise_rc23 onoise_rc22 onoise_rc21 onoise_rc20 onoise_rc19 onoise_rc18 onoise_rc17 onoise_rc16 onoise_rc15 onoise_rc14 onoise_rc13 onoise_rc12 onoise_rc11 onoise_rc10 onoise_rc9 onoise_rc8 onoise_rc7 onoise_rc6 onoise_rc5 onoise_rc4 onoise_rc3 onoise_rc2 onoise_rc1 onoise_rc0 )
set xbufd = ( onoise_n.xbufd.ntripn onoise_n.xbufd.ntripp onoise_r.xbufd.rbp onoise_r.xbufd.rbn onoise_n.xbufd.n1pn onoise_n.xbufd.n1pp onoise_n.xbufd.n1nn onoise_n.xbufd.n1np onoise_n.xbufd.n2pn onoise_n.xbufd.n2pp onoise_n.xbufd.n2nn onoise_n.xbufd.n2np onoise_n.xbufd.nxpn onoise_n.xbufd.nxpp onoise_n.xbufd.nxnn onoise_n.xbufd.nxnp onoise_n.xbufd.n3pn onoise_n.xbufd.n3pp onoise_n.xbufd.n3nn onoise_n.xbufd.n3np onoise_n.xbufd.n4pn onoise_n.xbufd.n4pp onoise_n.xbufd.n4nn onoise_n.xbufd.n4np )
set xbufe = ( onoise_n.xbufe.ntripn onoise_n.xbufe.ntripp onoise_r.xbufe.rbp onoise_r.xbufe.rbn onoise_n.xbufe.n1pn onoise_n.xbufe.n1pp onoise_n.xbufe.n1nn onoise_n.xbufe.n1np onoise_n.xbufe.n2pn onoise_n.xbufe.n2pp onoise_n.xbufe.n2nn onoise_n.xbufe.n2np onoise_n.xbufe.nxpn onoise_n.xbufe.nxpp onoise_n.xbufe.nxnn onoise_n.xbufe.nxnp onoise_n.xbufe.n3pn onoise_n.xbufe.n3pp onoise_n.xbufe.n3nn onoise_n.xbufe.n3np onoise_n.xbufe.n4pn onoise_n.xbufe.n4pp onoise_n.xbufe.n4nn onoise_n.xbufe.n4np )
set wr_singlescale
set wr_vecnames

foreach code 0 8
  alterparam code = $code
  reset

  * noise at every node behind xbufd
  foreach node xbufd.xp xbufd.yp xbufd.zp xbufd.wp ckd xbufd.xn xbufd.yn xbufd.zn xbufd.wn ckdb
    noise v($node) vip dec 5 1e7 1e12 1
    setplot noise1
    wrdata clkjitter_noise_{$code}_{$node}.txt onoise_spectrum $xbufd $bench
    destroy all
  end

  * noise at every node behind xbufe
  foreach node xbufe.xp xbufe.yp xbufe.zp xbufe.wp cke xbufe.xn xbufe.yn xbufe.zn xbufe.wn ckeb
    noise v($node) vip dec 5 1e7 1e12 1
    setplot noise1
    wrdata clkjitter_noise_{$code}_{$node}.txt onoise_spectrum $xbufe $bench
    destroy all
  end

  * slews at the crossings
  save v(xbufd.xp) v(xbufd.yp) v(xbufd.zp) v(xbufd.wp) v(ckd) v(xbufd.xn) v(xbufd.yn) v(xbufd.zn) v(xbufd.wn) v(ckdb) v(xbufe.xp) v(xbufe.yp) v(xbufe.zp) v(xbufe.wp) v(cke) v(xbufe.xn) v(xbufe.yn) v(xbufe.zn) v(xbufe.wn) v(ckeb)
  tran 1p 1.2n 0 2p
  let tend = time[length(time)-1]
  echo "sim_stop = 1.2e-9"
  echo "sim_end = $&tend"
  wrdata clkjitter_wave_{$code}.txt v(xbufd.xp) v(xbufd.yp) v(xbufd.zp) v(xbufd.wp) v(ckd) v(xbufd.xn) v(xbufd.yn) v(xbufd.zn) v(xbufd.wn) v(ckdb) v(xbufe.xp) v(xbufe.yp) v(xbufe.zp) v(xbufe.wp) v(cke) v(xbufe.xn) v(xbufe.yn) v(xbufe.zn) v(xbufe.wn) v(ckeb)
  destroy all
  delete all
end
.endc
.end
