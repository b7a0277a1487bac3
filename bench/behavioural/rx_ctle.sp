.subckt rx_ctle inp inn outp outn pk0 pk1 ibias vdd vss dvin=0
Rb ibias vss 10k
* lead network: zero near 1.5 GHz, pole near 7.5 GHz, dc gain 0.2 of the high-frequency gain
Ein x vss inp inn 1
R1 x f 4k
C1 x f 26f
R2 f vss 1k
Bout outp vss i='0.5m - 2.2m*(v(f)+{dvin})'
Bout2 outn vss i='0.5m + 2.2m*(v(f)+{dvin})'
Rlp outp vdd 280
Rln outn vdd 280
Clp outp vss 40f
Cln outn vss 40f
.ends
