demultiplexer crossing into the data clock, with the divider and six paths
* written by bench/crossing_deck.py

* mux delay by corner
.param td={vdd < 0.68 ? 70p : (vdd > 0.72 ? 30p : 50p)}

Vdd vdd 0 pwl(0 0 100p {vdd})

* data clock from 100 ohm with the clock buffer's edge, and 20 fF for the slicers and muxes
Vsckd sckd 0 pulse(0 {vdd} 3.0000e-10 1.5000e-11 1.5000e-11 8.5000e-11 2.0000e-10)
Rsckd sckd ckd 100
Cckd ckd 0 20f
Vsckdb sckdb 0 pulse({vdd} 0 3.0000e-10 1.5000e-11 1.5000e-11 8.5000e-11 2.0000e-10)
Rsckdb sckdb ckdb 100
Cckdb ckdb 0 20f

* divider, with the route and the logic's clock inputs
Xdiv ckd ckdb ck2 ck4 ck8 vdd 0 rx_clkdiv
Cck2 ck2 0 {2f*wire}
Cck4 ck4 0 {2f+2f*wire}
Cck8 ck8 0 {2f+2f*wire}

* mux outputs
Vd_data_even ds_data_even 0 pwl(
+ 0 0 {td+1.5000e-09} {0*vdd} {td+1.5150e-09} {1*vdd} {td+1.7000e-09} {1*vdd}
+ {td+1.7150e-09} {0*vdd} {td+2.7000e-09} {0*vdd} {td+2.7150e-09} {1*vdd} {td+3.1000e-09} {1*vdd}
+ {td+3.1150e-09} {0*vdd} {td+3.9000e-09} {0*vdd} {td+3.9150e-09} {1*vdd} {td+4.1000e-09} {1*vdd}
+ {td+4.1150e-09} {0*vdd} {td+4.3000e-09} {0*vdd} {td+4.3150e-09} {1*vdd} {td+4.5000e-09} {1*vdd}
+ {td+4.5150e-09} {0*vdd} {td+5.1000e-09} {0*vdd} {td+5.1150e-09} {1*vdd} {td+5.9000e-09} {1*vdd}
+ {td+5.9150e-09} {0*vdd} {td+6.3000e-09} {0*vdd} {td+6.3150e-09} {1*vdd} {td+6.5000e-09} {1*vdd}
+ {td+6.5150e-09} {0*vdd} {td+7.1000e-09} {0*vdd} {td+7.1150e-09} {1*vdd} {td+7.3000e-09} {1*vdd}
+ {td+7.3150e-09} {0*vdd} {td+7.5000e-09} {0*vdd} {td+7.5150e-09} {1*vdd} {td+7.9000e-09} {1*vdd}
+ {td+7.9150e-09} {0*vdd} {td+8.3000e-09} {0*vdd} {td+8.3150e-09} {1*vdd} {td+8.9000e-09} {1*vdd}
+ {td+8.9150e-09} {0*vdd} {td+9.1000e-09} {0*vdd} {td+9.1150e-09} {1*vdd} {td+9.3000e-09} {1*vdd}
+ {td+9.3150e-09} {0*vdd} {td+9.5000e-09} {0*vdd} {td+9.5150e-09} {1*vdd} {td+9.7000e-09} {1*vdd}
+ {td+9.7150e-09} {0*vdd} {td+1.0100e-08} {0*vdd} {td+1.0115e-08} {1*vdd} {td+1.1100e-08} {1*vdd}
+ {td+1.1115e-08} {0*vdd} {td+1.1300e-08} {0*vdd} {td+1.1315e-08} {1*vdd} {td+1.1500e-08} {1*vdd}
+ {td+1.1515e-08} {0*vdd} {td+1.2300e-08} {0*vdd} {td+1.2315e-08} {1*vdd} {td+1.2900e-08} {1*vdd}
+ {td+1.2915e-08} {0*vdd})
Rd_data_even ds_data_even d_data_even 200
Vd_data_odd ds_data_odd 0 pwl(
+ 0 0 {td+1.0000e-09} {0*vdd} {td+1.0150e-09} {1*vdd} {td+1.8000e-09} {1*vdd}
+ {td+1.8150e-09} {0*vdd} {td+2.2000e-09} {0*vdd} {td+2.2150e-09} {1*vdd} {td+2.4000e-09} {1*vdd}
+ {td+2.4150e-09} {0*vdd} {td+3.0000e-09} {0*vdd} {td+3.0150e-09} {1*vdd} {td+3.2000e-09} {1*vdd}
+ {td+3.2150e-09} {0*vdd} {td+3.4000e-09} {0*vdd} {td+3.4150e-09} {1*vdd} {td+3.8000e-09} {1*vdd}
+ {td+3.8150e-09} {0*vdd} {td+4.2000e-09} {0*vdd} {td+4.2150e-09} {1*vdd} {td+4.8000e-09} {1*vdd}
+ {td+4.8150e-09} {0*vdd} {td+5.0000e-09} {0*vdd} {td+5.0150e-09} {1*vdd} {td+5.2000e-09} {1*vdd}
+ {td+5.2150e-09} {0*vdd} {td+5.4000e-09} {0*vdd} {td+5.4150e-09} {1*vdd} {td+5.6000e-09} {1*vdd}
+ {td+5.6150e-09} {0*vdd} {td+6.0000e-09} {0*vdd} {td+6.0150e-09} {1*vdd} {td+7.0000e-09} {1*vdd}
+ {td+7.0150e-09} {0*vdd} {td+7.2000e-09} {0*vdd} {td+7.2150e-09} {1*vdd} {td+7.4000e-09} {1*vdd}
+ {td+7.4150e-09} {0*vdd} {td+8.2000e-09} {0*vdd} {td+8.2150e-09} {1*vdd} {td+8.8000e-09} {1*vdd}
+ {td+8.8150e-09} {0*vdd} {td+9.4000e-09} {0*vdd} {td+9.4150e-09} {1*vdd} {td+9.6000e-09} {1*vdd}
+ {td+9.6150e-09} {0*vdd} {td+1.0000e-08} {0*vdd} {td+1.0015e-08} {1*vdd} {td+1.0200e-08} {1*vdd}
+ {td+1.0215e-08} {0*vdd} {td+1.0600e-08} {0*vdd} {td+1.0615e-08} {1*vdd} {td+1.1000e-08} {1*vdd}
+ {td+1.1015e-08} {0*vdd} {td+1.1200e-08} {0*vdd} {td+1.1215e-08} {1*vdd} {td+1.1600e-08} {1*vdd}
+ {td+1.1615e-08} {0*vdd} {td+1.1800e-08} {0*vdd} {td+1.1815e-08} {1*vdd} {td+1.2000e-08} {1*vdd}
+ {td+1.2015e-08} {0*vdd} {td+1.2200e-08} {0*vdd} {td+1.2215e-08} {1*vdd} {td+1.2600e-08} {1*vdd}
+ {td+1.2615e-08} {0*vdd} {td+1.2800e-08} {0*vdd} {td+1.2815e-08} {1*vdd})
Rd_data_odd ds_data_odd d_data_odd 200
Vd_edge_90 ds_edge_90 0 pwl(
+ 0 0 {td+3.5000e-10} {0*vdd} {td+3.6500e-10} {1*vdd} {td+5.5000e-10} {1*vdd}
+ {td+5.6500e-10} {0*vdd} {td+7.5000e-10} {0*vdd} {td+7.6500e-10} {1*vdd} {td+9.5000e-10} {1*vdd}
+ {td+9.6500e-10} {0*vdd} {td+1.1500e-09} {0*vdd} {td+1.1650e-09} {1*vdd} {td+1.3500e-09} {1*vdd}
+ {td+1.3650e-09} {0*vdd} {td+1.7500e-09} {0*vdd} {td+1.7650e-09} {1*vdd} {td+2.7500e-09} {1*vdd}
+ {td+2.7650e-09} {0*vdd} {td+2.9500e-09} {0*vdd} {td+2.9650e-09} {1*vdd} {td+3.1500e-09} {1*vdd}
+ {td+3.1650e-09} {0*vdd} {td+3.9500e-09} {0*vdd} {td+3.9650e-09} {1*vdd} {td+4.5500e-09} {1*vdd}
+ {td+4.5650e-09} {0*vdd} {td+5.1500e-09} {0*vdd} {td+5.1650e-09} {1*vdd} {td+5.3500e-09} {1*vdd}
+ {td+5.3650e-09} {0*vdd} {td+5.7500e-09} {0*vdd} {td+5.7650e-09} {1*vdd} {td+5.9500e-09} {1*vdd}
+ {td+5.9650e-09} {0*vdd} {td+6.3500e-09} {0*vdd} {td+6.3650e-09} {1*vdd} {td+6.7500e-09} {1*vdd}
+ {td+6.7650e-09} {0*vdd} {td+6.9500e-09} {0*vdd} {td+6.9650e-09} {1*vdd} {td+7.3500e-09} {1*vdd}
+ {td+7.3650e-09} {0*vdd} {td+7.5500e-09} {0*vdd} {td+7.5650e-09} {1*vdd} {td+7.7500e-09} {1*vdd}
+ {td+7.7650e-09} {0*vdd} {td+7.9500e-09} {0*vdd} {td+7.9650e-09} {1*vdd} {td+8.3500e-09} {1*vdd}
+ {td+8.3650e-09} {0*vdd} {td+8.5500e-09} {0*vdd} {td+8.5650e-09} {1*vdd} {td+9.3500e-09} {1*vdd}
+ {td+9.3650e-09} {0*vdd} {td+9.5500e-09} {0*vdd} {td+9.5650e-09} {1*vdd} {td+9.9500e-09} {1*vdd}
+ {td+9.9650e-09} {0*vdd} {td+1.0550e-08} {0*vdd} {td+1.0565e-08} {1*vdd} {td+1.0950e-08} {1*vdd}
+ {td+1.0965e-08} {0*vdd} {td+1.1150e-08} {0*vdd} {td+1.1165e-08} {1*vdd} {td+1.1350e-08} {1*vdd}
+ {td+1.1365e-08} {0*vdd} {td+1.1750e-08} {0*vdd} {td+1.1765e-08} {1*vdd} {td+1.1950e-08} {1*vdd}
+ {td+1.1965e-08} {0*vdd} {td+1.2150e-08} {0*vdd} {td+1.2165e-08} {1*vdd} {td+1.2750e-08} {1*vdd}
+ {td+1.2765e-08} {0*vdd} {td+1.2950e-08} {0*vdd} {td+1.2965e-08} {1*vdd})
Rd_edge_90 ds_edge_90 d_edge_90 200
Vd_edge_270 ds_edge_270 0 pwl(
+ 0 0 {td+1.0500e-09} {0*vdd} {td+1.0650e-09} {1*vdd} {td+1.2500e-09} {1*vdd}
+ {td+1.2650e-09} {0*vdd} {td+1.6500e-09} {0*vdd} {td+1.6650e-09} {1*vdd} {td+1.8500e-09} {1*vdd}
+ {td+1.8650e-09} {0*vdd} {td+2.2500e-09} {0*vdd} {td+2.2650e-09} {1*vdd} {td+2.6500e-09} {1*vdd}
+ {td+2.6650e-09} {0*vdd} {td+2.8500e-09} {0*vdd} {td+2.8650e-09} {1*vdd} {td+3.2500e-09} {1*vdd}
+ {td+3.2650e-09} {0*vdd} {td+3.4500e-09} {0*vdd} {td+3.4650e-09} {1*vdd} {td+3.6500e-09} {1*vdd}
+ {td+3.6650e-09} {0*vdd} {td+3.8500e-09} {0*vdd} {td+3.8650e-09} {1*vdd} {td+4.2500e-09} {1*vdd}
+ {td+4.2650e-09} {0*vdd} {td+4.4500e-09} {0*vdd} {td+4.4650e-09} {1*vdd} {td+5.2500e-09} {1*vdd}
+ {td+5.2650e-09} {0*vdd} {td+5.4500e-09} {0*vdd} {td+5.4650e-09} {1*vdd} {td+5.8500e-09} {1*vdd}
+ {td+5.8650e-09} {0*vdd} {td+6.4500e-09} {0*vdd} {td+6.4650e-09} {1*vdd} {td+6.8500e-09} {1*vdd}
+ {td+6.8650e-09} {0*vdd} {td+7.0500e-09} {0*vdd} {td+7.0650e-09} {1*vdd} {td+7.2500e-09} {1*vdd}
+ {td+7.2650e-09} {0*vdd} {td+7.6500e-09} {0*vdd} {td+7.6650e-09} {1*vdd} {td+7.8500e-09} {1*vdd}
+ {td+7.8650e-09} {0*vdd} {td+8.0500e-09} {0*vdd} {td+8.0650e-09} {1*vdd} {td+8.6500e-09} {1*vdd}
+ {td+8.6650e-09} {0*vdd} {td+8.8500e-09} {0*vdd} {td+8.8650e-09} {1*vdd} {td+9.4500e-09} {1*vdd}
+ {td+9.4650e-09} {0*vdd} {td+9.8500e-09} {0*vdd} {td+9.8650e-09} {1*vdd} {td+1.0250e-08} {1*vdd}
+ {td+1.0265e-08} {0*vdd} {td+1.0650e-08} {0*vdd} {td+1.0665e-08} {1*vdd} {td+1.0850e-08} {1*vdd}
+ {td+1.0865e-08} {0*vdd} {td+1.1050e-08} {0*vdd} {td+1.1065e-08} {1*vdd} {td+1.1250e-08} {1*vdd}
+ {td+1.1265e-08} {0*vdd} {td+1.1450e-08} {0*vdd} {td+1.1465e-08} {1*vdd} {td+1.1650e-08} {1*vdd}
+ {td+1.1665e-08} {0*vdd} {td+1.1850e-08} {0*vdd} {td+1.1865e-08} {1*vdd})
Rd_edge_270 ds_edge_270 d_edge_270 200

