.subckt rx_thdac t7 t6 t5 t4 t3 t2 t1 t0 refp refn ibias vdd vss

* bias diode
Ndiode ibias ibias vss vss nmos_rvt l=20n nfin=5 asej={5*fin_area} adej={5*fin_area} psej={5*fin_perim+end_perim} pdej={5*fin_perim+end_perim}

* virtual ground
* the loop holds virtual at the vgs of nsense, whose current sits near the zero-tempco density of slvt.
* each set leg then carries that vgs over its resistor, so the range follows 1/R at every corner.
Nsense hold virtual vss vss nmos_slvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim} $ 4 uA, the zero-tempco density
Ncas drive ibias hold vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim} $ keeps hold near 0.13 V so drive has room up to full scale
Nload drive mirror loadsource vdd pmos_slvt l=20n nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perim+end_perim} pdej={6*fin_perim+end_perim}
Rloadsource vdd loadsource {16.7k*rfac}
Npass sink drive virtual vss nmos_slvt l=20n nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perim+end_perim} pdej={12*fin_perim+end_perim} $ sized so drive stays in its window from code 1 to 127 at 125 C
Cdrive drive vss {300f*cfac}

* magnitude legs
Nbit6 leg6 t6 vss vss nmos_sram l=20n nfin=64 asej={64*fin_area} adej={64*fin_area} psej={64*fin_perim+end_perim} pdej={64*fin_perim+end_perim} $ high vt keeps the clear legs' leakage below 0.1 LSB at 125 C
Nbit5 leg5 t5 vss vss nmos_sram l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nbit4 leg4 t4 vss vss nmos_sram l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perim+end_perim} pdej={16*fin_perim+end_perim}
Nbit3 leg3 t3 vss vss nmos_sram l=20n nfin=8 asej={8*fin_area} adej={8*fin_area} psej={8*fin_perim+end_perim} pdej={8*fin_perim+end_perim}
Nbit2 leg2 t2 vss vss nmos_sram l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nbit1 leg1 t1 vss vss nmos_sram l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Nbit0 leg0 t0 vss vss nmos_sram l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Rbit6 virtual leg6 {46.875k*rfac}
Rbit5 virtual leg5 {93.75k*rfac}
Rbit4 virtual leg4 {187.5k*rfac}
Rbit3 virtual leg3 {375k*rfac}
Rbit2 virtual leg2 {750k*rfac}
Rbit1 virtual leg1 {1.5meg*rfac}
Rbit0 virtual leg0 {3meg*rfac}

* sign
Nsignp refp t7 sink vss nmos_slvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Nsignn sink t7 refn vdd pmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim} $ rvt, an slvt switch leaks about 3 LSB at 125 C with refn high

* loads
Rloadp top refp {24k*rfac}
Rloadn top refn {24k*rfac}
Rsensep refp sense {1meg*rfac}
Rsensen refn sense {1meg*rfac}
Rbleed top vss {50k*rfac} $ keeps ntop conducting at code zero, above its leakage at fast and 125 C
Ckp refp vss {100f*cfac} $ holds the threshold against slicer kickback
Ckn refn vss {100f*cfac}

* target
* a copy of the summer's reference, so the target follows the same main-pair replica
* the tap sits 1% nearer vdd than the summer's, because the summer output settles a few mV above its own reference
Npairrep vdd vdd base vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}
Rtargetupper vdd target {97k*rfac}
Rtargetlower target base {103k*rfac}
Nbasesink base ibias vss vss nmos_rvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perim+end_perim} pdej={2*fin_perim+end_perim}

* common-mode loop
* the selected side pulls its output down, so ntop lifts top until the output common mode matches target.
Ntop top control vdd vdd pmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_perim+end_perim} pdej={32*fin_perim+end_perim}
Czero control zero {1.5p*cfac} $ miller pole around ntop, the resistor moves its zero into the left half plane
Rzero zero top {50k*rfac}
Ninp error sense tail vss nmos_sram l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ high vt drops the tail, so error can fall to what ngain needs at fast and 125 C
Ninn mirror target tail vss nmos_sram l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Ntail tail ibias vss vss nmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Nmirror mirror mirror mirrorsource vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Nout error mirror outsource vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim}
Rmirrorsource vdd mirrorsource {25k*rfac}
Routsource vdd outsource {25k*rfac}
Ngain control error gainsource vss nmos_sram l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perim+end_perim} pdej={1*fin_perim+end_perim}
Rgainsource gainsource vss {270k*rfac} $ lowers the second stage gm so the miller loop stays stable
Rgain vdd control {800k*rfac}

* wire load
C1 hold vss {0.15f*wire}
C2 drive vss {0.15f*wire}
C3 loadsource vss {0.15f*wire}
C4 virtual vss {0.15f*wire}
C5 sink vss {0.15f*wire}
C6 leg6 vss {0.15f*wire}
C7 leg5 vss {0.15f*wire}
C8 leg4 vss {0.15f*wire}
C9 leg3 vss {0.15f*wire}
C10 leg2 vss {0.15f*wire}
C11 leg1 vss {0.15f*wire}
C12 leg0 vss {0.15f*wire}
C13 refp vss {0.15f*wire}
C14 refn vss {0.15f*wire}
C15 top vss {0.15f*wire}
C16 sense vss {0.15f*wire}
C17 control vss {0.15f*wire}
C18 zero vss {0.15f*wire}
C19 target vss {0.15f*wire}
C20 tail vss {0.15f*wire}
C21 mirror vss {0.15f*wire}
C22 error vss {0.15f*wire}
C23 mirrorsource vss {0.15f*wire}
C24 outsource vss {0.15f*wire}
C25 gainsource vss {0.15f*wire}
C26 base vss {0.15f*wire}
.ends
