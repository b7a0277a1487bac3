.subckt rx_holdbuf d q vdd vss
* a buffer with about 12 ps of delay
Bq vss q i='1m*((v(d)>0.35?0.7:0)-v(q))'
Cq q vss 12f
.ends
