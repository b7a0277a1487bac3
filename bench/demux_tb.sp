rx_demux and rx_clkdiv: word order, margins and current over six paths

* mux delay by corner, and the stand-in buffer delay that puts the first ckd edge at t0
.param td={vdd < 0.68 ? 70p : (vdd > 0.72 ? 30p : 50p)}
.param tchain={vdd < 0.68 ? 30p : (vdd > 0.72 ? 15p : 21p)}
.param t0=300p
.param tsrc={t0-tchain}

* supplies ramp up in 100 ps, one source per block for its current
Vdd vdd 0 pwl(0 0 100p {vdd})
Vclk vclk 0 pwl(0 0 100p {vdd})
Vdiv vdiv 0 pwl(0 0 100p {vdd})
Vdata_even vdata_even 0 pwl(0 0 100p {vdd})
Vdata_odd vdata_odd 0 pwl(0 0 100p {vdd})
Vedge_90 vedge_90 0 pwl(0 0 100p {vdd})
Vedge_270 vedge_270 0 pwl(0 0 100p {vdd})
Verror_even verror_even 0 pwl(0 0 100p {vdd})
Verror_odd verror_odd 0 pwl(0 0 100p {vdd})

* 5 GHz clock sources through 50 ohm, 20 ps edges
Vsckd sckd 0 pulse(0 {vdd} {tsrc+0-110p} 20p 20p 80p 200p)
Rsckd sckd gckd 50
Vsckdb sckdb 0 pulse(0 {vdd} {tsrc+100p-110p} 20p 20p 80p 200p)
Rsckdb sckdb gckdb 50
Vscke scke 0 pulse(0 {vdd} {tsrc+50p-110p} 20p 20p 80p 200p)
Rscke scke gcke 50
Vsckeb sckeb 0 pulse(0 {vdd} {tsrc+150p-110p} 20p 20p 80p 200p)
Rsckeb sckeb gckeb 50

* clock buffer stand-ins, with 30 fF for the slicers and muxes on each phase
Xb1ckd gckd ckd1 vclk 0 inv_stand_in_2
Xb2ckd ckd1 ckd2 vclk 0 inv_stand_in_6
Xb3ckd ckd2 ckd vclk 0 inv_stand_in_20
Clckd ckd 0 30f
Xb1ckdb gckdb ckdb1 vclk 0 inv_stand_in_2
Xb2ckdb ckdb1 ckdb2 vclk 0 inv_stand_in_6
Xb3ckdb ckdb2 ckdb vclk 0 inv_stand_in_20
Clckdb ckdb 0 30f
Xb1cke gcke cke1 vclk 0 inv_stand_in_2
Xb2cke cke1 cke2 vclk 0 inv_stand_in_6
Xb3cke cke2 cke vclk 0 inv_stand_in_20
Clcke cke 0 30f
Xb1ckeb gckeb ckeb1 vclk 0 inv_stand_in_2
Xb2ckeb ckeb1 ckeb2 vclk 0 inv_stand_in_6
Xb3ckeb ckeb2 ckeb vclk 0 inv_stand_in_20
Clckeb ckeb 0 30f

* divider, with the logic's clock inputs on ck4 and ck8 and 2 fF of route on each output
Xdiv ckd ckdb ck2 ck4 ck8 vdiv 0 rx_clkdiv
Crck2 ck2 0 {2f*wire}
Crck4 ck4 0 {2f*wire}
Crck8 ck8 0 {2f*wire}
Xlg4 ck4 lg4 vdd 0 inv_stand_in_4
Xlg8 ck8 lg8 vdd 0 inv_stand_in_4

