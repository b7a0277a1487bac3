.subckt rx_sum_data inp inn outp outn d2p d2n d3p d3n h2_5 h2_4 h2_3 h2_2 h2_1 h2_0 h3_5 h3_4 h3_3 h3_2 h3_1 h3_0 cal ibias vdd vss dvin=0

* loads
* the gates sit at vss so the loads stay in triode over the whole swing
Nloadp outp vss vdd vdd pmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim} $ about 0.6 mA per side at the 140 mV drop of typical
Nloadn outn vss vdd vdd pmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}

* main pair
Ninp outn inp tail vss nmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+end_perim} pdej={40*fin_perim+end_perim} delvtrand={dvin}
Ninn outp inn tail vss nmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+end_perim} pdej={40*fin_perim+end_perim}
Ntail tail nbm vss vss nmos_rvt l=20n nfin=616 asej={616*fin_area} adej={616*fin_area} psej={616*fin_perim+end_perim} pdej={616*fin_perim+end_perim} $ same fin density as the tap sources, about 1 mA

* calibration
* with cal high the main tail is off and two half-size sources keep the load current, so the output common mode does not move
Ncalinvp calb cal vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ncalinvn calb cal vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ncalpass nbm calb nb vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ncalpassp nbm cal nb vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ncaloff nbm cal vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ndummyp dump nb vss vss nmos_rvt l=20n nfin=308 asej={308*fin_area} adej={308*fin_area} psej={308*fin_perim+end_perim} pdej={308*fin_perim+end_perim} $ half the main tail each
Ndummyn dumn nb vss vss nmos_rvt l=20n nfin=308 asej={308*fin_area} adej={308*fin_area} psej={308*fin_perim+end_perim} pdej={308*fin_perim+end_perim}
Ndumswp outp cal dump vss nmos_slvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perim+end_perim} pdej={20*fin_perim+end_perim}
Ndumswn outn cal dumn vss nmos_slvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perim+end_perim} pdej={20*fin_perim+end_perim}

* h2 pairs
* the h2a pair adds h d to the output and the h2b pair subtracts it
Nh2ap outn d2p h2a vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh2an outp d2n h2a vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh2bp outp d2p h2b vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh2bn outn d2n h2b vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}

* h2 sign
Nh2sinvp h2sb h2_5 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh2sinvn h2sb h2_5 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh2sa h2a h2_5 h2s vss nmos_slvt l=20n nfin=62 asej={62*fin_area} adej={62*fin_area} psej={62*fin_perim+end_perim} pdej={62*fin_perim+end_perim} $ carries the whole tap
Nh2sb h2b h2sb h2s vss nmos_slvt l=20n nfin=62 asej={62*fin_area} adej={62*fin_area} psej={62*fin_perim+end_perim} pdej={62*fin_perim+end_perim}

* h2 magnitude
* each bit is two equal halves, both on the signed node when set, one on each pair when clear, so the total tap current never changes
Nh2inv4p h2b4 h2_4 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh2inv4n h2b4 h2_4 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh2src4x h2x4 nb vss vss nmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nh2src4y h2y4 nb vss vss nmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nh2on4x h2s h2_4 h2x4 vss nmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nh2on4y h2s h2_4 h2y4 vss nmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nh2off4x h2a h2b4 h2x4 vss nmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nh2off4y h2b h2b4 h2y4 vss nmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nh2inv3p h2b3 h2_3 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh2inv3n h2b3 h2_3 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh2src3x h2x3 nb vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nh2src3y h2y3 nb vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nh2on3x h2s h2_3 h2x3 vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nh2on3y h2s h2_3 h2y3 vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nh2off3x h2a h2b3 h2x3 vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nh2off3y h2b h2b3 h2y3 vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nh2inv2p h2b2 h2_2 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh2inv2n h2b2 h2_2 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh2src2x h2x2 nb vss vss nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh2src2y h2y2 nb vss vss nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh2on2x h2s h2_2 h2x2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh2on2y h2s h2_2 h2y2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh2off2x h2a h2b2 h2x2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh2off2y h2b h2b2 h2y2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh2inv1p h2b1 h2_1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh2inv1n h2b1 h2_1 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh2src1x h2x1 nb vss vss nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nh2src1y h2y1 nb vss vss nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nh2on1x h2s h2_1 h2x1 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nh2on1y h2s h2_1 h2y1 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nh2off1x h2a h2b1 h2x1 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nh2off1y h2b h2b1 h2y1 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nh2inv0p h2b0 h2_0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh2inv0n h2b0 h2_0 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh2src0x h2x0 nb vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nh2src0y h2y0 nb vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nh2on0x h2s h2_0 h2x0 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nh2on0y h2s h2_0 h2y0 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nh2off0x h2a h2b0 h2x0 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nh2off0y h2b h2b0 h2y0 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}

