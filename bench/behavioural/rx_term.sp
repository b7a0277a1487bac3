.subckt rx_term padp padn vcm vdd vss
R1 padp vcm 50
R2 padn vcm 50
C1 padp vss 200f
C2 padn vss 200f
.ends