* decisions from the muxes and slicers, 200 ohm source, 15 ps edges
Vddata_even ds_data_even 0 pwl( 0 {0*vdd} {t0+0+td+0*100p-7.5p} {0*vdd}
+ {t0+0+td+0*100p+7.5p} {1*vdd} {t0+0+td+2*100p-7.5p} {1*vdd} {t0+0+td+2*100p+7.5p} {0*vdd}
+ {t0+0+td+4*100p-7.5p} {0*vdd} {t0+0+td+4*100p+7.5p} {1*vdd} {t0+0+td+10*100p-7.5p} {1*vdd}
+ {t0+0+td+10*100p+7.5p} {0*vdd} {t0+0+td+14*100p-7.5p} {0*vdd} {t0+0+td+14*100p+7.5p} {1*vdd}
+ {t0+0+td+18*100p-7.5p} {1*vdd} {t0+0+td+18*100p+7.5p} {0*vdd} {t0+0+td+22*100p-7.5p} {0*vdd}
+ {t0+0+td+22*100p+7.5p} {1*vdd} {t0+0+td+24*100p-7.5p} {1*vdd} {t0+0+td+24*100p+7.5p} {0*vdd}
+ {t0+0+td+26*100p-7.5p} {0*vdd} {t0+0+td+26*100p+7.5p} {1*vdd} {t0+0+td+28*100p-7.5p} {1*vdd}
+ {t0+0+td+28*100p+7.5p} {0*vdd} {t0+0+td+30*100p-7.5p} {0*vdd} {t0+0+td+30*100p+7.5p} {1*vdd}
+ {t0+0+td+32*100p-7.5p} {1*vdd} {t0+0+td+32*100p+7.5p} {0*vdd} {t0+0+td+34*100p-7.5p} {0*vdd}
+ {t0+0+td+34*100p+7.5p} {1*vdd} {t0+0+td+48*100p-7.5p} {1*vdd} {t0+0+td+48*100p+7.5p} {0*vdd}
+ {t0+0+td+60*100p-7.5p} {0*vdd} {t0+0+td+60*100p+7.5p} {1*vdd} {t0+0+td+62*100p-7.5p} {1*vdd}
+ {t0+0+td+62*100p+7.5p} {0*vdd} {t0+0+td+72*100p-7.5p} {0*vdd} {t0+0+td+72*100p+7.5p} {1*vdd}
+ {t0+0+td+76*100p-7.5p} {1*vdd} {t0+0+td+76*100p+7.5p} {0*vdd} {t0+0+td+84*100p-7.5p} {0*vdd}
+ {t0+0+td+84*100p+7.5p} {1*vdd} {t0+0+td+86*100p-7.5p} {1*vdd} {t0+0+td+86*100p+7.5p} {0*vdd}
+ {t0+0+td+88*100p-7.5p} {0*vdd} {t0+0+td+88*100p+7.5p} {1*vdd} {t0+0+td+90*100p-7.5p} {1*vdd}
+ {t0+0+td+90*100p+7.5p} {0*vdd} {t0+0+td+96*100p-7.5p} {0*vdd} {t0+0+td+96*100p+7.5p} {1*vdd}
+ {t0+0+td+104*100p-7.5p} {1*vdd} {t0+0+td+104*100p+7.5p} {0*vdd} {t0+0+td+108*100p-7.5p} {0*vdd}
+ {t0+0+td+108*100p+7.5p} {1*vdd} {t0+0+td+110*100p-7.5p} {1*vdd} {t0+0+td+110*100p+7.5p} {0*vdd}
+ {t0+0+td+116*100p-7.5p} {0*vdd} {t0+0+td+116*100p+7.5p} {1*vdd} {t0+0+td+118*100p-7.5p} {1*vdd}
+ {t0+0+td+118*100p+7.5p} {0*vdd} {t0+0+td+120*100p-7.5p} {0*vdd} {t0+0+td+120*100p+7.5p} {1*vdd})
Rddata_even ds_data_even d_data_even 200
Vddata_odd ds_data_odd 0 pwl( 0 {0*vdd} {t0+0+td+1*100p-7.5p} {0*vdd} {t0+0+td+1*100p+7.5p} {1*vdd}
+ {t0+0+td+7*100p-7.5p} {1*vdd} {t0+0+td+7*100p+7.5p} {0*vdd} {t0+0+td+9*100p-7.5p} {0*vdd}
+ {t0+0+td+9*100p+7.5p} {1*vdd} {t0+0+td+11*100p-7.5p} {1*vdd} {t0+0+td+11*100p+7.5p} {0*vdd}
+ {t0+0+td+13*100p-7.5p} {0*vdd} {t0+0+td+13*100p+7.5p} {1*vdd} {t0+0+td+15*100p-7.5p} {1*vdd}
+ {t0+0+td+15*100p+7.5p} {0*vdd} {t0+0+td+19*100p-7.5p} {0*vdd} {t0+0+td+19*100p+7.5p} {1*vdd}
+ {t0+0+td+29*100p-7.5p} {1*vdd} {t0+0+td+29*100p+7.5p} {0*vdd} {t0+0+td+31*100p-7.5p} {0*vdd}
+ {t0+0+td+31*100p+7.5p} {1*vdd} {t0+0+td+33*100p-7.5p} {1*vdd} {t0+0+td+33*100p+7.5p} {0*vdd}
+ {t0+0+td+41*100p-7.5p} {0*vdd} {t0+0+td+41*100p+7.5p} {1*vdd} {t0+0+td+47*100p-7.5p} {1*vdd}
+ {t0+0+td+47*100p+7.5p} {0*vdd} {t0+0+td+53*100p-7.5p} {0*vdd} {t0+0+td+53*100p+7.5p} {1*vdd}
+ {t0+0+td+55*100p-7.5p} {1*vdd} {t0+0+td+55*100p+7.5p} {0*vdd} {t0+0+td+59*100p-7.5p} {0*vdd}
+ {t0+0+td+59*100p+7.5p} {1*vdd} {t0+0+td+61*100p-7.5p} {1*vdd} {t0+0+td+61*100p+7.5p} {0*vdd}
+ {t0+0+td+65*100p-7.5p} {0*vdd} {t0+0+td+65*100p+7.5p} {1*vdd} {t0+0+td+69*100p-7.5p} {1*vdd}
+ {t0+0+td+69*100p+7.5p} {0*vdd} {t0+0+td+71*100p-7.5p} {0*vdd} {t0+0+td+71*100p+7.5p} {1*vdd}
+ {t0+0+td+75*100p-7.5p} {1*vdd} {t0+0+td+75*100p+7.5p} {0*vdd} {t0+0+td+77*100p-7.5p} {0*vdd}
+ {t0+0+td+77*100p+7.5p} {1*vdd} {t0+0+td+79*100p-7.5p} {1*vdd} {t0+0+td+79*100p+7.5p} {0*vdd}
+ {t0+0+td+81*100p-7.5p} {0*vdd} {t0+0+td+81*100p+7.5p} {1*vdd} {t0+0+td+85*100p-7.5p} {1*vdd}
+ {t0+0+td+85*100p+7.5p} {0*vdd} {t0+0+td+87*100p-7.5p} {0*vdd} {t0+0+td+87*100p+7.5p} {1*vdd}
+ {t0+0+td+95*100p-7.5p} {1*vdd} {t0+0+td+95*100p+7.5p} {0*vdd} {t0+0+td+97*100p-7.5p} {0*vdd}
+ {t0+0+td+97*100p+7.5p} {1*vdd} {t0+0+td+101*100p-7.5p} {1*vdd} {t0+0+td+101*100p+7.5p} {0*vdd}
+ {t0+0+td+107*100p-7.5p} {0*vdd} {t0+0+td+107*100p+7.5p} {1*vdd} {t0+0+td+111*100p-7.5p} {1*vdd}
+ {t0+0+td+111*100p+7.5p} {0*vdd} {t0+0+td+113*100p-7.5p} {0*vdd} {t0+0+td+113*100p+7.5p} {1*vdd}
+ {t0+0+td+115*100p-7.5p} {1*vdd} {t0+0+td+115*100p+7.5p} {0*vdd} {t0+0+td+119*100p-7.5p} {0*vdd}
+ {t0+0+td+119*100p+7.5p} {1*vdd} {t0+0+td+121*100p-7.5p} {1*vdd} {t0+0+td+121*100p+7.5p} {0*vdd}
+ {t0+0+td+123*100p-7.5p} {0*vdd} {t0+0+td+123*100p+7.5p} {1*vdd})
Rddata_odd ds_data_odd d_data_odd 200
Vdedge_90 ds_edge_90 0 pwl( 0 {0*vdd} {t0+50p+td+2*100p-7.5p} {0*vdd}
+ {t0+50p+td+2*100p+7.5p} {1*vdd} {t0+50p+td+8*100p-7.5p} {1*vdd} {t0+50p+td+8*100p+7.5p} {0*vdd}
+ {t0+50p+td+10*100p-7.5p} {0*vdd} {t0+50p+td+10*100p+7.5p} {1*vdd} {t0+50p+td+16*100p-7.5p} {1*vdd}
+ {t0+50p+td+16*100p+7.5p} {0*vdd} {t0+50p+td+20*100p-7.5p} {0*vdd} {t0+50p+td+20*100p+7.5p} {1*vdd}
+ {t0+50p+td+24*100p-7.5p} {1*vdd} {t0+50p+td+24*100p+7.5p} {0*vdd} {t0+50p+td+28*100p-7.5p} {0*vdd}
+ {t0+50p+td+28*100p+7.5p} {1*vdd} {t0+50p+td+30*100p-7.5p} {1*vdd} {t0+50p+td+30*100p+7.5p} {0*vdd}
+ {t0+50p+td+32*100p-7.5p} {0*vdd} {t0+50p+td+32*100p+7.5p} {1*vdd} {t0+50p+td+34*100p-7.5p} {1*vdd}
+ {t0+50p+td+34*100p+7.5p} {0*vdd} {t0+50p+td+36*100p-7.5p} {0*vdd} {t0+50p+td+36*100p+7.5p} {1*vdd}
+ {t0+50p+td+38*100p-7.5p} {1*vdd} {t0+50p+td+38*100p+7.5p} {0*vdd} {t0+50p+td+40*100p-7.5p} {0*vdd}
+ {t0+50p+td+40*100p+7.5p} {1*vdd} {t0+50p+td+54*100p-7.5p} {1*vdd} {t0+50p+td+54*100p+7.5p} {0*vdd}
+ {t0+50p+td+66*100p-7.5p} {0*vdd} {t0+50p+td+66*100p+7.5p} {1*vdd} {t0+50p+td+68*100p-7.5p} {1*vdd}
+ {t0+50p+td+68*100p+7.5p} {0*vdd} {t0+50p+td+78*100p-7.5p} {0*vdd} {t0+50p+td+78*100p+7.5p} {1*vdd}
+ {t0+50p+td+82*100p-7.5p} {1*vdd} {t0+50p+td+82*100p+7.5p} {0*vdd} {t0+50p+td+90*100p-7.5p} {0*vdd}
+ {t0+50p+td+90*100p+7.5p} {1*vdd} {t0+50p+td+92*100p-7.5p} {1*vdd} {t0+50p+td+92*100p+7.5p} {0*vdd}
+ {t0+50p+td+94*100p-7.5p} {0*vdd} {t0+50p+td+94*100p+7.5p} {1*vdd} {t0+50p+td+96*100p-7.5p} {1*vdd}
+ {t0+50p+td+96*100p+7.5p} {0*vdd} {t0+50p+td+102*100p-7.5p} {0*vdd}
+ {t0+50p+td+102*100p+7.5p} {1*vdd} {t0+50p+td+110*100p-7.5p} {1*vdd}
+ {t0+50p+td+110*100p+7.5p} {0*vdd} {t0+50p+td+114*100p-7.5p} {0*vdd}
+ {t0+50p+td+114*100p+7.5p} {1*vdd} {t0+50p+td+116*100p-7.5p} {1*vdd}
+ {t0+50p+td+116*100p+7.5p} {0*vdd} {t0+50p+td+122*100p-7.5p} {0*vdd}
+ {t0+50p+td+122*100p+7.5p} {1*vdd})
Rdedge_90 ds_edge_90 d_edge_90 200
Vdedge_270 ds_edge_270 0 pwl( 0 {0*vdd} {t0+50p+td+1*100p-7.5p} {0*vdd}
+ {t0+50p+td+1*100p+7.5p} {1*vdd} {t0+50p+td+3*100p-7.5p} {1*vdd} {t0+50p+td+3*100p+7.5p} {0*vdd}
+ {t0+50p+td+7*100p-7.5p} {0*vdd} {t0+50p+td+7*100p+7.5p} {1*vdd} {t0+50p+td+13*100p-7.5p} {1*vdd}
+ {t0+50p+td+13*100p+7.5p} {0*vdd} {t0+50p+td+15*100p-7.5p} {0*vdd} {t0+50p+td+15*100p+7.5p} {1*vdd}
+ {t0+50p+td+17*100p-7.5p} {1*vdd} {t0+50p+td+17*100p+7.5p} {0*vdd} {t0+50p+td+19*100p-7.5p} {0*vdd}
+ {t0+50p+td+19*100p+7.5p} {1*vdd} {t0+50p+td+21*100p-7.5p} {1*vdd} {t0+50p+td+21*100p+7.5p} {0*vdd}
+ {t0+50p+td+25*100p-7.5p} {0*vdd} {t0+50p+td+25*100p+7.5p} {1*vdd} {t0+50p+td+35*100p-7.5p} {1*vdd}
+ {t0+50p+td+35*100p+7.5p} {0*vdd} {t0+50p+td+37*100p-7.5p} {0*vdd} {t0+50p+td+37*100p+7.5p} {1*vdd}
+ {t0+50p+td+39*100p-7.5p} {1*vdd} {t0+50p+td+39*100p+7.5p} {0*vdd} {t0+50p+td+47*100p-7.5p} {0*vdd}
+ {t0+50p+td+47*100p+7.5p} {1*vdd} {t0+50p+td+53*100p-7.5p} {1*vdd} {t0+50p+td+53*100p+7.5p} {0*vdd}
+ {t0+50p+td+59*100p-7.5p} {0*vdd} {t0+50p+td+59*100p+7.5p} {1*vdd} {t0+50p+td+61*100p-7.5p} {1*vdd}
+ {t0+50p+td+61*100p+7.5p} {0*vdd} {t0+50p+td+65*100p-7.5p} {0*vdd} {t0+50p+td+65*100p+7.5p} {1*vdd}
+ {t0+50p+td+67*100p-7.5p} {1*vdd} {t0+50p+td+67*100p+7.5p} {0*vdd} {t0+50p+td+71*100p-7.5p} {0*vdd}
+ {t0+50p+td+71*100p+7.5p} {1*vdd} {t0+50p+td+75*100p-7.5p} {1*vdd} {t0+50p+td+75*100p+7.5p} {0*vdd}
+ {t0+50p+td+77*100p-7.5p} {0*vdd} {t0+50p+td+77*100p+7.5p} {1*vdd} {t0+50p+td+81*100p-7.5p} {1*vdd}
+ {t0+50p+td+81*100p+7.5p} {0*vdd} {t0+50p+td+83*100p-7.5p} {0*vdd} {t0+50p+td+83*100p+7.5p} {1*vdd}
+ {t0+50p+td+85*100p-7.5p} {1*vdd} {t0+50p+td+85*100p+7.5p} {0*vdd} {t0+50p+td+87*100p-7.5p} {0*vdd}
+ {t0+50p+td+87*100p+7.5p} {1*vdd} {t0+50p+td+91*100p-7.5p} {1*vdd} {t0+50p+td+91*100p+7.5p} {0*vdd}
+ {t0+50p+td+93*100p-7.5p} {0*vdd} {t0+50p+td+93*100p+7.5p} {1*vdd}
+ {t0+50p+td+101*100p-7.5p} {1*vdd} {t0+50p+td+101*100p+7.5p} {0*vdd}
+ {t0+50p+td+103*100p-7.5p} {0*vdd} {t0+50p+td+103*100p+7.5p} {1*vdd}
+ {t0+50p+td+107*100p-7.5p} {1*vdd} {t0+50p+td+107*100p+7.5p} {0*vdd}
+ {t0+50p+td+113*100p-7.5p} {0*vdd} {t0+50p+td+113*100p+7.5p} {1*vdd}
+ {t0+50p+td+117*100p-7.5p} {1*vdd} {t0+50p+td+117*100p+7.5p} {0*vdd}
+ {t0+50p+td+119*100p-7.5p} {0*vdd} {t0+50p+td+119*100p+7.5p} {1*vdd}
+ {t0+50p+td+121*100p-7.5p} {1*vdd} {t0+50p+td+121*100p+7.5p} {0*vdd})
Rdedge_270 ds_edge_270 d_edge_270 200
Vderror_even ds_error_even 0 pwl( 0 {0*vdd} {t0+0+td+8*100p-7.5p} {0*vdd}
+ {t0+0+td+8*100p+7.5p} {1*vdd} {t0+0+td+14*100p-7.5p} {1*vdd} {t0+0+td+14*100p+7.5p} {0*vdd}
+ {t0+0+td+20*100p-7.5p} {0*vdd} {t0+0+td+20*100p+7.5p} {1*vdd} {t0+0+td+22*100p-7.5p} {1*vdd}
+ {t0+0+td+22*100p+7.5p} {0*vdd} {t0+0+td+26*100p-7.5p} {0*vdd} {t0+0+td+26*100p+7.5p} {1*vdd}
+ {t0+0+td+28*100p-7.5p} {1*vdd} {t0+0+td+28*100p+7.5p} {0*vdd} {t0+0+td+32*100p-7.5p} {0*vdd}
+ {t0+0+td+32*100p+7.5p} {1*vdd} {t0+0+td+36*100p-7.5p} {1*vdd} {t0+0+td+36*100p+7.5p} {0*vdd}
+ {t0+0+td+38*100p-7.5p} {0*vdd} {t0+0+td+38*100p+7.5p} {1*vdd} {t0+0+td+42*100p-7.5p} {1*vdd}
+ {t0+0+td+42*100p+7.5p} {0*vdd} {t0+0+td+44*100p-7.5p} {0*vdd} {t0+0+td+44*100p+7.5p} {1*vdd}
+ {t0+0+td+46*100p-7.5p} {1*vdd} {t0+0+td+46*100p+7.5p} {0*vdd} {t0+0+td+48*100p-7.5p} {0*vdd}
+ {t0+0+td+48*100p+7.5p} {1*vdd} {t0+0+td+52*100p-7.5p} {1*vdd} {t0+0+td+52*100p+7.5p} {0*vdd}
+ {t0+0+td+54*100p-7.5p} {0*vdd} {t0+0+td+54*100p+7.5p} {1*vdd} {t0+0+td+62*100p-7.5p} {1*vdd}
+ {t0+0+td+62*100p+7.5p} {0*vdd} {t0+0+td+64*100p-7.5p} {0*vdd} {t0+0+td+64*100p+7.5p} {1*vdd}
+ {t0+0+td+68*100p-7.5p} {1*vdd} {t0+0+td+68*100p+7.5p} {0*vdd} {t0+0+td+74*100p-7.5p} {0*vdd}
+ {t0+0+td+74*100p+7.5p} {1*vdd} {t0+0+td+78*100p-7.5p} {1*vdd} {t0+0+td+78*100p+7.5p} {0*vdd}
+ {t0+0+td+80*100p-7.5p} {0*vdd} {t0+0+td+80*100p+7.5p} {1*vdd} {t0+0+td+82*100p-7.5p} {1*vdd}
+ {t0+0+td+82*100p+7.5p} {0*vdd} {t0+0+td+86*100p-7.5p} {0*vdd} {t0+0+td+86*100p+7.5p} {1*vdd}
+ {t0+0+td+88*100p-7.5p} {1*vdd} {t0+0+td+88*100p+7.5p} {0*vdd} {t0+0+td+90*100p-7.5p} {0*vdd}
+ {t0+0+td+90*100p+7.5p} {1*vdd} {t0+0+td+96*100p-7.5p} {1*vdd} {t0+0+td+96*100p+7.5p} {0*vdd}
+ {t0+0+td+98*100p-7.5p} {0*vdd} {t0+0+td+98*100p+7.5p} {1*vdd} {t0+0+td+104*100p-7.5p} {1*vdd}
+ {t0+0+td+104*100p+7.5p} {0*vdd} {t0+0+td+108*100p-7.5p} {0*vdd} {t0+0+td+108*100p+7.5p} {1*vdd}
+ {t0+0+td+112*100p-7.5p} {1*vdd} {t0+0+td+112*100p+7.5p} {0*vdd} {t0+0+td+116*100p-7.5p} {0*vdd}
+ {t0+0+td+116*100p+7.5p} {1*vdd} {t0+0+td+118*100p-7.5p} {1*vdd} {t0+0+td+118*100p+7.5p} {0*vdd}
+ {t0+0+td+120*100p-7.5p} {0*vdd} {t0+0+td+120*100p+7.5p} {1*vdd} {t0+0+td+122*100p-7.5p} {1*vdd}
+ {t0+0+td+122*100p+7.5p} {0*vdd})
Rderror_even ds_error_even d_error_even 200
Vderror_odd ds_error_odd 0 pwl( 0 {0*vdd} {t0+0+td+1*100p-7.5p} {0*vdd}
+ {t0+0+td+1*100p+7.5p} {1*vdd} {t0+0+td+15*100p-7.5p} {1*vdd} {t0+0+td+15*100p+7.5p} {0*vdd}
+ {t0+0+td+27*100p-7.5p} {0*vdd} {t0+0+td+27*100p+7.5p} {1*vdd} {t0+0+td+29*100p-7.5p} {1*vdd}
+ {t0+0+td+29*100p+7.5p} {0*vdd} {t0+0+td+39*100p-7.5p} {0*vdd} {t0+0+td+39*100p+7.5p} {1*vdd}
+ {t0+0+td+43*100p-7.5p} {1*vdd} {t0+0+td+43*100p+7.5p} {0*vdd} {t0+0+td+51*100p-7.5p} {0*vdd}
+ {t0+0+td+51*100p+7.5p} {1*vdd} {t0+0+td+53*100p-7.5p} {1*vdd} {t0+0+td+53*100p+7.5p} {0*vdd}
+ {t0+0+td+55*100p-7.5p} {0*vdd} {t0+0+td+55*100p+7.5p} {1*vdd} {t0+0+td+57*100p-7.5p} {1*vdd}
+ {t0+0+td+57*100p+7.5p} {0*vdd} {t0+0+td+63*100p-7.5p} {0*vdd} {t0+0+td+63*100p+7.5p} {1*vdd}
+ {t0+0+td+71*100p-7.5p} {1*vdd} {t0+0+td+71*100p+7.5p} {0*vdd} {t0+0+td+75*100p-7.5p} {0*vdd}
+ {t0+0+td+75*100p+7.5p} {1*vdd} {t0+0+td+77*100p-7.5p} {1*vdd} {t0+0+td+77*100p+7.5p} {0*vdd}
+ {t0+0+td+83*100p-7.5p} {0*vdd} {t0+0+td+83*100p+7.5p} {1*vdd} {t0+0+td+85*100p-7.5p} {1*vdd}
+ {t0+0+td+85*100p+7.5p} {0*vdd} {t0+0+td+87*100p-7.5p} {0*vdd} {t0+0+td+87*100p+7.5p} {1*vdd}
+ {t0+0+td+91*100p-7.5p} {1*vdd} {t0+0+td+91*100p+7.5p} {0*vdd} {t0+0+td+95*100p-7.5p} {0*vdd}
+ {t0+0+td+95*100p+7.5p} {1*vdd} {t0+0+td+101*100p-7.5p} {1*vdd} {t0+0+td+101*100p+7.5p} {0*vdd}
+ {t0+0+td+103*100p-7.5p} {0*vdd} {t0+0+td+103*100p+7.5p} {1*vdd} {t0+0+td+105*100p-7.5p} {1*vdd}
+ {t0+0+td+105*100p+7.5p} {0*vdd} {t0+0+td+107*100p-7.5p} {0*vdd} {t0+0+td+107*100p+7.5p} {1*vdd}
+ {t0+0+td+109*100p-7.5p} {1*vdd} {t0+0+td+109*100p+7.5p} {0*vdd} {t0+0+td+113*100p-7.5p} {0*vdd}
+ {t0+0+td+113*100p+7.5p} {1*vdd} {t0+0+td+123*100p-7.5p} {1*vdd} {t0+0+td+123*100p+7.5p} {0*vdd})
Rderror_odd ds_error_odd d_error_odd 200

