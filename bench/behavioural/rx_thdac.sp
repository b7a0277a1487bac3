.subckt rx_thdac t7 t6 t5 t4 t3 t2 t1 t0 refp refn ibias vdd vss
Rb ibias vss 10k
Bth th vss v='(v(t7)>0.35?-1:1)*2m*((v(t6)>0.35)*64+(v(t5)>0.35)*32+(v(t4)>0.35)*16+(v(t3)>0.35)*8+(v(t2)>0.35)*4+(v(t1)>0.35)*2+(v(t0)>0.35))'
Bp refp vss v='v(vdd)-0.1+v(th)/2'
Bn refn vss v='v(vdd)-0.1-v(th)/2'
.ends
