# Hoalif sequencer constraints

create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Set the outputs against the clock
set_output_delay 0 -clock clk [get_ports {en hold ready}]
set_load 0.005 [get_ports {en hold ready}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n wake}]

# wake is asynchronous and reaches only the first flop of its two-flop
# synchroniser, so it carries no input timing.
set_false_path -from [get_ports wake]

# rst_n is asynchronous at both edges. Its release needs no recovery timing
# because every flop but the first synchroniser stage loads its own reset
# value on the first clock after the release.
set_false_path -from [get_ports rst_n]