* six demultiplexers, each output loaded by a logic input
Xdata_even d_data_even ckd ck2 ck4 q0_data_even q1_data_even q2_data_even q3_data_even vdata_even 0 rx_demux
Xldata_even0 q0_data_even ldata_even0 vdd 0 inv_stand_in_2
Cqdata_even0 q0_data_even 0 1f
Xldata_even1 q1_data_even ldata_even1 vdd 0 inv_stand_in_2
Cqdata_even1 q1_data_even 0 1f
Xldata_even2 q2_data_even ldata_even2 vdd 0 inv_stand_in_2
Cqdata_even2 q2_data_even 0 1f
Xldata_even3 q3_data_even ldata_even3 vdd 0 inv_stand_in_2
Cqdata_even3 q3_data_even 0 1f
Xdata_odd d_data_odd ckdb ck2 ck4 q0_data_odd q1_data_odd q2_data_odd q3_data_odd vdata_odd 0 rx_demux
Xldata_odd0 q0_data_odd ldata_odd0 vdd 0 inv_stand_in_2
Cqdata_odd0 q0_data_odd 0 1f
Xldata_odd1 q1_data_odd ldata_odd1 vdd 0 inv_stand_in_2
Cqdata_odd1 q1_data_odd 0 1f
Xldata_odd2 q2_data_odd ldata_odd2 vdd 0 inv_stand_in_2
Cqdata_odd2 q2_data_odd 0 1f
Xldata_odd3 q3_data_odd ldata_odd3 vdd 0 inv_stand_in_2
Cqdata_odd3 q3_data_odd 0 1f
Xedge_90 d_edge_90 cke ck2 ck4 q0_edge_90 q1_edge_90 q2_edge_90 q3_edge_90 vedge_90 0 rx_demux
Xledge_900 q0_edge_90 ledge_900 vdd 0 inv_stand_in_2
Cqedge_900 q0_edge_90 0 1f
Xledge_901 q1_edge_90 ledge_901 vdd 0 inv_stand_in_2
Cqedge_901 q1_edge_90 0 1f
Xledge_902 q2_edge_90 ledge_902 vdd 0 inv_stand_in_2
Cqedge_902 q2_edge_90 0 1f
Xledge_903 q3_edge_90 ledge_903 vdd 0 inv_stand_in_2
Cqedge_903 q3_edge_90 0 1f
Xedge_270 d_edge_270 ckeb ck2 ck4 q0_edge_270 q1_edge_270 q2_edge_270 q3_edge_270 vedge_270 0 rx_demux
Xledge_2700 q0_edge_270 ledge_2700 vdd 0 inv_stand_in_2
Cqedge_2700 q0_edge_270 0 1f
Xledge_2701 q1_edge_270 ledge_2701 vdd 0 inv_stand_in_2
Cqedge_2701 q1_edge_270 0 1f
Xledge_2702 q2_edge_270 ledge_2702 vdd 0 inv_stand_in_2
Cqedge_2702 q2_edge_270 0 1f
Xledge_2703 q3_edge_270 ledge_2703 vdd 0 inv_stand_in_2
Cqedge_2703 q3_edge_270 0 1f
Xerror_even d_error_even ckd ck2 ck4 q0_error_even q1_error_even q2_error_even q3_error_even verror_even 0 rx_demux
Xlerror_even0 q0_error_even lerror_even0 vdd 0 inv_stand_in_2
Cqerror_even0 q0_error_even 0 1f
Xlerror_even1 q1_error_even lerror_even1 vdd 0 inv_stand_in_2
Cqerror_even1 q1_error_even 0 1f
Xlerror_even2 q2_error_even lerror_even2 vdd 0 inv_stand_in_2
Cqerror_even2 q2_error_even 0 1f
Xlerror_even3 q3_error_even lerror_even3 vdd 0 inv_stand_in_2
Cqerror_even3 q3_error_even 0 1f
Xerror_odd d_error_odd ckdb ck2 ck4 q0_error_odd q1_error_odd q2_error_odd q3_error_odd verror_odd 0 rx_demux
Xlerror_odd0 q0_error_odd lerror_odd0 vdd 0 inv_stand_in_2
Cqerror_odd0 q0_error_odd 0 1f
Xlerror_odd1 q1_error_odd lerror_odd1 vdd 0 inv_stand_in_2
Cqerror_odd1 q1_error_odd 0 1f
Xlerror_odd2 q2_error_odd lerror_odd2 vdd 0 inv_stand_in_2
Cqerror_odd2 q2_error_odd 0 1f
Xlerror_odd3 q3_error_odd lerror_odd3 vdd 0 inv_stand_in_2
Cqerror_odd3 q3_error_odd 0 1f

