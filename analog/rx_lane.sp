* register bits are static levels from the logic
.global reg_pk1 reg_pk0 reg_cal reg_he2_5 reg_he2_4 reg_he2_3 reg_he2_2 reg_he2_1 reg_he2_0 reg_he3_5
+ reg_he3_4 reg_he3_3 reg_he3_2 reg_he3_1 reg_he3_0 reg_ho2_5 reg_ho2_4 reg_ho2_3 reg_ho2_2 reg_ho2_1
+ reg_ho2_0 reg_ho3_5 reg_ho3_4 reg_ho3_3 reg_ho3_2 reg_ho3_1 reg_ho3_0 reg_ge2_5 reg_ge2_4 reg_ge2_3
+ reg_ge2_2 reg_ge2_1 reg_ge2_0 reg_ge3_5 reg_ge3_4 reg_ge3_3 reg_ge3_2 reg_ge3_1 reg_ge3_0 reg_go2_5
+ reg_go2_4 reg_go2_3 reg_go2_2 reg_go2_1 reg_go2_0 reg_go3_5 reg_go3_4 reg_go3_3 reg_go3_2 reg_go3_1
+ reg_go3_0 reg_tspe_7 reg_tspe_6 reg_tspe_5 reg_tspe_4 reg_tspe_3 reg_tspe_2 reg_tspe_1 reg_tspe_0 reg_tsme_7
+ reg_tsme_6 reg_tsme_5 reg_tsme_4 reg_tsme_3 reg_tsme_2 reg_tsme_1 reg_tsme_0 reg_tee_7 reg_tee_6 reg_tee_5
+ reg_tee_4 reg_tee_3 reg_tee_2 reg_tee_1 reg_tee_0 reg_tspo_7 reg_tspo_6 reg_tspo_5 reg_tspo_4 reg_tspo_3
+ reg_tspo_2 reg_tspo_1 reg_tspo_0 reg_tsmo_7 reg_tsmo_6 reg_tsmo_5 reg_tsmo_4 reg_tsmo_3 reg_tsmo_2 reg_tsmo_1
+ reg_tsmo_0 reg_teo_7 reg_teo_6 reg_teo_5 reg_teo_4 reg_teo_3 reg_teo_2 reg_teo_1 reg_teo_0 reg_txpe_7
+ reg_txpe_6 reg_txpe_5 reg_txpe_4 reg_txpe_3 reg_txpe_2 reg_txpe_1 reg_txpe_0 reg_txme_7 reg_txme_6 reg_txme_5
+ reg_txme_4 reg_txme_3 reg_txme_2 reg_txme_1 reg_txme_0 reg_txpo_7 reg_txpo_6 reg_txpo_5 reg_txpo_4 reg_txpo_3
+ reg_txpo_2 reg_txpo_1 reg_txpo_0 reg_txmo_7 reg_txmo_6 reg_txmo_5 reg_txmo_4 reg_txmo_3 reg_txmo_2 reg_txmo_1
+ reg_txmo_0 reg_c31 reg_c30 reg_c29 reg_c28 reg_c27 reg_c26 reg_c25 reg_c24 reg_c23 reg_c22 reg_c21 reg_c20
+ reg_c19 reg_c18 reg_c17 reg_c16 reg_c15 reg_c14 reg_c13 reg_c12 reg_c11 reg_c10 reg_c9 reg_c8 reg_c7
+ reg_c6 reg_c5 reg_c4 reg_c3 reg_c2 reg_c1 reg_c0

.subckt rx_lane padp padn ip in qp qn iref
+ de0 de1 de2 de3 do0 do1 do2 do3 xe0 xe1 xe2 xe3
+ xo0 xo1 xo2 xo3 ee0 ee1 ee2 ee3 eo0 eo1 eo2 eo3 ck4 ck8 vdd vddd vss
+ mm_ctle=0 mm_sde=0 mm_sdo=0 mm_sxe=0 mm_sxo=0
+ mm_spe_in=0 mm_spe_ref=0 mm_sme_in=0 mm_sme_ref=0 mm_ee_in=0 mm_ee_ref=0
+ mm_spo_in=0 mm_spo_ref=0 mm_smo_in=0 mm_smo_ref=0 mm_eo_in=0 mm_eo_ref=0
+ mm_xpe_in=0 mm_xpe_ref=0 mm_xme_in=0 mm_xme_ref=0 mm_xpo_in=0 mm_xpo_ref=0
+ mm_xmo_in=0 mm_xmo_ref=0

