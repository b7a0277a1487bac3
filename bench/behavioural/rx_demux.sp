.subckt rx_demux d ck ckb ckd ckdb ck2 ck4 q0 q1 q2 q3 vdd vss
* first stage holds each bit for a full path clock period
Bam vss am i='(v(ck)>0.35)*1m*(v(d)-v(am))'
Cam am vss 1f
Ram_hold am vss 1g
Ba vss a i='(v(ck)<0.35)*1m*(v(am)-v(a))'
Ca a vss 1f
Ra_hold a vss 1g
* two phases of ck2, both handed on at its falling edge, clear of the ck4 edges
Bb0m vss b0m i='(v(ck2)<0.35)*1m*(v(a)-v(b0m))'
Cb0m b0m vss 1f
Rb0m_hold b0m vss 1g
Bb0 vss b0 i='(v(ck2)>0.35)*1m*(v(b0m)-v(b0))'
Cb0 b0 vss 1f
Rb0_hold b0 vss 1g
Bc0m vss c0m i='(v(ck2)>0.35)*1m*(v(b0)-v(c0m))'
Cc0m c0m vss 1f
Rc0m_hold c0m vss 1g
Bc0 vss c0 i='(v(ck2)<0.35)*1m*(v(c0m)-v(c0))'
Cc0 c0 vss 1f
Rc0_hold c0 vss 1g
Bb1m vss b1m i='(v(ck2)>0.35)*1m*(v(a)-v(b1m))'
Cb1m b1m vss 1f
Rb1m_hold b1m vss 1g
Bb1 vss b1 i='(v(ck2)<0.35)*1m*(v(b1m)-v(b1))'
Cb1 b1 vss 1f
Rb1_hold b1 vss 1g
* first pair held over the second half of ck4, then all four move on its rising edge
Bp0m vss p0m i='(v(ck4)>0.35)*1m*(v(c0)-v(p0m))'
Cp0m p0m vss 1f
Rp0m_hold p0m vss 1g
Bp0 vss p0 i='(v(ck4)<0.35)*1m*(v(p0m)-v(p0))'
Cp0 p0 vss 1f
Rp0_hold p0 vss 1g
Bp1m vss p1m i='(v(ck4)>0.35)*1m*(v(b1)-v(p1m))'
Cp1m p1m vss 1f
Rp1m_hold p1m vss 1g
Bp1 vss p1 i='(v(ck4)<0.35)*1m*(v(p1m)-v(p1))'
Cp1 p1 vss 1f
Rp1_hold p1 vss 1g
Bz0m vss z0m i='(v(ck4)<0.35)*1m*(v(p0)-v(z0m))'
Cz0m z0m vss 1f
Rz0m_hold z0m vss 1g
Bz0 vss z0 i='(v(ck4)>0.35)*1m*(v(z0m)-v(z0))'
Cz0 z0 vss 1f
Rz0_hold z0 vss 1g
Bz1m vss z1m i='(v(ck4)<0.35)*1m*(v(p1)-v(z1m))'
Cz1m z1m vss 1f
Rz1m_hold z1m vss 1g
Bz1 vss z1 i='(v(ck4)>0.35)*1m*(v(z1m)-v(z1))'
Cz1 z1 vss 1f
Rz1_hold z1 vss 1g
Bz2m vss z2m i='(v(ck4)<0.35)*1m*(v(c0)-v(z2m))'
Cz2m z2m vss 1f
Rz2m_hold z2m vss 1g
Bz2 vss z2 i='(v(ck4)>0.35)*1m*(v(z2m)-v(z2))'
Cz2 z2 vss 1f
Rz2_hold z2 vss 1g
Bz3m vss z3m i='(v(ck4)<0.35)*1m*(v(b1)-v(z3m))'
Cz3m z3m vss 1f
Rz3m_hold z3m vss 1g
Bz3 vss z3 i='(v(ck4)>0.35)*1m*(v(z3m)-v(z3))'
Cz3 z3 vss 1f
Rz3_hold z3 vss 1g
Bq0 q0 vss v='v(z0)'
Bq1 q1 vss v='v(z1)'
Bq2 q2 vss v='v(z2)'
Bq3 q3 vss v='v(z3)'
.ends