* stand-in inverters for the clock buffers and the logic inputs

.subckt inv_stand_in_2 a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nn y a vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
.ends

.subckt inv_stand_in_4 a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nn y a vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
.ends

.subckt inv_stand_in_6 a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim}
Nn y a vss vss nmos_lvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim}
.ends

.subckt inv_stand_in_20 a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perim+end_perim} pdej={20*fin_perim+end_perim}
Nn y a vss vss nmos_lvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perim+end_perim} pdej={20*fin_perim+end_perim}
.ends

.control
set noaskquit
tran 1p 11n 0 2p
let tend = time[length(time)-1]
echo "sim_stop = 1.1e-08"
echo "sim_end = $&tend"

let h = 0.5*v(vdd)[length(time)-1]
let n = length(time)
let tt = time[1,n-1]
let tw = 3n

* known patterns, one bit per path clock edge from the first ckd edge on
compose pat_data_even values 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1
compose pat_data_odd values 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1
compose pat_edge_90 values 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1
compose pat_edge_270 values 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0
compose pat_error_even values 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0
compose pat_error_odd values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0

* divider: phase to ckd, edge spacing and alignment of ck4 and ck8 to ck2
let ad = v(ckd) gt h
let rd = (ad[1,n-1] - ad[0,n-2]) gt 0
let tfirst = vecmin(rd*tt + (1-rd) + (tt lt 150p))
let a = v(ck2) gt h
let r_ck2 = (a[1,n-1] - a[0,n-2]) gt 0
let a = v(ck4) gt h
let r_ck4 = (a[1,n-1] - a[0,n-2]) gt 0
let a = v(ck8) gt h
let r_ck8 = (a[1,n-1] - a[0,n-2]) gt 0
let a = v(ck2) gt h
let x_ck2 = abs(a[1,n-1] - a[0,n-2])
let ref = vecmin(r_ck2*tt + (1-r_ck2) + (tt lt tw))
let dmin = 1
let dmax = 0
let smin = 1
let smax = 0
let amin = 1
let amax = -1
let last = 0
let k = 0
while k lt 18
  let a = ref - 400p/2 + k*400p
  let te = vecmax(r_ck2*(tt ge a)*(tt lt a + 400p)*tt)
  let m = vecmin(rd*(te - tt) + (1-rd) + (tt gt te))
  if m lt dmin
    let dmin = m
  end
  if m gt dmax
    let dmax = m
  end
  if k gt 0
    let sp = te - last
    if sp lt smin
      let smin = sp
    end
    if sp gt smax
      let smax = sp
    end
  end
  let last = te
  let before = vecmin(x_ck2*(te - tt) + (1-x_ck2) + (tt gt te))
  let after = vecmin(x_ck2*(tt - te) + (1-x_ck2) + (tt lt te))
  let m = before
  if after lt before
    let m = -after
  end
  if m lt amin
    let amin = m
  end
  if m gt amax
    let amax = m
  end
  let k = k + 1