* bias and front end
Xbias iref vcm ibctle ibsum ibdac ibpi vdd vss rx_bias
Xterm padp padn vcm vdd vss rx_term
Xctle padp padn ctp ctn reg_pk0 reg_pk1 ibctle vdd vss rx_ctle dvin={mm_ctle}

* summers
Xsde ctp ctn sdep sden dep den r2op r2on reg_he2_5 reg_he2_4 reg_he2_3 reg_he2_2 reg_he2_1 reg_he2_0 reg_he3_5 reg_he3_4 reg_he3_3 reg_he3_2 reg_he3_1 reg_he3_0 reg_cal ibsum vdd vss rx_sum_data dvin={mm_sde}
Xsdo ctp ctn sdop sdon dop don r2ep r2en reg_ho2_5 reg_ho2_4 reg_ho2_3 reg_ho2_2 reg_ho2_1 reg_ho2_0 reg_ho3_5 reg_ho3_4 reg_ho3_3 reg_ho3_2 reg_ho3_1 reg_ho3_0 reg_cal ibsum vdd vss rx_sum_data dvin={mm_sdo}
Xsxe ctp ctn sxep sxen dop don r1ep r1en reg_ge2_5 reg_ge2_4 reg_ge2_3 reg_ge2_2 reg_ge2_1 reg_ge2_0 reg_ge3_5 reg_ge3_4 reg_ge3_3 reg_ge3_2 reg_ge3_1 reg_ge3_0 reg_cal ibsum vdd vss rx_sum_edge dvin={mm_sxe}
Xsxo ctp ctn sxop sxon dep den r1op r1on reg_go2_5 reg_go2_4 reg_go2_3 reg_go2_2 reg_go2_1 reg_go2_0 reg_go3_5 reg_go3_4 reg_go3_3 reg_go3_2 reg_go3_1 reg_go3_0 reg_cal ibsum vdd vss rx_sum_edge dvin={mm_sxo}

* thresholds
Xtspe reg_tspe_7 reg_tspe_6 reg_tspe_5 reg_tspe_4 reg_tspe_3 reg_tspe_2 reg_tspe_1 reg_tspe_0 rspep rspen ibdac vdd vss rx_thdac
Xtsme reg_tsme_7 reg_tsme_6 reg_tsme_5 reg_tsme_4 reg_tsme_3 reg_tsme_2 reg_tsme_1 reg_tsme_0 rsmep rsmen ibdac vdd vss rx_thdac
Xtee reg_tee_7 reg_tee_6 reg_tee_5 reg_tee_4 reg_tee_3 reg_tee_2 reg_tee_1 reg_tee_0 reep reen ibdac vdd vss rx_thdac
Xtspo reg_tspo_7 reg_tspo_6 reg_tspo_5 reg_tspo_4 reg_tspo_3 reg_tspo_2 reg_tspo_1 reg_tspo_0 rspop rspon ibdac vdd vss rx_thdac
Xtsmo reg_tsmo_7 reg_tsmo_6 reg_tsmo_5 reg_tsmo_4 reg_tsmo_3 reg_tsmo_2 reg_tsmo_1 reg_tsmo_0 rsmop rsmon ibdac vdd vss rx_thdac
Xteo reg_teo_7 reg_teo_6 reg_teo_5 reg_teo_4 reg_teo_3 reg_teo_2 reg_teo_1 reg_teo_0 reop reon ibdac vdd vss rx_thdac
Xtxpe reg_txpe_7 reg_txpe_6 reg_txpe_5 reg_txpe_4 reg_txpe_3 reg_txpe_2 reg_txpe_1 reg_txpe_0 rxpep rxpen ibdac vdd vss rx_thdac
Xtxme reg_txme_7 reg_txme_6 reg_txme_5 reg_txme_4 reg_txme_3 reg_txme_2 reg_txme_1 reg_txme_0 rxmep rxmen ibdac vdd vss rx_thdac
Xtxpo reg_txpo_7 reg_txpo_6 reg_txpo_5 reg_txpo_4 reg_txpo_3 reg_txpo_2 reg_txpo_1 reg_txpo_0 rxpop rxpon ibdac vdd vss rx_thdac
Xtxmo reg_txmo_7 reg_txmo_6 reg_txmo_5 reg_txmo_4 reg_txmo_3 reg_txmo_2 reg_txmo_1 reg_txmo_0 rxmop rxmon ibdac vdd vss rx_thdac

