.subckt rx_sum_data inp inn outp outn d2p d2n d3p d3n h2_5 h2_4 h2_3 h2_2 h2_1 h2_0
+ h3_5 h3_4 h3_3 h3_2 h3_1 h3_0 cal ibias vdd vss dvin=0
Rb ibias vss 10k
Bh2 h2 vss v='(v(h2_5)>0.35?-1:1)*((v(h2_4)>0.35)*16+(v(h2_3)>0.35)*8+(v(h2_2)>0.35)*4+(v(h2_1)>0.35)*2+(v(h2_0)>0.35))'
Bh3 h3 vss v='(v(h3_5)>0.35?-1:1)*((v(h3_4)>0.35)*16+(v(h3_3)>0.35)*8+(v(h3_2)>0.35)*4+(v(h3_1)>0.35)*2+(v(h3_0)>0.35))'
Bsum s vss v='(v(cal)>0.35?0:1.6*tanh((v(inp)-v(inn)+{dvin})/0.25)*0.25) - 2m*v(h2)*tanh((v(d2p)-v(d2n))/0.1) - 2m*v(h3)*tanh((v(d3p)-v(d3n))/0.1)'
Bp outp vss i='0.4m - v(s)/2/250'
Bn outn vss i='0.4m + v(s)/2/250'
Rp outp vdd 250
Rn outn vdd 250
Cp outp vss 30f
Cn outn vss 30f
.ends
