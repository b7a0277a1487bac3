.subckt rx_clkdiv ck ckb ck2 ck4 ck8 vdd vss
* toggle flops from master and slave latches
Bm1 vss m1 i='(v(ck)<0.35)*1m*((v(s1)>0.35?0:0.7)-v(m1))'
Cm1 m1 vss 1f
Rm1_hold m1 vss 1g
Bs1 vss s1 i='(v(ck)>0.35)*1m*(v(m1)-v(s1))'
Cs1 s1 vss 1f
Rs1_hold s1 vss 1g
Bm2 vss m2 i='(v(s1)<0.35)*1m*((v(s2)>0.35?0:0.7)-v(m2))'
Cm2 m2 vss 1f
Rm2_hold m2 vss 1g
Bs2 vss s2 i='(v(s1)>0.35)*1m*(v(m2)-v(s2))'
Cs2 s2 vss 1f
Rs2_hold s2 vss 1g
Bm3 vss m3 i='(v(s2)<0.35)*1m*((v(s3)>0.35?0:0.7)-v(m3))'
Cm3 m3 vss 1f
Rm3_hold m3 vss 1g
Bs3 vss s3 i='(v(s2)>0.35)*1m*(v(m3)-v(s3))'
Cs3 s3 vss 1f
Rs3_hold s3 vss 1g
Bck2 ck2 vss v='v(s1)'
Bck4 ck4 vss v='v(s2)'
Bck8 ck8 vss v='v(s3)'
.ends