* slicers
Xsspe sdep sden rspep rspen ckd qspep qspen vdd vss rx_slicer dvin={mm_spe_in} dvref={mm_spe_ref}
Xssme sdep sden rsmep rsmen ckd qsmep qsmen vdd vss rx_slicer dvin={mm_sme_in} dvref={mm_sme_ref}
Xsee sdep sden reep reen ckd qeep qeen vdd vss rx_slicer dvin={mm_ee_in} dvref={mm_ee_ref}
Xsspo sdop sdon rspop rspon ckdb qspop qspon vdd vss rx_slicer dvin={mm_spo_in} dvref={mm_spo_ref}
Xssmo sdop sdon rsmop rsmon ckdb qsmop qsmon vdd vss rx_slicer dvin={mm_smo_in} dvref={mm_smo_ref}
Xseo sdop sdon reop reon ckdb qeop qeon vdd vss rx_slicer dvin={mm_eo_in} dvref={mm_eo_ref}
Xsxpe sxep sxen rxpep rxpen cke qxpep qxpen vdd vss rx_slicer dvin={mm_xpe_in} dvref={mm_xpe_ref}
Xsxme sxep sxen rxmep rxmen cke qxmep qxmen vdd vss rx_slicer dvin={mm_xme_in} dvref={mm_xme_ref}
Xsxpo sxop sxon rxpop rxpon ckeb qxpop qxpon vdd vss rx_slicer dvin={mm_xpo_in} dvref={mm_xpo_ref}
Xsxmo sxop sxon rxmop rxmon ckeb qxmop qxmon vdd vss rx_slicer dvin={mm_xmo_in} dvref={mm_xmo_ref}

* look-ahead muxes
* the edge muxes' retimed copies are not used
Xmde qspep qspen qsmep qsmen dop don ckd ckdb dep den r1ep r1en r2ep r2en vdd vss rx_lamux
Xmdo qspop qspon qsmop qsmon dep den ckdb ckd dop don r1op r1on r2op r2on vdd vss rx_lamux
Xmxe qxpep qxpen qxmep qxmen dep den cke ckeb xep xen xr1ep xr1en xr2ep xr2en vdd vss rx_lamux
Xmxo qxpop qxpon qxmop qxmon dop don ckeb cke xop xon xr1op xr1on xr2op xr2on vdd vss rx_lamux

* clocks
Xpi ip in qp qn reg_c31 reg_c30 reg_c29 reg_c28 reg_c27 reg_c26 reg_c25 reg_c24 reg_c23 reg_c22 reg_c21 reg_c20 reg_c19 reg_c18 reg_c17 reg_c16 reg_c15 reg_c14 reg_c13 reg_c12 reg_c11 reg_c10 reg_c9 reg_c8 reg_c7 reg_c6 reg_c5 reg_c4 reg_c3 reg_c2 reg_c1 reg_c0 pidp pidn piep pien ibpi vdd vss rx_pi
Xbufd pidp pidn ckd ckdb vdd vss rx_clkbuf
Xbufe piep pien cke ckeb vdd vss rx_clkbuf
Xdiv ckd ckdb ck2 ck4 ck8 vddd vss rx_clkdiv

* demultiplexers
* the divider and the demultiplexers have their own supply, which powers up after the analog blocks
Xdmde dep ckd ckdb ckd ckdb ck2 ck4 de0 de1 de2 de3 vddd vss rx_demux
Xdmdo dop ckdb ckd ckd ckdb ck2 ck4 do0 do1 do2 do3 vddd vss rx_demux
Xdmxe xep ckd ckdb ckd ckdb ck2 ck4 xe0 xe1 xe2 xe3 vddd vss rx_demux
Xdmxo xop ckdb ckd ckd ckdb ck2 ck4 xo0 xo1 xo2 xo3 vddd vss rx_demux
Xdmee heep ckd ckdb ckd ckdb ck2 ck4 ee0 ee1 ee2 ee3 vddd vss rx_demux
Xdmeo heop ckdb ckd ckd ckdb ck2 ck4 eo0 eo1 eo2 eo3 vddd vss rx_demux

* error slicers to their demultiplexers
Xhee qeep heep vdd vss rx_holdbuf
Xheo qeop heop vdd vss rx_holdbuf

