.subckt rx_sum_edge inp inn outp outn d2p d2n d3p d3n g2_5 g2_4 g2_3 g2_2 g2_1 g2_0 g3_5 g3_4 g3_3 g3_2 g3_1 g3_0 cal ibias vdd vss dvin=0

* loads
* the gates sit at vss so the loads stay in triode over the whole swing
Nloadp outp vss vdd vdd pmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim} $ about 0.6 mA per side at the 140 mV drop of typical
Nloadn outn vss vdd vdd pmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}

* main pair
Ninp outn inp tail vss nmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+end_perim} pdej={40*fin_perim+end_perim} delvtrand={dvin}
Ninn outp inn tail vss nmos_lvt l=20n nfin=40 asej={40*fin_area} adej={40*fin_area} psej={40*fin_perim+end_perim} pdej={40*fin_perim+end_perim}
Ntail tail nbm vss vss nmos_rvt l=20n nfin=554 asej={554*fin_area} adej={554*fin_area} psej={554*fin_perim+end_perim} pdej={554*fin_perim+end_perim} $ same fin density as the tap sources, about 1 mA

* calibration
* with cal high the main tail is off and two half-size sources keep the load current, so the output common mode does not move
Ncalinvp calb cal vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ncalinvn calb cal vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ncalpass nbm calb nb vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ncalpassp nbm cal nb vdd pmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ncaloff nbm cal vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ndummyp dump nb vss vss nmos_rvt l=20n nfin=277 asej={277*fin_area} adej={277*fin_area} psej={277*fin_perim+end_perim} pdej={277*fin_perim+end_perim} $ half the main tail each
Ndummyn dumn nb vss vss nmos_rvt l=20n nfin=277 asej={277*fin_area} adej={277*fin_area} psej={277*fin_perim+end_perim} pdej={277*fin_perim+end_perim}
Ndumswp outp cal dump vss nmos_slvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perim+end_perim} pdej={20*fin_perim+end_perim}
Ndumswn outn cal dumn vss nmos_slvt l=20n nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perim+end_perim} pdej={20*fin_perim+end_perim}

* g2 pairs
* the g2a pair adds h d to the output and the g2b pair subtracts it
Ng2ap outn d2p g2a vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
Ng2an outp d2n g2a vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
Ng2bp outp d2p g2b vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
Ng2bn outn d2n g2b vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}

* g2 sign
Ng2sinvp g2sb g2_5 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng2sinvn g2sb g2_5 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng2sa g2a g2_5 g2s vss nmos_slvt l=20n nfin=93 asej={93*fin_area} adej={93*fin_area} psej={93*fin_perim+end_perim} pdej={93*fin_perim+end_perim} $ carries the whole tap
Ng2sb g2b g2sb g2s vss nmos_slvt l=20n nfin=93 asej={93*fin_area} adej={93*fin_area} psej={93*fin_perim+end_perim} pdej={93*fin_perim+end_perim}

* g2 magnitude
* each bit is two equal halves, both on the signed node when set, one on each pair when clear, so the total tap current never changes
Ng2inv4p g2b4 g2_4 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng2inv4n g2b4 g2_4 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng2src4x g2x4 nb vss vss nmos_rvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+end_perim} pdej={48*fin_perim+end_perim}
Ng2src4y g2y4 nb vss vss nmos_rvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+end_perim} pdej={48*fin_perim+end_perim}
Ng2on4x g2s g2_4 g2x4 vss nmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+end_perim} pdej={48*fin_perim+end_perim}
Ng2on4y g2s g2_4 g2y4 vss nmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+end_perim} pdej={48*fin_perim+end_perim}
Ng2off4x g2a g2b4 g2x4 vss nmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+end_perim} pdej={48*fin_perim+end_perim}
Ng2off4y g2b g2b4 g2y4 vss nmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+end_perim} pdej={48*fin_perim+end_perim}
Ng2inv3p g2b3 g2_3 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng2inv3n g2b3 g2_3 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng2src3x g2x3 nb vss vss nmos_rvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim+end_perim} pdej={24*fin_perim+end_perim}
Ng2src3y g2y3 nb vss vss nmos_rvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim+end_perim} pdej={24*fin_perim+end_perim}
Ng2on3x g2s g2_3 g2x3 vss nmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim+end_perim} pdej={24*fin_perim+end_perim}
Ng2on3y g2s g2_3 g2y3 vss nmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim+end_perim} pdej={24*fin_perim+end_perim}
Ng2off3x g2a g2b3 g2x3 vss nmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim+end_perim} pdej={24*fin_perim+end_perim}
Ng2off3y g2b g2b3 g2y3 vss nmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perim+end_perim} pdej={24*fin_perim+end_perim}
Ng2inv2p g2b2 g2_2 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng2inv2n g2b2 g2_2 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng2src2x g2x2 nb vss vss nmos_rvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
Ng2src2y g2y2 nb vss vss nmos_rvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
Ng2on2x g2s g2_2 g2x2 vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
Ng2on2y g2s g2_2 g2y2 vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
Ng2off2x g2a g2b2 g2x2 vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
Ng2off2y g2b g2b2 g2y2 vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim}
Ng2inv1p g2b1 g2_1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng2inv1n g2b1 g2_1 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng2src1x g2x1 nb vss vss nmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim}
Ng2src1y g2y1 nb vss vss nmos_rvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim}
Ng2on1x g2s g2_1 g2x1 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim}
Ng2on1y g2s g2_1 g2y1 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim}
Ng2off1x g2a g2b1 g2x1 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim}
Ng2off1y g2b g2b1 g2y1 vss nmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim}
Ng2inv0p g2b0 g2_0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng2inv0n g2b0 g2_0 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng2src0x g2x0 nb vss vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
Ng2src0y g2y0 nb vss vss nmos_rvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
Ng2on0x g2s g2_0 g2x0 vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
Ng2on0y g2s g2_0 g2y0 vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
Ng2off0x g2a g2b0 g2x0 vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}
Ng2off0y g2b g2b0 g2y0 vss nmos_slvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perim+end_perim} pdej={3*fin_perim+end_perim}

