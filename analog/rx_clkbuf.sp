.subckt rx_clkbuf inp inn ck ckb vdd vss

* trip point replica
Ntripn trip trip vss vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}   $ same sizes as the first inverters
Ntripp trip trip vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}

* inp to ck
* ac coupled onto the replica trip point, which sets the bias at the operating point and avoids the
* start-up drift of a feedback resistor around the inverter
Ccp inp xp {15f*cfac}
Rbp xp trip {20k*rfac}   $ 0.3 ns, short against the sweep and light on the interpolator output
N1pn yp xp vss vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
N1pp yp xp vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
N2pn zp yp vss vss nmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim}
N2pp zp yp vdd vdd pmos_slvt l=20n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_perim+end_perim} pdej={9*fin_perim+end_perim}
N3pn wp zp vss vss nmos_slvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perim+end_perim} pdej={20*fin_perim+end_perim}
N3pp wp zp vdd vdd pmos_slvt l=20n nfin=26 asej={26*fin_area} adej={26*fin_area} psej={26*fin_perim+end_perim} pdej={26*fin_perim+end_perim}
N4pn ck wp vss vss nmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+end_perim} pdej={48*fin_perim+end_perim}   $ 11 ps from 20 to 80% into 40 fF at typical
N4pp ck wp vdd vdd pmos_slvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim}

* inn to ckb
Ccn inn xn {15f*cfac}
Rbn xn trip {20k*rfac}
N1nn yn xn vss vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
N1np yn xn vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
N2nn zn yn vss vss nmos_slvt l=20n nfin=7 asej={7*fin_area} adej={7*fin_area} psej={7*fin_perim+end_perim} pdej={7*fin_perim+end_perim}
N2np zn yn vdd vdd pmos_slvt l=20n nfin=9 asej={9*fin_area} adej={9*fin_area} psej={9*fin_perim+end_perim} pdej={9*fin_perim+end_perim}
N3nn wn zn vss vss nmos_slvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perim+end_perim} pdej={20*fin_perim+end_perim}
N3np wn zn vdd vdd pmos_slvt l=20n nfin=26 asej={26*fin_area} adej={26*fin_area} psej={26*fin_perim+end_perim} pdej={26*fin_perim+end_perim}
N4nn ckb wn vss vss nmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+end_perim} pdej={48*fin_perim+end_perim}
N4np ckb wn vdd vdd pmos_slvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim}

* cross coupling keeps ck and ckb complementary
Nxpn zn zp vss vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
Nxpp zn zp vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nxnn zp zn vss vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
Nxnp zp zn vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}

* wire load
Cw0 trip vss {0.15f*wire}
Cw1 xp vss {0.15f*wire}
Cw2 yp vss {0.15f*wire}
Cw3 zp vss {0.15f*wire}
Cw4 wp vss {0.15f*wire}
Cw5 xn vss {0.15f*wire}
Cw6 yn vss {0.15f*wire}
Cw7 zn vss {0.15f*wire}
Cw8 wn vss {0.15f*wire}
.ends
