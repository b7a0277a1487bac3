.subckt rx_clkbuf inp inn ck ckb vdd vss
Bx x vss v='0.35+0.35*tanh((v(inp)-v(inn))/0.02)'
Rx x y 1k
Cy y vss 5f
Bck ck vss v='v(y)'
Bckb ckb vss v='0.7-v(y)'
.ends