* wire load
Cw1 vcm vss {0.15f*wire}
Cw2 ibctle vss {0.15f*wire}
Cw3 ibsum vss {0.15f*wire}
Cw4 ibdac vss {0.15f*wire}
Cw5 ibpi vss {0.15f*wire}
Cw6 ctp vss {0.15f*wire}
Cw7 ctn vss {0.15f*wire}
Cw8 sdep vss {0.15f*wire}
Cw9 sden vss {0.15f*wire}
Cw10 sdop vss {0.15f*wire}
Cw11 sdon vss {0.15f*wire}
Cw12 sxep vss {0.15f*wire}
Cw13 sxen vss {0.15f*wire}
Cw14 sxop vss {0.15f*wire}
Cw15 sxon vss {0.15f*wire}
Cw16 rspep vss {0.15f*wire}
Cw17 rspen vss {0.15f*wire}
Cw18 rsmep vss {0.15f*wire}
Cw19 rsmen vss {0.15f*wire}
Cw20 reep vss {0.15f*wire}
Cw21 reen vss {0.15f*wire}
Cw22 rspop vss {0.15f*wire}
Cw23 rspon vss {0.15f*wire}
Cw24 rsmop vss {0.15f*wire}
Cw25 rsmon vss {0.15f*wire}
Cw26 reop vss {0.15f*wire}
Cw27 reon vss {0.15f*wire}
Cw28 rxpep vss {0.15f*wire}
Cw29 rxpen vss {0.15f*wire}
Cw30 rxmep vss {0.15f*wire}
Cw31 rxmen vss {0.15f*wire}
Cw32 rxpop vss {0.15f*wire}
Cw33 rxpon vss {0.15f*wire}
Cw34 rxmop vss {0.15f*wire}
Cw35 rxmon vss {0.15f*wire}
Cw36 qspep vss {0.15f*wire}
Cw37 qspen vss {0.15f*wire}
Cw38 qsmep vss {0.15f*wire}
Cw39 qsmen vss {0.15f*wire}
Cw40 qeep vss {0.15f*wire}
Cw41 qeen vss {0.15f*wire}
Cw42 qspop vss {0.15f*wire}
Cw43 qspon vss {0.15f*wire}
Cw44 qsmop vss {0.15f*wire}
Cw45 qsmon vss {0.15f*wire}
Cw46 qeop vss {0.15f*wire}
Cw47 qeon vss {0.15f*wire}
Cw48 qxpep vss {0.15f*wire}
Cw49 qxpen vss {0.15f*wire}
Cw50 qxmep vss {0.15f*wire}
Cw51 qxmen vss {0.15f*wire}
Cw52 qxpop vss {0.15f*wire}
Cw53 qxpon vss {0.15f*wire}
Cw54 qxmop vss {0.15f*wire}
Cw55 qxmon vss {0.15f*wire}
Cw56 dep vss {0.15f*wire}
Cw57 den vss {0.15f*wire}
Cw58 r1ep vss {0.15f*wire}
Cw59 r1en vss {0.15f*wire}
Cw60 r2ep vss {0.15f*wire}
Cw61 r2en vss {0.15f*wire}
Cw62 dop vss {0.15f*wire}
Cw63 don vss {0.15f*wire}
Cw64 r1op vss {0.15f*wire}
Cw65 r1on vss {0.15f*wire}
Cw66 r2op vss {0.15f*wire}
Cw67 r2on vss {0.15f*wire}
Cw68 xep vss {0.15f*wire}
Cw69 xen vss {0.15f*wire}
Cw70 xr1ep vss {0.15f*wire}
Cw71 xr1en vss {0.15f*wire}
Cw72 xr2ep vss {0.15f*wire}
Cw73 xr2en vss {0.15f*wire}
Cw74 xop vss {0.15f*wire}
Cw75 xon vss {0.15f*wire}
Cw76 xr1op vss {0.15f*wire}
Cw77 xr1on vss {0.15f*wire}
Cw78 xr2op vss {0.15f*wire}
Cw79 xr2on vss {0.15f*wire}
Cw80 pidp vss {0.15f*wire}
Cw81 pidn vss {0.15f*wire}
Cw82 piep vss {0.15f*wire}
Cw83 pien vss {0.15f*wire}
Cw84 ckd vss {0.15f*wire}
Cw85 ckdb vss {0.15f*wire}
Cw86 cke vss {0.15f*wire}
Cw87 ckeb vss {0.15f*wire}
Cw88 ck2 vss {0.15f*wire}
Cw89 heep vss {0.15f*wire}
Cw90 heop vss {0.15f*wire}
.ends