end
let dmin = dmin/1p
let dmax = dmax/1p
let smin = smin/1p
let smax = smax/1p
let amin = amin/1p
let amax = amax/1p
echo "ck2_delay_min_ps = $&dmin"
echo "ck2_delay_max_ps = $&dmax"
echo "ck2_spacing_min_ps = $&smin"
echo "ck2_spacing_max_ps = $&smax"
let ref = vecmin(r_ck4*tt + (1-r_ck4) + (tt lt tw))
let dmin = 1
let dmax = 0
let smin = 1
let smax = 0
let amin = 1
let amax = -1
let last = 0
let k = 0
while k lt 8
  let a = ref - 800p/2 + k*800p
  let te = vecmax(r_ck4*(tt ge a)*(tt lt a + 800p)*tt)
  let m = vecmin(rd*(te - tt) + (1-rd) + (tt gt te))
  if m lt dmin
    let dmin = m
  end
  if m gt dmax
    let dmax = m
  end
  if k gt 0
    let sp = te - last
    if sp lt smin
      let smin = sp
    end
    if sp gt smax
      let smax = sp
    end
  end
  let last = te
  let before = vecmin(x_ck2*(te - tt) + (1-x_ck2) + (tt gt te))
  let after = vecmin(x_ck2*(tt - te) + (1-x_ck2) + (tt lt te))
  let m = before
  if after lt before
    let m = -after
  end
  if m lt amin
    let amin = m
  end
  if m gt amax
    let amax = m
  end
  let k = k + 1
