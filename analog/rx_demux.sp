.subckt rx_demux d dclk ck2 ck4 q0 q1 q2 q3 vdd vss

* path clock delay
* the ck2 sampler decides about 25 ps after ck2 has moved for a ckd path and about 25 ps
* before it moves for a ckeb path, so all four path clocks of one ckd period fill the same
* word slot at every corner. k3 is stacked to trim that delay.
Nk1p k1 dclk vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk1n k1 dclk vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk2p k2 k1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk2n k2 k1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk3pa k3_u k2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}   $ stacked, about two inverter delays
Nk3pb k3 k2 k3_u vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk3na k3 k2 k3_l vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk3nb k3_l k2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk4p k4 k3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk4n k4 k3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk5p k5 k4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk5n k5 k4 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk6p k6 k5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk6n k6 k5 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk7p k7 k6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk7n k7 k6 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk8p k8 k7 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk8n k8 k7 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk9p cksb k8 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk9n cksb k8 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk10p cks cksb vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nk10n cks cksb vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}

* ck2 sampled on the path clock
* static flop, so a near-edge sample still settles rail to rail before it clocks a and b
Nfstmn ck2 cksb fs_mt vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfstmp ck2 cks fs_mt vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfsimp fs_mi fs_mt vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfsimn fs_mi fs_mt vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfsfmpa fsfm_up fs_mi vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfsfmpc fs_mt cksb fsfm_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfsfmnc fs_mt cks fsfm_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfsfmna fsfm_dn fs_mi vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfstsn fs_mi cks fs_st vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfstsp fs_mi cksb fs_st vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfsisp s fs_st vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfsisn s fs_st vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfsfspa fsfs_up s vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfsfspc fs_st cks fsfs_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfsfsnc fs_st cksb fsfs_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfsfsna fsfs_dn s vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nsd1p sd1 s vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nsd1n sd1 s vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nsd2p sd2 sd1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nsd2n sd2 sd1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nsbp sb sd2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}   $ sb and s2 clock both first-stage flops
Nsbn sb sd2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ns2p s2 sb vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ns2n s2 sb vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}

* first stage
* a takes the first path bit of each ck2 period and b the second, on s delayed by four
* inverters to centre the sample in the 200 ps window of d
Nfampa fam_up d vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfampc fa_m s2 fam_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfamnc fa_m sb fam_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfamna fam_dn d vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfaspa fas_up fa_m vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfaspc a sb fas_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfasnc a s2 fas_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfasna fas_dn fa_m vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfbmpa fbm_up d vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfbmpc fb_m sb fbm_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfbmnc fb_m s2 fbm_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfbmna fbm_dn d vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfbspa fbs_up fb_m vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfbspc b s2 fbs_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfbsnc b sb fbs_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfbsna fbs_dn fb_m vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}

* ck2 stage
* clocked one inverter pair behind the ck4 stage, which samples a2, a3, b2 and b3 on the same edge
Nc2bp c2b ck2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}   $ four flops and c2d
Nc2bn c2b ck2 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nc2dp c2d c2b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nc2dn c2d c2b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nfa2mpa fa2m_up a vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfa2mpc fa2_m c2d fa2m_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfa2mnc fa2_m c2b fa2m_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfa2mna fa2m_dn a vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfa2spa fa2s_up fa2_m vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfa2spc a2 c2b fa2s_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfa2snc a2 c2d fa2s_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfa2sna fa2s_dn fa2_m vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfa3mpa fa3m_up a2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfa3mpc fa3_m c2d fa3m_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfa3mnc fa3_m c2b fa3m_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfa3mna fa3m_dn a2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfa3spa fa3s_up fa3_m vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfa3spc a3 c2b fa3s_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfa3snc a3 c2d fa3s_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfa3sna fa3s_dn fa3_m vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb2mpa fb2m_up b vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb2mpc fb2_m c2b fb2m_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb2mnc fb2_m c2d fb2m_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb2mna fb2m_dn b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb2spa fb2s_up fb2_m vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb2spc b2 c2d fb2s_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb2snc b2 c2b fb2s_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb2sna fb2s_dn fb2_m vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb3mpa fb3m_up b2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb3mpc fb3_m c2b fb3m_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb3mnc fb3_m c2d fb3m_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb3mna fb3m_dn b2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb3spa fb3s_up fb3_m vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb3spc b3 c2d fb3s_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb3snc b3 c2b fb3s_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfb3sna fb3s_dn fb3_m vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}

* ck4 stage
Nc4bp c4b ck4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nc4bn c4b ck4 vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nfq0mpa fq0m_up a3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq0mpc fq0_m ck4 fq0m_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq0mnc fq0_m c4b fq0m_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq0mna fq0m_dn a3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq0spa fq0s_up fq0_m vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq0spc y0 c4b fq0s_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq0snc y0 ck4 fq0s_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq0sna fq0s_dn fq0_m vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ny0bp y0b y0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ny0bn y0b y0 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nq0p q0 y0b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}   $ logic input and route
Nq0n q0 y0b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nfq1mpa fq1m_up b3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq1mpc fq1_m ck4 fq1m_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq1mnc fq1_m c4b fq1m_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq1mna fq1m_dn b3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq1spa fq1s_up fq1_m vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq1spc y1 c4b fq1s_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq1snc y1 ck4 fq1s_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq1sna fq1s_dn fq1_m vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ny1bp y1b y1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ny1bn y1b y1 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nq1p q1 y1b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nq1n q1 y1b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nfq2mpa fq2m_up a2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq2mpc fq2_m ck4 fq2m_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq2mnc fq2_m c4b fq2m_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq2mna fq2m_dn a2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq2spa fq2s_up fq2_m vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq2spc y2 c4b fq2s_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq2snc y2 ck4 fq2s_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq2sna fq2s_dn fq2_m vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ny2bp y2b y2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ny2bn y2b y2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nq2p q2 y2b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nq2n q2 y2b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nfq3mpa fq3m_up b2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq3mpc fq3_m ck4 fq3m_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq3mnc fq3_m c4b fq3m_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq3mna fq3m_dn b2 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq3spa fq3s_up fq3_m vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq3spc y3 c4b fq3s_up vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq3snc y3 ck4 fq3s_dn vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nfq3sna fq3s_dn fq3_m vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ny3bp y3b y3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ny3bn y3b y3 vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nq3p q3 y3b vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nq3n q3 y3b vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}

