.subckt rx_slicer inp inn refp refn clk qp qn vdd vss dvin=0 dvref=0
* master tracks the decision while clk is low, slave copies it while clk is high
Bm vss m i='(v(clk)<0.35)*1m*((v(inp)-v(inn)-v(refp)+v(refn)+{dvin}-{dvref}>0?0.7:0)-v(m))'
Cm m vss 1f
Rm_hold m vss 1g
Bs vss s i='(v(clk)>0.35)*0.1m*((v(m)>0.35?0.7:0)-v(s))'
Cs s vss 1f
Rs_hold s vss 1g
Bqp qp vss v='v(s)'
Bqn qn vss v='0.7-v(s)'
.ends
