# ----------------------------------------------------------------------------
# constraint.sdc  serial clock, ports and derates of the code register
# ----------------------------------------------------------------------------
current_design code_reg

# 10 MHz serial clock
create_clock -name sclk -period 100.0 [get_ports sclk]
set_clock_uncertainty 0.5 [get_clocks sclk]

# The host changes sdi, load and rst_n on the falling edge of sclk, so their
# budget counts from that edge.
set inputs [get_ports {sdi load rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [concat [get_ports sclk] $inputs]
set_input_delay -clock sclk -clock_fall -max 20.0 $inputs
set_input_delay -clock sclk -clock_fall -min 0.0 $inputs

# The code drives the static inverters of three capacitor banks.
set_load 0.05 [get_ports {code[*]}]
set_output_delay -clock sclk -max 20.0 [get_ports {code[*]}]
set_output_delay -clock sclk -min 0.0 [get_ports {code[*]}]

# 5% derates, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
