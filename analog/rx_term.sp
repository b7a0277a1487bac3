.subckt rx_term padp padn vcm vdd vss

* termination
Rtermp padp vcm {50*rfac}
Rtermn padn vcm {50*rfac}

* pad
* 181 fF plus the clamps' 19 fF at the pad common mode makes 200 fF a side
Cpadp padp vss {181f*cfac}
Cpadn padn vss {181f*cfac}

* esd clamps, gates held off
* rvt keeps the clamps' leakage into vcm below 0.1 uA a pad at 125 C
Nesdnp padp vss vss vss nmos_rvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+end_perim} pdej={256*fin_perim+end_perim}
Nesdpp padp vdd vdd vdd pmos_rvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+end_perim} pdej={256*fin_perim+end_perim}
Nesdnn padn vss vss vss nmos_rvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+end_perim} pdej={256*fin_perim+end_perim}
Nesdpn padn vdd vdd vdd pmos_rvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+end_perim} pdej={256*fin_perim+end_perim}
.ends