end
let dmin = dmin/1p
let dmax = dmax/1p
let smin = smin/1p
let smax = smax/1p
let amin = amin/1p
let amax = amax/1p
echo "ck4_delay_min_ps = $&dmin"
echo "ck4_delay_max_ps = $&dmax"
echo "ck4_spacing_min_ps = $&smin"
echo "ck4_spacing_max_ps = $&smax"
echo "ck4_after_ck2_min_ps = $&amin"
echo "ck4_after_ck2_max_ps = $&amax"
let ref = vecmin(r_ck8*tt + (1-r_ck8) + (tt lt tw))
let dmin = 1
let dmax = 0
let smin = 1
let smax = 0
let amin = 1
let amax = -1
let last = 0
let k = 0
while k lt 4
  let a = ref - 1600p/2 + k*1600p
  let te = vecmax(r_ck8*(tt ge a)*(tt lt a + 1600p)*tt)
  let m = vecmin(rd*(te - tt) + (1-rd) + (tt gt te))
  if m lt dmin
    let dmin = m
  end
  if m gt dmax
    let dmax = m
  end
  if k gt 0
    let sp = te - last
    if sp lt smin
      let smin = sp
    end
    if sp gt smax
      let smax = sp
    end
  end
  let last = te
  let before = vecmin(x_ck2*(te - tt) + (1-x_ck2) + (tt gt te))
  let after = vecmin(x_ck2*(tt - te) + (1-x_ck2) + (tt lt te))
  let m = before
  if after lt before
    let m = -after
  end
  if m lt amin
    let amin = m
  end
  if m gt amax
    let amax = m
  end
  let k = k + 1
end
let dmin = dmin/1p
let dmax = dmax/1p
let smin = smin/1p
let smax = smax/1p
let amin = amin/1p
let amax = amax/1p
echo "ck8_delay_min_ps = $&dmin"
echo "ck8_delay_max_ps = $&dmax"
echo "ck8_spacing_min_ps = $&smin"
echo "ck8_spacing_max_ps = $&smax"
echo "ck8_after_ck2_min_ps = $&amin"
echo "ck8_after_ck2_max_ps = $&amax"

* supply current over nine words
meas tran i_div avg i(vdiv) from=3n to=10.2n
let i_ua = -i_div/1u
echo "clkdiv_current_ua = $&i_ua"
let i_all = 0
meas tran i_data_even avg i(vdata_even) from=3n to=10.2n
let i_ua = -i_data_even/1u
echo "demux_current_data_even_ua = $&i_ua"
let i_all = i_all + i_ua
meas tran i_data_odd avg i(vdata_odd) from=3n to=10.2n
let i_ua = -i_data_odd/1u
echo "demux_current_data_odd_ua = $&i_ua"
let i_all = i_all + i_ua
meas tran i_edge_90 avg i(vedge_90) from=3n to=10.2n
let i_ua = -i_edge_90/1u
echo "demux_current_edge_90_ua = $&i_ua"
let i_all = i_all + i_ua
meas tran i_edge_270 avg i(vedge_270) from=3n to=10.2n
let i_ua = -i_edge_270/1u
echo "demux_current_edge_270_ua = $&i_ua"
let i_all = i_all + i_ua
meas tran i_error_even avg i(verror_even) from=3n to=10.2n
let i_ua = -i_error_even/1u
echo "demux_current_error_even_ua = $&i_ua"
let i_all = i_all + i_ua
meas tran i_error_odd avg i(verror_odd) from=3n to=10.2n
let i_ua = -i_error_odd/1u
echo "demux_current_error_odd_ua = $&i_ua"
let i_all = i_all + i_ua
echo "demux_current_six_ua = $&i_all"

