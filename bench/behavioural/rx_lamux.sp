.subckt rx_lamux spp spn smp smn selp seln clk clkb dp dn r1p r1n r2p r2n vdd vss
Bh vss h i='(v(clk)>0.35)*1m*((v(selp)>0.35?v(spp):v(smp))-v(h))'
Ch h vss 1f
Rh_hold h vss 1g
B1 vss a i='(v(clkb)>0.35)*1m*(v(h)-v(a))'
Ca a vss 1f
Ra_hold a vss 1g
B2 vss b i='(v(clk)>0.35)*1m*(v(a)-v(b))'
Cb b vss 1f
Rb_hold b vss 1g
Bdp dp vss v='v(h)'
Bdn dn vss v='0.7-v(h)'
Br1p r1p vss v='v(a)'
Br1n r1n vss v='0.7-v(a)'
Br2p r2p vss v='v(b)'
Br2n r2n vss v='0.7-v(b)'
.ends
