.subckt rx_bias iref vcm ibctle ibsum ibdac ibpi vdd vss
Rref iref vss 10k
Rtop vdd vcm 1k
Rbot vcm vss 2k
Ccm vcm vss 5p
Ictle vdd ibctle 25u
Isum vdd ibsum 100u
Idac vdd ibdac 250u
Ipi vdd ibpi 25u
.ends
