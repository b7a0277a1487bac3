.subckt rx_thdac t7 t6 t5 t4 t3 t2 t1 t0 refp refn ibias vdd vss

* bias diode
Ndiode ibias ibias vss vss nmos_rvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perim+end_perim} pdej={5*fin_perim+end_perim}

* leg reference
* each cascode holds its leg resistor at the gap between the sram and lvt thresholds at equal density,
* about 150 mV, which moves by a few mV over process and temperature, so the range follows neither the
* corner nor rfac
Rgate vdd gate {140k*rfac}
Ngate gate gate vss vss nmos_sram l=20n nfin=25 asej={25*fin_area} adej={25*fin_area} psej={25*fin_perim+end_perim} pdej={25*fin_perim+end_perim} $ 0.1 uA a fin, the density of the cascodes

* legs, 0.1 uA a fin
Ncas6 drain6 gate source6 vss nmos_lvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim}
Ncas5 drain5 gate source5 vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Ncas4 drain4 gate source4 vss nmos_lvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Ncas3 drain3 gate source3 vss nmos_lvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Ncas2 drain2 gate source2 vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Ncas1 drain1 gate source1 vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ncas0 drain0 gate source0 vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Ncasfixed drainfixed gate sourcefixed vss nmos_lvt l=20n nfin=127 asej={127*fin_area} adej={127*fin_area} psej={127*fin_perim+end_perim} pdej={127*fin_perim+end_perim} $ 127 units, always on bus a
Rleg6 source6 vss {23.0469k*rfac}
Rleg5 source5 vss {46.0938k*rfac}
Rleg4 source4 vss {92.1875k*rfac}
Rleg3 source3 vss {184.375k*rfac}
Rleg2 source2 vss {368.75k*rfac}
Rleg1 source1 vss {737.5k*rfac}
Rleg0 source0 vss {1.475meg*rfac}
Rfixed sourcefixed vss {11.6142k*rfac}
Npassfixed drainfixed vss busa vdd pmos_sram l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim} $ a copy of a b-side sign switch, so the fixed leg's drain sits with the b legs' at code zero

* steering
* a set bit steers its leg to bus a and a clear one to bus b, so the total current never changes
Nsteera6 busa t6 drain6 vss nmos_slvt l=20n nfin=128 asej={128*fin_area} adej={128*fin_area} psej={128*fin_perim+end_perim} pdej={128*fin_perim+end_perim} $ two fins a unit keep the switch in triode with bus a near the top of its range
Nsteera5 busa t5 drain5 vss nmos_slvt l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim}
Nsteera4 busa t4 drain4 vss nmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nsteera3 busa t3 drain3 vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nsteera2 busa t2 drain2 vss nmos_slvt l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nsteera1 busa t1 drain1 vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nsteera0 busa t0 drain0 vss nmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nsteerb6 drain6 t6 busb vdd pmos_sram l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim} $ sram at a quarter fin a unit keeps the leakage of the set legs' switches small at 125 C, with bus b near vdd
Nsteerb5 drain5 t5 busb vdd pmos_sram l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nsteerb4 drain4 t4 busb vdd pmos_sram l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nsteerb3 drain3 t3 busb vdd pmos_sram l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nsteerb2 drain2 t2 busb vdd pmos_sram l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nsteerb1 drain1 t1 busb vdd pmos_sram l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nsteerb0 drain0 t0 busb vdd pmos_sram l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}

* sign
* bus a carries the fixed leg and the set bits, so it is always the low side, and it goes to refn for a
* positive code
Ninvn t7b t7 vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ sized for the 320 fins of sign switches on t7b
Ninvp t7b t7 vdd vdd pmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nsignan refn t7b busa vss nmos_slvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+end_perim} pdej={256*fin_perim+end_perim} $ a few mV of drop at 25 uA, more fins would only load bus a and slow the settling
Nsignap refp t7 busa vss nmos_slvt l=20n nfin=256 asej={256*fin_area} adej={256*fin_area} psej={256*fin_perim+end_perim} pdej={256*fin_perim+end_perim}
Nsignbp busb t7 refp vdd pmos_sram l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim} $ as large as npassfixed, which copies it
Nsignbn busb t7b refn vdd pmos_sram l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim}

* loads
Rloadp top refp {10k*rfac} $ 1 mV a unit
Rloadn top refn {10k*rfac}
Rsensep refp sense {1meg*rfac}
Rsensen refn sense {1meg*rfac}
Ckp refp vss {70f*cfac} $ holds the threshold against slicer kickback, more would slow the settling
Ckn refn vss {70f*cfac}

* target
* a copy of the summer's reference at the same density, tapped nearer vdd than the summer's because the
* summer output settles a few mV above its own reference
Npairrep vdd vdd base vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Rtargetupper vdd target {192k*rfac}
Rtargetlower target base {208k*rfac}
Nbasesink base ibias vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}

* common-mode loop
* the code moves no common mode, so the loop only follows process, supply and temperature
Ntop top control vdd vdd pmos_slvt l=20n nfin=96 asej={96*fin_area} adej={96*fin_area} psej={96*fin_perim+end_perim} pdej={96*fin_perim+end_perim} $ reaches the 9 mV drop of fast, 125 C and 0.665 V
Ninp mirror sense tail vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ lvt inputs and slvt mirror leave the inputs 0.2 V of drain room at slow
Ninn control target tail vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ntail tail ibias vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nmirror mirror mirror vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nout control mirror vdd vdd pmos_slvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Ccontrol control vdd {200f*cfac} $ dominant pole of the loop

* wire load
C1 gate vss {0.15f*wire}
C2 drain6 vss {0.15f*wire}
C3 drain5 vss {0.15f*wire}
C4 drain4 vss {0.15f*wire}
C5 drain3 vss {0.15f*wire}
C6 drain2 vss {0.15f*wire}
C7 drain1 vss {0.15f*wire}
C8 drain0 vss {0.15f*wire}
C9 source6 vss {0.15f*wire}
C10 source5 vss {0.15f*wire}
C11 source4 vss {0.15f*wire}
C12 source3 vss {0.15f*wire}
C13 source2 vss {0.15f*wire}
C14 source1 vss {0.15f*wire}
C15 source0 vss {0.15f*wire}
C16 drainfixed vss {0.15f*wire}
C17 sourcefixed vss {0.15f*wire}
C18 busa vss {0.15f*wire}
C19 busb vss {0.15f*wire}
C20 t7b vss {0.15f*wire}
C21 refp vss {0.15f*wire}
C22 refn vss {0.15f*wire}
C23 top vss {0.15f*wire}
C24 sense vss {0.15f*wire}
C25 target vss {0.15f*wire}
C26 base vss {0.15f*wire}
C27 control vss {0.15f*wire}
C28 mirror vss {0.15f*wire}
C29 tail vss {0.15f*wire}
.ends