* h3 pairs
* the h3a pair adds h d to the output and the h3b pair subtracts it
Nh3ap outn d3p h3a vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh3an outp d3n h3a vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh3bp outp d3p h3b vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh3bn outn d3n h3b vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}

* h3 sign
Nh3sinvp h3sb h3_5 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh3sinvn h3sb h3_5 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh3sa h3a h3_5 h3s vss nmos_slvt l=20n nfin=62 asej={62*fin_area} adej={62*fin_area} psej={62*fin_perim+end_perim} pdej={62*fin_perim+end_perim} $ carries the whole tap
Nh3sb h3b h3sb h3s vss nmos_slvt l=20n nfin=62 asej={62*fin_area} adej={62*fin_area} psej={62*fin_perim+end_perim} pdej={62*fin_perim+end_perim}

* h3 magnitude
* each bit is two equal halves, both on the signed node when set, one on each pair when clear, so the total tap current never changes
Nh3inv4p h3b4 h3_4 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh3inv4n h3b4 h3_4 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh3src4x h3x4 nb vss vss nmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nh3src4y h3y4 nb vss vss nmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nh3on4x h3s h3_4 h3x4 vss nmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nh3on4y h3s h3_4 h3y4 vss nmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nh3off4x h3a h3b4 h3x4 vss nmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nh3off4y h3b h3b4 h3y4 vss nmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nh3inv3p h3b3 h3_3 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh3inv3n h3b3 h3_3 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh3src3x h3x3 nb vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nh3src3y h3y3 nb vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nh3on3x h3s h3_3 h3x3 vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nh3on3y h3s h3_3 h3y3 vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nh3off3x h3a h3b3 h3x3 vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nh3off3y h3b h3b3 h3y3 vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nh3inv2p h3b2 h3_2 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh3inv2n h3b2 h3_2 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh3src2x h3x2 nb vss vss nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh3src2y h3y2 nb vss vss nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh3on2x h3s h3_2 h3x2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh3on2y h3s h3_2 h3y2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh3off2x h3a h3b2 h3x2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh3off2y h3b h3b2 h3y2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nh3inv1p h3b1 h3_1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh3inv1n h3b1 h3_1 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh3src1x h3x1 nb vss vss nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nh3src1y h3y1 nb vss vss nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nh3on1x h3s h3_1 h3x1 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nh3on1y h3s h3_1 h3y1 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nh3off1x h3a h3b1 h3x1 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nh3off1y h3b h3b1 h3y1 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nh3inv0p h3b0 h3_0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh3inv0n h3b0 h3_0 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nh3src0x h3x0 nb vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nh3src0y h3y0 nb vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nh3on0x h3s h3_0 h3x0 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nh3on0y h3s h3_0 h3y0 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nh3off0x h3a h3b0 h3x0 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nh3off0y h3b h3b0 h3y0 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}

* load replica
* one sixteenth of one side, at the same fins per load fin
Nreplica rep vss vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nrepin rep ref repx vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ holds the replica sink at the main tail voltage
Nrepsink repx nb vss vss nmos_rvt l=20n nfin=27 asej={27*fin_area} adej={27*fin_area} psej={27*fin_perim+end_perim} pdej={27*fin_perim+end_perim}

