* finfet source and drain junctions
* one rule for every device: area and sidewall per fin, plus the two ends of the diffusion
* (27 nm fin pitch by 54 nm contacted poly pitch)
.param fin_area=1.458e-15 fin_perim=5.4e-8 end_perim=1.08e-7
