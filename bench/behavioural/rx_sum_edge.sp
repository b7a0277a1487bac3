.subckt rx_sum_edge inp inn outp outn d2p d2n d3p d3n g2_5 g2_4 g2_3 g2_2 g2_1 g2_0
+ g3_5 g3_4 g3_3 g3_2 g3_1 g3_0 cal ibias vdd vss dvin=0
Rb ibias vss 10k
Bh2 h2 vss v='(v(g2_5)>0.35?-1:1)*((v(g2_4)>0.35)*16+(v(g2_3)>0.35)*8+(v(g2_2)>0.35)*4+(v(g2_1)>0.35)*2+(v(g2_0)>0.35))'
Bh3 h3 vss v='(v(g3_5)>0.35?-1:1)*((v(g3_4)>0.35)*16+(v(g3_3)>0.35)*8+(v(g3_2)>0.35)*4+(v(g3_1)>0.35)*2+(v(g3_0)>0.35))'
Bsum s vss v='(v(cal)>0.35?0:1.6*tanh((v(inp)-v(inn)+{dvin})/0.25)*0.25) - 2m*v(h2)*tanh((v(d2p)-v(d2n))/0.1) - 2m*v(h3)*tanh((v(d3p)-v(d3n))/0.1)'
Bp outp vss i='0.4m - v(s)/2/250'
Bn outn vss i='0.4m + v(s)/2/250'
Rp outp vdd 250
Rn outn vdd 250
Cp outp vss 30f
Cn outn vss 30f
.ends