* error slicers, each fed from 200 ohm like the summer, its full linear swing against a zero
* threshold, so it resolves as fast as it can in the lane
.param vcs={vdd-0.155}
Vref vref 0 {vcs}
Vinp_error_even sinp_error_even 0 pwl(
+ 0 {vcs-0.085} 1.9750e-10 {vcs-0.085} 2.1750e-10 {vcs+0.085} 7.9750e-10 {vcs+0.085}
+ 8.1750e-10 {vcs-0.085} 9.9750e-10 {vcs-0.085} 1.0175e-09 {vcs+0.085} 1.3975e-09 {vcs+0.085}
+ 1.4175e-09 {vcs-0.085} 1.9975e-09 {vcs-0.085} 2.0175e-09 {vcs+0.085} 2.3975e-09 {vcs+0.085}
+ 2.4175e-09 {vcs-0.085} 2.5975e-09 {vcs-0.085} 2.6175e-09 {vcs+0.085} 2.7975e-09 {vcs+0.085}
+ 2.8175e-09 {vcs-0.085} 3.1975e-09 {vcs-0.085} 3.2175e-09 {vcs+0.085} 3.3975e-09 {vcs+0.085}
+ 3.4175e-09 {vcs-0.085} 3.5975e-09 {vcs-0.085} 3.6175e-09 {vcs+0.085} 4.1975e-09 {vcs+0.085}
+ 4.2175e-09 {vcs-0.085} 4.3975e-09 {vcs-0.085} 4.4175e-09 {vcs+0.085} 4.9975e-09 {vcs+0.085}
+ 5.0175e-09 {vcs-0.085} 5.3975e-09 {vcs-0.085} 5.4175e-09 {vcs+0.085} 5.7975e-09 {vcs+0.085}
+ 5.8175e-09 {vcs-0.085} 6.1975e-09 {vcs-0.085} 6.2175e-09 {vcs+0.085} 6.3975e-09 {vcs+0.085}
+ 6.4175e-09 {vcs-0.085} 6.5975e-09 {vcs-0.085} 6.6175e-09 {vcs+0.085} 6.7975e-09 {vcs+0.085}
+ 6.8175e-09 {vcs-0.085} 6.9975e-09 {vcs-0.085} 7.0175e-09 {vcs+0.085} 7.1975e-09 {vcs+0.085}
+ 7.2175e-09 {vcs-0.085} 7.3975e-09 {vcs-0.085} 7.4175e-09 {vcs+0.085} 8.7975e-09 {vcs+0.085}
+ 8.8175e-09 {vcs-0.085} 9.9975e-09 {vcs-0.085} 1.0018e-08 {vcs+0.085} 1.0198e-08 {vcs+0.085}
+ 1.0218e-08 {vcs-0.085} 1.1198e-08 {vcs-0.085} 1.1218e-08 {vcs+0.085} 1.1598e-08 {vcs+0.085}
+ 1.1618e-08 {vcs-0.085} 1.2398e-08 {vcs-0.085} 1.2418e-08 {vcs+0.085} 1.2598e-08 {vcs+0.085}
+ 1.2618e-08 {vcs-0.085} 1.2798e-08 {vcs-0.085} 1.2818e-08 {vcs+0.085})
Rinp_error_even sinp_error_even inp_error_even 200
Vinn_error_even sinn_error_even 0 pwl(
+ 0 {vcs+0.085} 1.9750e-10 {vcs+0.085} 2.1750e-10 {vcs-0.085} 7.9750e-10 {vcs-0.085}
+ 8.1750e-10 {vcs+0.085} 9.9750e-10 {vcs+0.085} 1.0175e-09 {vcs-0.085} 1.3975e-09 {vcs-0.085}
+ 1.4175e-09 {vcs+0.085} 1.9975e-09 {vcs+0.085} 2.0175e-09 {vcs-0.085} 2.3975e-09 {vcs-0.085}
+ 2.4175e-09 {vcs+0.085} 2.5975e-09 {vcs+0.085} 2.6175e-09 {vcs-0.085} 2.7975e-09 {vcs-0.085}
+ 2.8175e-09 {vcs+0.085} 3.1975e-09 {vcs+0.085} 3.2175e-09 {vcs-0.085} 3.3975e-09 {vcs-0.085}
+ 3.4175e-09 {vcs+0.085} 3.5975e-09 {vcs+0.085} 3.6175e-09 {vcs-0.085} 4.1975e-09 {vcs-0.085}
+ 4.2175e-09 {vcs+0.085} 4.3975e-09 {vcs+0.085} 4.4175e-09 {vcs-0.085} 4.9975e-09 {vcs-0.085}
+ 5.0175e-09 {vcs+0.085} 5.3975e-09 {vcs+0.085} 5.4175e-09 {vcs-0.085} 5.7975e-09 {vcs-0.085}
+ 5.8175e-09 {vcs+0.085} 6.1975e-09 {vcs+0.085} 6.2175e-09 {vcs-0.085} 6.3975e-09 {vcs-0.085}
+ 6.4175e-09 {vcs+0.085} 6.5975e-09 {vcs+0.085} 6.6175e-09 {vcs-0.085} 6.7975e-09 {vcs-0.085}
+ 6.8175e-09 {vcs+0.085} 6.9975e-09 {vcs+0.085} 7.0175e-09 {vcs-0.085} 7.1975e-09 {vcs-0.085}
+ 7.2175e-09 {vcs+0.085} 7.3975e-09 {vcs+0.085} 7.4175e-09 {vcs-0.085} 8.7975e-09 {vcs-0.085}
+ 8.8175e-09 {vcs+0.085} 9.9975e-09 {vcs+0.085} 1.0018e-08 {vcs-0.085} 1.0198e-08 {vcs-0.085}
+ 1.0218e-08 {vcs+0.085} 1.1198e-08 {vcs+0.085} 1.1218e-08 {vcs-0.085} 1.1598e-08 {vcs-0.085}
+ 1.1618e-08 {vcs+0.085} 1.2398e-08 {vcs+0.085} 1.2418e-08 {vcs-0.085} 1.2598e-08 {vcs-0.085}
+ 1.2618e-08 {vcs+0.085} 1.2798e-08 {vcs+0.085} 1.2818e-08 {vcs-0.085})
Rinn_error_even sinn_error_even inn_error_even 200
Rrefp_error_even vref refp_error_even 200
Rrefn_error_even vref refn_error_even 200
Xs_error_even inp_error_even inn_error_even refp_error_even refn_error_even ckd qp_error_even qn_error_even vdd 0 rx_slicer
Xh_error_even qp_error_even d_error_even vdd 0 rx_holdbuf
Cqp_error_even qp_error_even 0 {0.15f*wire}
Cqn_error_even qn_error_even 0 {0.15f*wire}
Cd_error_even d_error_even 0 {0.15f*wire}
Vinp_error_odd sinp_error_odd 0 pwl(
+ 0 {vcs-0.085} 2.9750e-10 {vcs-0.085} 3.1750e-10 {vcs+0.085} 8.9750e-10 {vcs+0.085}
+ 9.1750e-10 {vcs-0.085} 1.2975e-09 {vcs-0.085} 1.3175e-09 {vcs+0.085} 1.6975e-09 {vcs+0.085}
+ 1.7175e-09 {vcs-0.085} 2.0975e-09 {vcs-0.085} 2.1175e-09 {vcs+0.085} 2.2975e-09 {vcs+0.085}
+ 2.3175e-09 {vcs-0.085} 2.4975e-09 {vcs-0.085} 2.5175e-09 {vcs+0.085} 2.6975e-09 {vcs+0.085}
+ 2.7175e-09 {vcs-0.085} 2.8975e-09 {vcs-0.085} 2.9175e-09 {vcs+0.085} 3.0975e-09 {vcs+0.085}
+ 3.1175e-09 {vcs-0.085} 3.2975e-09 {vcs-0.085} 3.3175e-09 {vcs+0.085} 4.6975e-09 {vcs+0.085}
+ 4.7175e-09 {vcs-0.085} 5.8975e-09 {vcs-0.085} 5.9175e-09 {vcs+0.085} 6.0975e-09 {vcs+0.085}
+ 6.1175e-09 {vcs-0.085} 7.0975e-09 {vcs-0.085} 7.1175e-09 {vcs+0.085} 7.4975e-09 {vcs+0.085}
+ 7.5175e-09 {vcs-0.085} 8.2975e-09 {vcs-0.085} 8.3175e-09 {vcs+0.085} 8.4975e-09 {vcs+0.085}
+ 8.5175e-09 {vcs-0.085} 8.6975e-09 {vcs-0.085} 8.7175e-09 {vcs+0.085} 8.8975e-09 {vcs+0.085}
+ 8.9175e-09 {vcs-0.085} 9.4975e-09 {vcs-0.085} 9.5175e-09 {vcs+0.085} 1.0298e-08 {vcs+0.085}
+ 1.0317e-08 {vcs-0.085} 1.0698e-08 {vcs-0.085} 1.0717e-08 {vcs+0.085} 1.0898e-08 {vcs+0.085}
+ 1.0917e-08 {vcs-0.085} 1.1498e-08 {vcs-0.085} 1.1518e-08 {vcs+0.085} 1.1698e-08 {vcs+0.085}
+ 1.1718e-08 {vcs-0.085} 1.1897e-08 {vcs-0.085} 1.1917e-08 {vcs+0.085} 1.2297e-08 {vcs+0.085}
+ 1.2317e-08 {vcs-0.085} 1.2698e-08 {vcs-0.085} 1.2717e-08 {vcs+0.085})
Rinp_error_odd sinp_error_odd inp_error_odd 200
Vinn_error_odd sinn_error_odd 0 pwl(
+ 0 {vcs+0.085} 2.9750e-10 {vcs+0.085} 3.1750e-10 {vcs-0.085} 8.9750e-10 {vcs-0.085}
+ 9.1750e-10 {vcs+0.085} 1.2975e-09 {vcs+0.085} 1.3175e-09 {vcs-0.085} 1.6975e-09 {vcs-0.085}
+ 1.7175e-09 {vcs+0.085} 2.0975e-09 {vcs+0.085} 2.1175e-09 {vcs-0.085} 2.2975e-09 {vcs-0.085}
+ 2.3175e-09 {vcs+0.085} 2.4975e-09 {vcs+0.085} 2.5175e-09 {vcs-0.085} 2.6975e-09 {vcs-0.085}
+ 2.7175e-09 {vcs+0.085} 2.8975e-09 {vcs+0.085} 2.9175e-09 {vcs-0.085} 3.0975e-09 {vcs-0.085}
+ 3.1175e-09 {vcs+0.085} 3.2975e-09 {vcs+0.085} 3.3175e-09 {vcs-0.085} 4.6975e-09 {vcs-0.085}
+ 4.7175e-09 {vcs+0.085} 5.8975e-09 {vcs+0.085} 5.9175e-09 {vcs-0.085} 6.0975e-09 {vcs-0.085}
+ 6.1175e-09 {vcs+0.085} 7.0975e-09 {vcs+0.085} 7.1175e-09 {vcs-0.085} 7.4975e-09 {vcs-0.085}
+ 7.5175e-09 {vcs+0.085} 8.2975e-09 {vcs+0.085} 8.3175e-09 {vcs-0.085} 8.4975e-09 {vcs-0.085}
+ 8.5175e-09 {vcs+0.085} 8.6975e-09 {vcs+0.085} 8.7175e-09 {vcs-0.085} 8.8975e-09 {vcs-0.085}
+ 8.9175e-09 {vcs+0.085} 9.4975e-09 {vcs+0.085} 9.5175e-09 {vcs-0.085} 1.0298e-08 {vcs-0.085}
+ 1.0317e-08 {vcs+0.085} 1.0698e-08 {vcs+0.085} 1.0717e-08 {vcs-0.085} 1.0898e-08 {vcs-0.085}
+ 1.0917e-08 {vcs+0.085} 1.1498e-08 {vcs+0.085} 1.1518e-08 {vcs-0.085} 1.1698e-08 {vcs-0.085}
+ 1.1718e-08 {vcs+0.085} 1.1897e-08 {vcs+0.085} 1.1917e-08 {vcs-0.085} 1.2297e-08 {vcs-0.085}
+ 1.2317e-08 {vcs+0.085} 1.2698e-08 {vcs+0.085} 1.2717e-08 {vcs-0.085})
Rinn_error_odd sinn_error_odd inn_error_odd 200
Rrefp_error_odd vref refp_error_odd 200
Rrefn_error_odd vref refn_error_odd 200
Xs_error_odd inp_error_odd inn_error_odd refp_error_odd refn_error_odd ckdb qp_error_odd qn_error_odd vdd 0 rx_slicer
Xh_error_odd qp_error_odd d_error_odd vdd 0 rx_holdbuf
Cqp_error_odd qp_error_odd 0 {0.15f*wire}
Cqn_error_odd qn_error_odd 0 {0.15f*wire}
Cd_error_odd d_error_odd 0 {0.15f*wire}

