# Constraints of the logic (kapwake_logic). Every register acts on the FALLING
# edge of clk, which is REF (25 MHz). Delays count from the edges at the clk
# port, because the phase generator and the level shifters take their timing
# from REF and not from the logic's own clock tree.

# REF at 40 % duty, the worst case: high 16 ns, so the capture edge comes only
# 16 ns after the rising edge that closes the run window.
create_clock -name clk -period 40 -waveform {0 16} [get_ports clk]

set inputs_but_clk [lsearch -all -inline -not -exact [all_inputs] [get_ports clk]]

# Level shifters and the host drive the inputs; the outputs drive level
# shifters, the DAC's code drivers and the host's bus.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs_but_clk
set_load 0.02 [all_outputs]

# count and early: the run window closes on the REF rising edge; the count
# settles 3 ns after it and the early/late bit 12 ns after it (its flop may
# take 10 ns to resolve), and both are taken on the falling edge 16 ns after
# it, so early has 4 ns.
set_input_delay -clock clk -max 3 [get_ports {count[*]}]
set_input_delay -clock clk -max 12 [get_ports early]

# Both hold until the phase generator's clear, which the capturing falling edge
# itself starts through a path of at least 300 ps.
set_input_delay -clock clk -clock_fall -min 0.3 -add_delay [get_ports {count[*] early}]

# Register bus: a host clocked on the same falling edge; it launches within
# 10 ns of the edge, and no hold credit is taken for its clock-to-output time.
set_input_delay -clock clk -clock_fall -max 10 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {reg_addr[*] reg_wdata[*] reg_write}]

# rst_n: asserted at any time, released synchronously to the falling edge by
# the same kind of host logic, so its release is budgeted like the bus.
set_input_delay -clock clk -clock_fall -max 10 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0 [get_ports rst_n]

# Codes and controls: the level shifters and the DAC's code drivers must see
# settled codes within 3 ns of the falling edge, because at N = 2 only 16 ns
# lie between the capture edge and the next start edge. A 37 ns output delay
# on the next falling edge leaves 3 ns after the launching one. Nothing outside
# samples them, so there is no hold requirement (minimum delay 0).
set codes [get_ports {preset arm coarse[*] fine[*] last[*] locked}]
set_output_delay -clock clk -clock_fall -max 37 $codes
set_output_delay -clock clk -clock_fall -min 0 $codes

# reg_rdata: combinational from reg_addr for the host, which takes it on its
# next falling edge; 10 ns is the host's setup and wiring, so address in and
# data out share the cycle 10 / 20 / 10.
set_output_delay -clock clk -clock_fall -max 10 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk -clock_fall -min 0 [get_ports {reg_rdata[*]}]

# 5 % on cell and net delays, early and late, as the figures are judged
set_timing_derate -early 0.95
set_timing_derate -late 1.05
