.subckt rx_holdbuf d q vdd vss

* two inverters
* an error slicer drives its demultiplexer straight and resolves a large input 15 ps after the edge
* that closes the demultiplexer's first latch, so these hold it back by about 12 ps at fast
Nfirstp middle d vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ one fin, the slowest stage that still gives a clean edge into the latch
Nfirstn middle d vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nsecondp q middle vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nsecondn q middle vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}

* wire load
C1 middle vss {0.15f*wire}
.ends