* common-mode reference
* the output drop is a fixed fraction of the vgs of a main-pair replica whose gate sits at vdd, the top of the input swing
* the drop then falls with vt at fast and hot, where the pair would otherwise leave saturation, and no longer follows rfac
Npairrep vdd vdd base vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Rrefupper vdd ref {98k*rfac}
Rreflower ref base {102k*rfac}
Nbasesink base ibias vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}

* bias diode
Ndiode ibias ibias vss vss nmos_rvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perim+end_perim} pdej={5*fin_perim+end_perim}

* common-mode loop
* sets the tail density so the replica drops the reference voltage, which fixes the output common mode and the swing per unit over corners
* the amplifier drives a pmos matched to its own mirror, so both mirror sides sit at one voltage and leave no systematic offset
Notap otam ref otas vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Notan control rep otas vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Notaloadp otam otam otamstack vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Notaloadps otamstack otam vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Notaloadn control otam controlstack vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Notaloadns controlstack otam vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Notatail otas ibias vss vss nmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim}
Nfeed nb control feedstack vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nfeeds feedstack control vdd vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nbiasdiode nb nb vss vss nmos_rvt l=20n nfin=10 asej={10*fin_area} adej={10*fin_area} psej={10*fin_perim+end_perim} pdej={10*fin_perim+end_perim}
Cnb nb vss {200f*cfac} $ keeps tap and tail switching off the bias line
Ccontrol control vdd {200f*cfac} $ dominant pole of the loop, well below the diode's pole on nb

* wire load
C1 outp vss {0.15f*wire}
C2 outn vss {0.15f*wire}
C3 tail vss {0.15f*wire}
C4 nbm vss {0.15f*wire}
C5 calb vss {0.15f*wire}
C6 dump vss {0.15f*wire}
C7 dumn vss {0.15f*wire}
C8 h2a vss {0.15f*wire}
C9 h2b vss {0.15f*wire}
C10 h2sb vss {0.15f*wire}
C11 h2s vss {0.15f*wire}
C12 h2b4 vss {0.15f*wire}
C13 h2x4 vss {0.15f*wire}
C14 h2y4 vss {0.15f*wire}
C15 h2b3 vss {0.15f*wire}
C16 h2x3 vss {0.15f*wire}
C17 h2y3 vss {0.15f*wire}
C18 h2b2 vss {0.15f*wire}
C19 h2x2 vss {0.15f*wire}
C20 h2y2 vss {0.15f*wire}
C21 h2b1 vss {0.15f*wire}
C22 h2x1 vss {0.15f*wire}
C23 h2y1 vss {0.15f*wire}
C24 h2b0 vss {0.15f*wire}
C25 h2x0 vss {0.15f*wire}
C26 h2y0 vss {0.15f*wire}
C27 h3a vss {0.15f*wire}
C28 h3b vss {0.15f*wire}
C29 h3sb vss {0.15f*wire}
C30 h3s vss {0.15f*wire}
C31 h3b4 vss {0.15f*wire}
C32 h3x4 vss {0.15f*wire}
C33 h3y4 vss {0.15f*wire}
C34 h3b3 vss {0.15f*wire}
C35 h3x3 vss {0.15f*wire}
C36 h3y3 vss {0.15f*wire}
C37 h3b2 vss {0.15f*wire}
C38 h3x2 vss {0.15f*wire}
C39 h3y2 vss {0.15f*wire}
C40 h3b1 vss {0.15f*wire}
C41 h3x1 vss {0.15f*wire}
C42 h3y1 vss {0.15f*wire}
C43 h3b0 vss {0.15f*wire}
C44 h3x0 vss {0.15f*wire}
C45 h3y0 vss {0.15f*wire}
C46 rep vss {0.15f*wire}
C47 repx vss {0.15f*wire}
C48 ref vss {0.15f*wire}
C49 otam vss {0.15f*wire}
C50 otas vss {0.15f*wire}
C51 nb vss {0.15f*wire}
C52 base vss {0.15f*wire}
C53 otamstack vss {0.15f*wire}
C54 controlstack vss {0.15f*wire}
C55 control vss {0.15f*wire}
C56 feedstack vss {0.15f*wire}
.ends
