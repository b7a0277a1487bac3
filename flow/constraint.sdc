current_design rx_digital

# clocks from rx_clkdiv
# ck8 toggles on the rising edge of ck4, one divider stage later
create_clock -name ck4 -period 800 [get_ports ck4]
create_clock -name ck8 -period 1600 [get_ports ck8]
set_clock_latency -source -min 5 [get_clocks ck8]
set_clock_latency -source -max 40 [get_clocks ck8]
set_clock_uncertainty -setup 20 [get_clocks {ck4 ck8}]
set_clock_uncertainty -hold 10 [get_clocks {ck4 ck8}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# demultiplexer bits, measured at the falling edge of ck4 at the slow and fast corners
# they settle at least 326 ps before it and hold at least 431 ps after it, so counted from the rising
# edge they change between 31 and 74 ps
set_input_delay -clock ck4 -max 74 [get_ports {demux[*]}]
set_input_delay -clock ck4 -min 31 [get_ports {demux[*]}]

# register port, driven on the rising edge of ck8 from outside
set_input_delay -clock ck8 -max 320 [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock ck8 -min 0 [get_ports {addr[*] wdata[*] we}]

# asynchronous reset, released through a synchroniser in each domain
set_max_delay 800 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# codes and read data leave as levels that the analog blocks take on the next word
set_output_delay -clock ck8 -max 800 [all_outputs]
set_output_delay -clock ck8 -min 0 [all_outputs]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_SL -pin Y [all_inputs]
set_load 2.0 [all_outputs]