* g3 pairs
* the g3a pair adds h d to the output and the g3b pair subtracts it
Ng3ap outn d3p g3a vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Ng3an outp d3n g3a vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Ng3bp outp d3p g3b vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Ng3bn outn d3n g3b vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}

* g3 sign
Ng3sinvp g3sb g3_5 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng3sinvn g3sb g3_5 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng3sa g3a g3_5 g3s vss nmos_slvt l=20n nfin=62 asej={62*fin_area} adej={62*fin_area} psej={62*fin_perim+end_perim} pdej={62*fin_perim+end_perim} $ carries the whole tap
Ng3sb g3b g3sb g3s vss nmos_slvt l=20n nfin=62 asej={62*fin_area} adej={62*fin_area} psej={62*fin_perim+end_perim} pdej={62*fin_perim+end_perim}

* g3 magnitude
* each bit is two equal halves, both on the signed node when set, one on each pair when clear, so the total tap current never changes
Ng3inv4p g3b4 g3_4 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng3inv4n g3b4 g3_4 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng3src4x g3x4 nb vss vss nmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Ng3src4y g3y4 nb vss vss nmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Ng3on4x g3s g3_4 g3x4 vss nmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Ng3on4y g3s g3_4 g3y4 vss nmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Ng3off4x g3a g3b4 g3x4 vss nmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Ng3off4y g3b g3b4 g3y4 vss nmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Ng3inv3p g3b3 g3_3 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng3inv3n g3b3 g3_3 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng3src3x g3x3 nb vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Ng3src3y g3y3 nb vss vss nmos_rvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Ng3on3x g3s g3_3 g3x3 vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Ng3on3y g3s g3_3 g3y3 vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Ng3off3x g3a g3b3 g3x3 vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Ng3off3y g3b g3b3 g3y3 vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Ng3inv2p g3b2 g3_2 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng3inv2n g3b2 g3_2 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng3src2x g3x2 nb vss vss nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Ng3src2y g3y2 nb vss vss nmos_rvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Ng3on2x g3s g3_2 g3x2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Ng3on2y g3s g3_2 g3y2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Ng3off2x g3a g3b2 g3x2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Ng3off2y g3b g3b2 g3y2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Ng3inv1p g3b1 g3_1 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng3inv1n g3b1 g3_1 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng3src1x g3x1 nb vss vss nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Ng3src1y g3y1 nb vss vss nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Ng3on1x g3s g3_1 g3x1 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Ng3on1y g3s g3_1 g3y1 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Ng3off1x g3a g3b1 g3x1 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Ng3off1y g3b g3b1 g3y1 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Ng3inv0p g3b0 g3_0 vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng3inv0n g3b0 g3_0 vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ng3src0x g3x0 nb vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ng3src0y g3y0 nb vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ng3on0x g3s g3_0 g3x0 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ng3on0y g3s g3_0 g3y0 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ng3off0x g3a g3b0 g3x0 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ng3off0y g3b g3b0 g3y0 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}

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
C8 g2a vss {0.15f*wire}
C9 g2b vss {0.15f*wire}
C10 g2sb vss {0.15f*wire}
C11 g2s vss {0.15f*wire}
C12 g2b4 vss {0.15f*wire}
C13 g2x4 vss {0.15f*wire}
C14 g2y4 vss {0.15f*wire}
C15 g2b3 vss {0.15f*wire}
C16 g2x3 vss {0.15f*wire}
C17 g2y3 vss {0.15f*wire}
C18 g2b2 vss {0.15f*wire}
C19 g2x2 vss {0.15f*wire}
C20 g2y2 vss {0.15f*wire}
C21 g2b1 vss {0.15f*wire}
C22 g2x1 vss {0.15f*wire}
C23 g2y1 vss {0.15f*wire}
C24 g2b0 vss {0.15f*wire}
C25 g2x0 vss {0.15f*wire}
C26 g2y0 vss {0.15f*wire}
C27 g3a vss {0.15f*wire}
C28 g3b vss {0.15f*wire}
C29 g3sb vss {0.15f*wire}
C30 g3s vss {0.15f*wire}
C31 g3b4 vss {0.15f*wire}
C32 g3x4 vss {0.15f*wire}
C33 g3y4 vss {0.15f*wire}
C34 g3b3 vss {0.15f*wire}
C35 g3x3 vss {0.15f*wire}
C36 g3y3 vss {0.15f*wire}
C37 g3b2 vss {0.15f*wire}
C38 g3x2 vss {0.15f*wire}
C39 g3y2 vss {0.15f*wire}
C40 g3b1 vss {0.15f*wire}
C41 g3x1 vss {0.15f*wire}
C42 g3y1 vss {0.15f*wire}
C43 g3b0 vss {0.15f*wire}
C44 g3x0 vss {0.15f*wire}
C45 g3y0 vss {0.15f*wire}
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
