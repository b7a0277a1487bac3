.subckt rx_pi ip in qp qn c31 c30 c29 c28 c27 c26 c25 c24 c23 c22 c21 c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 dp dn ep en ibias vdd vss
Rb ibias vss 10k
Bwi wi vss v='((v(c1)>0.35)?((v(c0)>0.35)?-1:0):((v(c0)>0.35)?0:1))+((v(c3)>0.35)?((v(c2)>0.35)?-1:0):((v(c2)>0.35)?0:1))+((v(c5)>0.35)?((v(c4)>0.35)?-1:0):((v(c4)>0.35)?0:1))+((v(c7)>0.35)?((v(c6)>0.35)?-1:0):((v(c6)>0.35)?0:1))+((v(c9)>0.35)?((v(c8)>0.35)?-1:0):((v(c8)>0.35)?0:1))+((v(c11)>0.35)?((v(c10)>0.35)?-1:0):((v(c10)>0.35)?0:1))+((v(c13)>0.35)?((v(c12)>0.35)?-1:0):((v(c12)>0.35)?0:1))+((v(c15)>0.35)?((v(c14)>0.35)?-1:0):((v(c14)>0.35)?0:1))+((v(c17)>0.35)?((v(c16)>0.35)?-1:0):((v(c16)>0.35)?0:1))+((v(c19)>0.35)?((v(c18)>0.35)?-1:0):((v(c18)>0.35)?0:1))+((v(c21)>0.35)?((v(c20)>0.35)?-1:0):((v(c20)>0.35)?0:1))+((v(c23)>0.35)?((v(c22)>0.35)?-1:0):((v(c22)>0.35)?0:1))+((v(c25)>0.35)?((v(c24)>0.35)?-1:0):((v(c24)>0.35)?0:1))+((v(c27)>0.35)?((v(c26)>0.35)?-1:0):((v(c26)>0.35)?0:1))+((v(c29)>0.35)?((v(c28)>0.35)?-1:0):((v(c28)>0.35)?0:1))+((v(c31)>0.35)?((v(c30)>0.35)?-1:0):((v(c30)>0.35)?0:1))'
Bwq wq vss v='((v(c1)>0.35)?((v(c0)>0.35)?0:-1):((v(c0)>0.35)?1:0))+((v(c3)>0.35)?((v(c2)>0.35)?0:-1):((v(c2)>0.35)?1:0))+((v(c5)>0.35)?((v(c4)>0.35)?0:-1):((v(c4)>0.35)?1:0))+((v(c7)>0.35)?((v(c6)>0.35)?0:-1):((v(c6)>0.35)?1:0))+((v(c9)>0.35)?((v(c8)>0.35)?0:-1):((v(c8)>0.35)?1:0))+((v(c11)>0.35)?((v(c10)>0.35)?0:-1):((v(c10)>0.35)?1:0))+((v(c13)>0.35)?((v(c12)>0.35)?0:-1):((v(c12)>0.35)?1:0))+((v(c15)>0.35)?((v(c14)>0.35)?0:-1):((v(c14)>0.35)?1:0))+((v(c17)>0.35)?((v(c16)>0.35)?0:-1):((v(c16)>0.35)?1:0))+((v(c19)>0.35)?((v(c18)>0.35)?0:-1):((v(c18)>0.35)?1:0))+((v(c21)>0.35)?((v(c20)>0.35)?0:-1):((v(c20)>0.35)?1:0))+((v(c23)>0.35)?((v(c22)>0.35)?0:-1):((v(c22)>0.35)?1:0))+((v(c25)>0.35)?((v(c24)>0.35)?0:-1):((v(c24)>0.35)?1:0))+((v(c27)>0.35)?((v(c26)>0.35)?0:-1):((v(c26)>0.35)?1:0))+((v(c29)>0.35)?((v(c28)>0.35)?0:-1):((v(c28)>0.35)?1:0))+((v(c31)>0.35)?((v(c30)>0.35)?0:-1):((v(c30)>0.35)?1:0))'
Bd dd vss v='0.2*tanh((v(wi)*(v(ip)-v(in))+v(wq)*(v(qp)-v(qn)))/16/0.1)'
Be ee vss v='0.2*tanh((v(wi)*(v(qp)-v(qn))-v(wq)*(v(ip)-v(in)))/16/0.1)'
Rd dd d1 1k
Cd d1 vss 10f
Re ee e1 1k
Ce e1 vss 10f
Bdp dp vss v='0.55+v(d1)/2'
Bdn dn vss v='0.55-v(d1)/2'
Bep ep vss v='0.55+v(e1)/2'
Ben en vss v='0.55-v(e1)/2'
.ends
