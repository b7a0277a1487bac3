.subckt rx_bias iref vcm ibctle ibsum ibdac ibpi vdd vss

* reference mirror
* every mirror device is a stack of two, which doubles the channel length and holds the ratios against drain voltage
Nref iref iref refstack vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nrefs refstack iref vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nsink pgate iref sinkstack vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nsinks sinkstack iref vss vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Ndiode pgate pgate diodestack vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Ndiodes diodestack pgate vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Cref iref vss {500f*cfac}
Cpgate pgate vdd {500f*cfac}

* block currents
Nctle ibctle pgate ctlestack vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nctles ctlestack pgate vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nsum ibsum pgate sumstack vdd pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim}
Nsums sumstack pgate vdd vdd pmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim}
Ndac ibdac pgate dacstack vdd pmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perim+end_perim} pdej={160*fin_perim+end_perim}
Ndacs dacstack pgate vdd vdd pmos_lvt l=20n nfin=160 asej={160*fin_area} adej={160*fin_area} psej={160*fin_perim+end_perim} pdej={160*fin_perim+end_perim}
Npi ibpi pgate pistack vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Npis pistack pgate vdd vdd pmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}

* replica of a ctle load at the top of the swing
* ten times the load at a tenth of the current, and the divider draws the extra current of a long run
Rload vdd drain {2.2k*rfac}
Nload drain iref loadstack vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nloads loadstack iref vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Rupper drain mid {7.8k*rfac}
Rlower mid vss {5.1k*rfac} $ a little below midway, since the pair runs out first at fast, 125 C, low supply and high resistors

* vcm
* mid sits near half the replica drain, so vcm lands midway between the tails' limit and the pair's limit
* the replica input device runs at the ctle pair's 2 uA a fin
Nfeed vcm pgate feedstack vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nfeeds feedstack pgate vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nreplica vcm vcm mid vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
Cvcm vcm vss {5p*cfac}

* wire load
Cw1 refstack vss {0.15f*wire}
Cw2 sinkstack vss {0.15f*wire}
Cw3 pgate vss {0.15f*wire}
Cw4 diodestack vss {0.15f*wire}
Cw5 ctlestack vss {0.15f*wire}
Cw6 sumstack vss {0.15f*wire}
Cw7 dacstack vss {0.15f*wire}
Cw8 pistack vss {0.15f*wire}
Cw9 drain vss {0.15f*wire}
Cw10 loadstack vss {0.15f*wire}
Cw11 mid vss {0.15f*wire}
Cw12 feedstack vss {0.15f*wire}
.ends