* demultiplexers, each output loaded by a logic input
Xdata_even d_data_even ckd ckdb ckd ckdb ck2 ck4 q0_data_even q1_data_even q2_data_even q3_data_even vdd 0 rx_demux
Cq0_data_even q0_data_even 0 1f
Cq1_data_even q1_data_even 0 1f
Cq2_data_even q2_data_even 0 1f
Cq3_data_even q3_data_even 0 1f
Xdata_odd d_data_odd ckdb ckd ckd ckdb ck2 ck4 q0_data_odd q1_data_odd q2_data_odd q3_data_odd vdd 0 rx_demux
Cq0_data_odd q0_data_odd 0 1f
Cq1_data_odd q1_data_odd 0 1f
Cq2_data_odd q2_data_odd 0 1f
Cq3_data_odd q3_data_odd 0 1f
Xedge_90 d_edge_90 ckd ckdb ckd ckdb ck2 ck4 q0_edge_90 q1_edge_90 q2_edge_90 q3_edge_90 vdd 0 rx_demux
Cq0_edge_90 q0_edge_90 0 1f
Cq1_edge_90 q1_edge_90 0 1f
Cq2_edge_90 q2_edge_90 0 1f
Cq3_edge_90 q3_edge_90 0 1f
Xedge_270 d_edge_270 ckdb ckd ckd ckdb ck2 ck4 q0_edge_270 q1_edge_270 q2_edge_270 q3_edge_270 vdd 0 rx_demux
Cq0_edge_270 q0_edge_270 0 1f
Cq1_edge_270 q1_edge_270 0 1f
Cq2_edge_270 q2_edge_270 0 1f
Cq3_edge_270 q3_edge_270 0 1f
Xerror_even d_error_even ckd ckdb ckd ckdb ck2 ck4 q0_error_even q1_error_even q2_error_even q3_error_even vdd 0 rx_demux
Cq0_error_even q0_error_even 0 1f
Cq1_error_even q1_error_even 0 1f
Cq2_error_even q2_error_even 0 1f
Cq3_error_even q3_error_even 0 1f
Xerror_odd d_error_odd ckdb ckd ckd ckdb ck2 ck4 q0_error_odd q1_error_odd q2_error_odd q3_error_odd vdd 0 rx_demux
Cq0_error_odd q0_error_odd 0 1f
Cq1_error_odd q1_error_odd 0 1f
Cq2_error_odd q2_error_odd 0 1f
Cq3_error_odd q3_error_odd 0 1f