* wire load
Cw1 k1 vss {0.15f*wire}
Cw2 k2 vss {0.15f*wire}
Cw3 k3_u vss {0.15f*wire}
Cw4 k3_l vss {0.15f*wire}
Cw5 k3 vss {0.15f*wire}
Cw6 k4 vss {0.15f*wire}
Cw7 k5 vss {0.15f*wire}
Cw8 k6 vss {0.15f*wire}
Cw9 k7 vss {0.15f*wire}
Cw10 k8 vss {0.15f*wire}
Cw11 cksb vss {0.15f*wire}
Cw12 cks vss {0.15f*wire}
Cw13 fs_mt vss {0.15f*wire}
Cw14 fs_mi vss {0.15f*wire}
Cw15 fs_st vss {0.15f*wire}
Cw16 fsfm_up vss {0.15f*wire}
Cw17 fsfm_dn vss {0.15f*wire}
Cw18 fsfs_up vss {0.15f*wire}
Cw19 fsfs_dn vss {0.15f*wire}
Cw20 s vss {0.15f*wire}
Cw21 sd1 vss {0.15f*wire}
Cw22 sd2 vss {0.15f*wire}
Cw23 sb vss {0.15f*wire}
Cw24 s2 vss {0.15f*wire}
Cw25 fam_up vss {0.15f*wire}
Cw26 fam_dn vss {0.15f*wire}
Cw27 fas_up vss {0.15f*wire}
Cw28 fas_dn vss {0.15f*wire}
Cw29 fa_m vss {0.15f*wire}
Cw30 fbm_up vss {0.15f*wire}
Cw31 fbm_dn vss {0.15f*wire}
Cw32 fbs_up vss {0.15f*wire}
Cw33 fbs_dn vss {0.15f*wire}
Cw34 fb_m vss {0.15f*wire}
Cw35 a vss {0.15f*wire}
Cw36 b vss {0.15f*wire}
Cw37 fa2m_up vss {0.15f*wire}
Cw38 fa2m_dn vss {0.15f*wire}
Cw39 fa2s_up vss {0.15f*wire}
Cw40 fa2s_dn vss {0.15f*wire}
Cw41 fa2_m vss {0.15f*wire}
Cw42 fa3m_up vss {0.15f*wire}
Cw43 fa3m_dn vss {0.15f*wire}
Cw44 fa3s_up vss {0.15f*wire}
Cw45 fa3s_dn vss {0.15f*wire}
Cw46 fa3_m vss {0.15f*wire}
Cw47 fb2m_up vss {0.15f*wire}
Cw48 fb2m_dn vss {0.15f*wire}
Cw49 fb2s_up vss {0.15f*wire}
Cw50 fb2s_dn vss {0.15f*wire}
Cw51 fb2_m vss {0.15f*wire}
Cw52 fb3m_up vss {0.15f*wire}
Cw53 fb3m_dn vss {0.15f*wire}
Cw54 fb3s_up vss {0.15f*wire}
Cw55 fb3s_dn vss {0.15f*wire}
Cw56 fb3_m vss {0.15f*wire}
Cw57 c2b vss {0.15f*wire}
Cw58 c2d vss {0.15f*wire}
Cw59 a2 vss {0.15f*wire}
Cw60 a3 vss {0.15f*wire}
Cw61 b2 vss {0.15f*wire}
Cw62 b3 vss {0.15f*wire}
Cw63 c4b vss {0.15f*wire}
Cw64 fq0m_up vss {0.15f*wire}
Cw65 fq0m_dn vss {0.15f*wire}
Cw66 fq0s_up vss {0.15f*wire}
Cw67 fq0s_dn vss {0.15f*wire}
Cw68 fq0_m vss {0.15f*wire}
Cw69 y0 vss {0.15f*wire}
Cw70 y0b vss {0.15f*wire}
Cw71 fq1m_up vss {0.15f*wire}
Cw72 fq1m_dn vss {0.15f*wire}
Cw73 fq1s_up vss {0.15f*wire}
Cw74 fq1s_dn vss {0.15f*wire}
Cw75 fq1_m vss {0.15f*wire}
Cw76 y1 vss {0.15f*wire}
Cw77 y1b vss {0.15f*wire}
Cw78 fq2m_up vss {0.15f*wire}
Cw79 fq2m_dn vss {0.15f*wire}
Cw80 fq2s_up vss {0.15f*wire}
Cw81 fq2s_dn vss {0.15f*wire}
Cw82 fq2_m vss {0.15f*wire}
Cw83 y2 vss {0.15f*wire}
Cw84 y2b vss {0.15f*wire}
Cw85 fq3m_up vss {0.15f*wire}
Cw86 fq3m_dn vss {0.15f*wire}
Cw87 fq3s_up vss {0.15f*wire}
Cw88 fq3s_dn vss {0.15f*wire}
Cw89 fq3_m vss {0.15f*wire}
Cw90 y3 vss {0.15f*wire}
Cw91 y3b vss {0.15f*wire}
.ends