* per path: words, margins and output window
let bad_all = 0
let fs_setup_min = 1e6
let fs_hold_min = 1e6
let first_setup_min = 1e6
let first_hold_min = 1e6
let ck2_setup_min = 1e6
let ck2_hold_min = 1e6
let ck4_setup_min = 1e6
let ck4_hold_min = 1e6
let q_delay_min = 1e6
let q_delay_max = 0
foreach p data_even data_odd edge_90 edge_270 error_even error_odd
  let pv = pat_{$p}
  let bad = vector(5)*0
  foreach k 1 2 3 4 5 6 7 8
    let kk = $k - 1
    let ref = vecmin(r_ck4*tt + (1-r_ck4) + (tt lt tw))
    let a = ref - 400p + kk*800p
    let te = vecmax(r_ck4*(tt ge a)*(tt lt a + 800p)*tt)
    let j0 = floor((te - tfirst)/200p) - 6
    let ts = te + 400p
    let pick = (tt ge ts)*(time[0,n-2] lt ts)
    let word = 0
    let exp = 0
    let qq0 = vecmax(pick*(v(q0_{$p})[1,n-1] gt h))
    let qq1 = vecmax(pick*(v(q1_{$p})[1,n-1] gt h))
    let qq2 = vecmax(pick*(v(q2_{$p})[1,n-1] gt h))
    let qq3 = vecmax(pick*(v(q3_{$p})[1,n-1] gt h))
    let word = 8*qq0 + 4*qq1 + 2*qq2 + qq3
    let o = 0
    while o lt 5
      let e = 0
      let mis = 0
      let e = pv[j0 + 0 + o - 2]
      let mis = mis + abs(qq0 - e)
      if o eq 2
        let exp = exp + e*8
      end
      let e = pv[j0 + 1 + o - 2]
      let mis = mis + abs(qq1 - e)
      if o eq 2
        let exp = exp + e*4
      end
      let e = pv[j0 + 2 + o - 2]
      let mis = mis + abs(qq2 - e)
      if o eq 2
        let exp = exp + e*2
      end
      let e = pv[j0 + 3 + o - 2]
      let mis = mis + abs(qq3 - e)
      if o eq 2
        let exp = exp + e*1
      end
      let bad[o] = bad[o] + mis
      let o = o + 1
    end
    echo "word_{$p}_$k = $&word"
    echo "expect_{$p}_$k = $&exp"
  end
  let slip = 9
  let o = 4
  while o ge 0
    if bad[o] eq 0
      let slip = o - 2
    end
    let o = o - 1
  end
  let mis = bad[2]
  echo "mismatch_{$p} = $&mis"
  echo "slip_{$p} = $&slip"
  let bad_all = bad_all + mis

  * ck2 into the path clock
  let ae = v(x{$p}.cks) gt h
  let re = (ae[1,n-1] - ae[0,n-2]) gt 0
  let al = v(x{$p}.cks) gt h
  let rl = (al[1,n-1] - al[0,n-2]) gt 0
  let xd = tt*0
  let ad = v(ck2) gt h
  let xd = xd + abs(ad[1,n-1] - ad[0,n-2])
  let xd = xd gt 0
  let ref = vecmin(re*tt + (1-re) + (tt lt tw))
  let su = 1
  let ho = 1
  let k = 0
  while k lt 36
    let a = ref - 200p/2 + k*200p
    let win = (tt ge a)*(tt lt a + 200p)
    let te = vecmax(re*win*tt)
    let tl = vecmax(rl*win*tt)
    let m = vecmin(xd*(te - tt) + (1-xd) + (tt ge te))
    if m lt su
      let su = m
    end
    let m = vecmin(xd*(tt - tl) + (1-xd) + (tt le tl))
    if m lt ho
      let ho = m
    end
    let k = k + 1
  end
  let su = su/1p
  let ho = ho/1p
  echo "sel_lead_{$p}_ps = $&su"
  echo "sel_lag_{$p}_ps = $&ho"
  if su lt fs_setup_min
    let fs_setup_min = su
  end
  if ho lt fs_hold_min
    let fs_hold_min = ho
  end

  * first stage, a
  let ae = v(x{$p}.sb) lt h
  let re = (ae[1,n-1] - ae[0,n-2]) gt 0
  let al = v(x{$p}.s2) gt h
  let rl = (al[1,n-1] - al[0,n-2]) gt 0
  let xd = tt*0
  let ad = v(d_{$p}) gt h
  let xd = xd + abs(ad[1,n-1] - ad[0,n-2])
  let xd = xd gt 0
  let ref = vecmin(re*tt + (1-re) + (tt lt tw))
  let su_a = 1
  let ho_a = 1
  let k = 0
  while k lt 18
    let a = ref - 400p/2 + k*400p
    let win = (tt ge a)*(tt lt a + 400p)
    let te = vecmax(re*win*tt)
    let tl = vecmax(rl*win*tt)
    let m = vecmin(xd*(te - tt) + (1-xd) + (tt ge te))
    if m lt su_a
      let su_a = m
    end
    let m = vecmin(xd*(tt - tl) + (1-xd) + (tt le tl))
    if m lt ho_a
      let ho_a = m
    end
    let k = k + 1
  end
  * first stage, b
  let ae = v(x{$p}.s2) lt h
  let re = (ae[1,n-1] - ae[0,n-2]) gt 0
  let al = v(x{$p}.sb) gt h
  let rl = (al[1,n-1] - al[0,n-2]) gt 0
  let xd = tt*0
  let ad = v(d_{$p}) gt h
  let xd = xd + abs(ad[1,n-1] - ad[0,n-2])
  let xd = xd gt 0
  let ref = vecmin(re*tt + (1-re) + (tt lt tw))
  let su = 1
  let ho = 1
  let k = 0
  while k lt 18
    let a = ref - 400p/2 + k*400p
    let win = (tt ge a)*(tt lt a + 400p)
    let te = vecmax(re*win*tt)
    let tl = vecmax(rl*win*tt)
    let m = vecmin(xd*(te - tt) + (1-xd) + (tt ge te))
    if m lt su
      let su = m
    end
    let m = vecmin(xd*(tt - tl) + (1-xd) + (tt le tl))
    if m lt ho
      let ho = m
    end
    let k = k + 1
  end
  if su_a lt su
    let su = su_a
  end
  if ho_a lt ho
    let ho = ho_a
  end
  let su = su/1p
  let ho = ho/1p
  echo "first_setup_{$p}_ps = $&su"
  echo "first_hold_{$p}_ps = $&ho"
  if su lt first_setup_min
    let first_setup_min = su
  end
  if ho lt first_hold_min
    let first_hold_min = ho
  end

  * ck2 stage, a
  let ae = v(x{$p}.c2b) lt h
  let re = (ae[1,n-1] - ae[0,n-2]) gt 0
  let al = v(x{$p}.c2d) gt h
  let rl = (al[1,n-1] - al[0,n-2]) gt 0
  let xd = tt*0
  let ad = v(x{$p}.a) gt h
  let xd = xd + abs(ad[1,n-1] - ad[0,n-2])
  let xd = xd gt 0
  let ref = vecmin(re*tt + (1-re) + (tt lt tw))
  let su_a = 1
  let ho_a = 1
  let k = 0
  while k lt 18
    let a = ref - 400p/2 + k*400p
    let win = (tt ge a)*(tt lt a + 400p)
    let te = vecmax(re*win*tt)
    let tl = vecmax(rl*win*tt)
    let m = vecmin(xd*(te - tt) + (1-xd) + (tt ge te))
    if m lt su_a
      let su_a = m
    end
    let m = vecmin(xd*(tt - tl) + (1-xd) + (tt le tl))
    if m lt ho_a
      let ho_a = m
    end
    let k = k + 1
  end
  * ck2 stage, b
  let ae = v(x{$p}.c2d) lt h
  let re = (ae[1,n-1] - ae[0,n-2]) gt 0
  let al = v(x{$p}.c2b) gt h
  let rl = (al[1,n-1] - al[0,n-2]) gt 0
  let xd = tt*0
  let ad = v(x{$p}.b) gt h
  let xd = xd + abs(ad[1,n-1] - ad[0,n-2])
  let xd = xd gt 0
  let ref = vecmin(re*tt + (1-re) + (tt lt tw))
  let su = 1
  let ho = 1
  let k = 0
  while k lt 18
    let a = ref - 400p/2 + k*400p
    let win = (tt ge a)*(tt lt a + 400p)
    let te = vecmax(re*win*tt)
    let tl = vecmax(rl*win*tt)
    let m = vecmin(xd*(te - tt) + (1-xd) + (tt ge te))
    if m lt su
      let su = m
    end
    let m = vecmin(xd*(tt - tl) + (1-xd) + (tt le tl))
    if m lt ho
      let ho = m
    end
    let k = k + 1
  end
  if su_a lt su
    let su = su_a
  end
  if ho_a lt ho
    let ho = ho_a
  end
  let su = su/1p
  let ho = ho/1p
  echo "ck2_setup_{$p}_ps = $&su"
  echo "ck2_hold_{$p}_ps = $&ho"
  if su lt ck2_setup_min
    let ck2_setup_min = su
  end
  if ho lt ck2_hold_min
    let ck2_hold_min = ho
  end

  * ck4 stage
  let ae = v(ck4) gt h
  let re = (ae[1,n-1] - ae[0,n-2]) gt 0
  let al = v(x{$p}.c4b) lt h
  let rl = (al[1,n-1] - al[0,n-2]) gt 0
  let xd = tt*0
  let ad = v(x{$p}.a2) gt h
  let xd = xd + abs(ad[1,n-1] - ad[0,n-2])
  let ad = v(x{$p}.a3) gt h
  let xd = xd + abs(ad[1,n-1] - ad[0,n-2])
  let ad = v(x{$p}.b2) gt h
  let xd = xd + abs(ad[1,n-1] - ad[0,n-2])
  let ad = v(x{$p}.b3) gt h
  let xd = xd + abs(ad[1,n-1] - ad[0,n-2])
  let xd = xd gt 0
  let ref = vecmin(re*tt + (1-re) + (tt lt tw))
  let su = 1
  let ho = 1
  let k = 0
  while k lt 8
    let a = ref - 800p/2 + k*800p
    let win = (tt ge a)*(tt lt a + 800p)
    let te = vecmax(re*win*tt)
    let tl = vecmax(rl*win*tt)
    let m = vecmin(xd*(te - tt) + (1-xd) + (tt ge te))
    if m lt su
      let su = m
    end
    let m = vecmin(xd*(tt - tl) + (1-xd) + (tt le tl))
    if m lt ho
      let ho = m
    end
    let k = k + 1
  end
  let su = su/1p
  let ho = ho/1p
  echo "ck4_setup_{$p}_ps = $&su"
  echo "ck4_hold_{$p}_ps = $&ho"
  if su lt ck4_setup_min
    let ck4_setup_min = su
  end
  if ho lt ck4_hold_min
    let ck4_hold_min = ho
  end

  * outputs after ck4
  let dmin = 1
  let dmax = 0
  let ref = vecmin(r_ck4*tt + (1-r_ck4) + (tt lt tw))
  let xd = tt*0
  let ad = v(q0_{$p}) gt h
  let xd = xd + abs(ad[1,n-1] - ad[0,n-2])
  let ad = v(q1_{$p}) gt h
  let xd = xd + abs(ad[1,n-1] - ad[0,n-2])
  let ad = v(q2_{$p}) gt h
  let xd = xd + abs(ad[1,n-1] - ad[0,n-2])
  let ad = v(q3_{$p}) gt h
  let xd = xd + abs(ad[1,n-1] - ad[0,n-2])
  let xd = xd gt 0
  let k = 0
  while k lt 8
    let a = ref - 400p + k*800p
    let te = vecmax(r_ck4*(tt ge a)*(tt lt a + 800p)*tt)
    let m = vecmin(xd*(tt - te) + (1-xd) + (tt le te))
    if m lt 800p
      if m lt dmin
        let dmin = m
      end
      if m gt dmax
        let dmax = m
      end
    end
    let k = k + 1
  end
  let dmin = dmin/1p
  let dmax = dmax/1p
  echo "q_delay_min_{$p}_ps = $&dmin"
  echo "q_delay_max_{$p}_ps = $&dmax"
  if dmin lt q_delay_min
    let q_delay_min = dmin
  end
  if dmax gt q_delay_max
    let q_delay_max = dmax
  end
end

* summary over the six paths
let order_ok = bad_all eq 0
echo "mismatch_all = $&bad_all"
echo "order_ok = $&order_ok"
echo "first_setup_min_ps = $&first_setup_min"
echo "first_hold_min_ps = $&first_hold_min"
echo "ck2_setup_min_ps = $&ck2_setup_min"
echo "ck2_hold_min_ps = $&ck2_hold_min"
echo "ck4_setup_min_ps = $&ck4_setup_min"
echo "ck4_hold_min_ps = $&ck4_hold_min"
let valid_from = q_delay_max
let valid_to = 800 + q_delay_min
echo "q_valid_from_ck4_ps = $&valid_from"
echo "q_valid_to_ck4_ps = $&valid_to"
.endc
.end