.control
* the slicers' reset edges cut the time step below 1e-20 s, so times need every digit
set numdgt=16
tran 1p 1.4500e-08 0 2p
let tend = time[length(time)-1]
echo "sim_stop = 1.4500e-08"
echo "sim_end = $&tend"
set wr_singlescale
set wr_vecnames
wrdata crossing_wave.txt v(ckd) v(ckdb) v(ck2) v(ck4) v(d_data_even) v(xdata_even.t1y) v(xdata_even.t3y) v(xdata_even.c2b) v(xdata_even.p2y) v(xdata_even.p1y) v(xdata_even.c4) v(xdata_even.c4b) v(q0_data_even) v(q1_data_even) v(q2_data_even) v(q3_data_even) v(d_data_odd) v(xdata_odd.t1y) v(xdata_odd.t3y) v(xdata_odd.c2b) v(xdata_odd.p2y) v(xdata_odd.p1y) v(xdata_odd.c4) v(xdata_odd.c4b) v(q0_data_odd) v(q1_data_odd) v(q2_data_odd) v(q3_data_odd) v(d_edge_90) v(xedge_90.t1y) v(xedge_90.t3y) v(xedge_90.c2b) v(xedge_90.p2y) v(xedge_90.p1y) v(xedge_90.c4) v(xedge_90.c4b) v(q0_edge_90) v(q1_edge_90) v(q2_edge_90) v(q3_edge_90) v(d_edge_270) v(xedge_270.t1y) v(xedge_270.t3y) v(xedge_270.c2b) v(xedge_270.p2y) v(xedge_270.p1y) v(xedge_270.c4) v(xedge_270.c4b) v(q0_edge_270) v(q1_edge_270) v(q2_edge_270) v(q3_edge_270) v(d_error_even) v(xerror_even.t1y) v(xerror_even.t3y) v(xerror_even.c2b) v(xerror_even.p2y) v(xerror_even.p1y) v(xerror_even.c4) v(xerror_even.c4b) v(q0_error_even) v(q1_error_even) v(q2_error_even) v(q3_error_even) v(d_error_odd) v(xerror_odd.t1y) v(xerror_odd.t3y) v(xerror_odd.c2b) v(xerror_odd.p2y) v(xerror_odd.p1y) v(xerror_odd.c4) v(xerror_odd.c4b) v(q0_error_odd) v(q1_error_odd) v(q2_error_odd) v(q3_error_odd)
.endc
.end
