.subckt rx_ctle inp inn outp outn pk0 pk1 ibias vdd vss dvin=0

* loads
* 220 ohm puts the outputs 110 mV below vdd; a larger drop puts the pair in triode at the top of the swing at ss 125 C
Rloadp vdd outn {220*rfac}
Rloadn vdd outp {220*rfac}

* input pair
* 256 fins hold the pair near weak inversion (2 uA a fin), where vdsat is lowest at the top of the swing
* dvin is the mismatch hook (delvtrand in volts)
Ninp outn inp srcp vss nmos_slvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+end_perim} pdej={256*fin_perim+end_perim} delvtrand={dvin}
Ninn outp inn srcn vss nmos_slvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+end_perim} pdej={256*fin_perim+end_perim}

* split tails, 0.5 mA each
* 312 to 16 fins rather than 320 to 16, because the diode's higher drain voltage raises its current through dibl
Ndiode ibias ibias vss vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Ntailp srcp ibias vss vss nmos_lvt l=20n nfin=312 asej={312*fin_area} adej={312*fin_area} psej={312*fin_perim+end_perim} pdej={312*fin_perim+end_perim}
Ntailn srcn ibias vss vss nmos_lvt l=20n nfin=312 asej={312*fin_area} adej={312*fin_area} psej={312*fin_perim+end_perim} pdej={312*fin_perim+end_perim}
Cbias ibias vss {200f*cfac}

* source degeneration
Rs srcp srcn {650*rfac}
Cs srcp srcn {90f*cfac}

* peaking select, 20 fF and 40 fF between the sources
* each unit is two series capacitors around a switch, which sits at the differential null
* the keepers hold the unit nodes at vss when on and give them a dc path when off
Cunit0p srcp unit0p {40f*cfac}
Cunit0n srcn unit0n {40f*cfac}
Nswitch0 unit0p pk0 unit0n vss nmos_slvt l=20n nfin=48 asej={48*fin_area} adej={48*fin_area} psej={48*fin_perim+end_perim} pdej={48*fin_perim+end_perim}
Nkeep0p unit0p pk0 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nkeep0n unit0n pk0 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Cunit1p srcp unit1p {80f*cfac}
Cunit1n srcn unit1n {80f*cfac}
Nswitch1 unit1p pk1 unit1n vss nmos_slvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perim+end_perim} pdej={96*fin_perim+end_perim}
Nkeep1p unit1p pk1 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nkeep1n unit1n pk1 vss vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}

* wire load
Cw1 srcp vss {0.15f*wire}
Cw2 srcn vss {0.15f*wire}
Cw3 unit0p vss {0.15f*wire}
Cw4 unit0n vss {0.15f*wire}
Cw5 unit1p vss {0.15f*wire}
Cw6 unit1n vss {0.15f*wire}
.ends
