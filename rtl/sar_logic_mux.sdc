# Timing constraints of sar_logic_mux, the logic of the multiplexed mode

current_design sar_logic_mux

# Clock
# 16 MHz conversion clock from outside the IP. The uncertainty covers its jitter, and the transition
# stands for the edge at the port until the tree is built.
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Derates, 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# A kit buffer stands in for the chip's drivers of clk, rst_n and ch_enable. The comparator's
# decision comes through the buf_1 after its NOR latch.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n ch_enable[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports cmp]
# one kit interface buffer (2.5 fF) and its wire to the array or the mux
set_load 0.02 [get_ports {sample cmp_en dacp[*] dacn[*] select[*]}]
# wire and register pins on the digital side
set_load 0.02 [get_ports {data[*] valid channel[*]}]

# Every port budget counts from the edge at the clk port, not from the registers, because the
# comparator clock and the array timing are taken from that port too.

# Comparator decision
# The comparator evaluates from the falling edge and its NOR latch holds the decision until the
# next falling edge.
# falling edge (31.25 ns), 5 ns decision and the buf_1
set_input_delay -clock clk -max 37.0 [get_ports cmp]
# cmp never moves before the falling edge
set_input_delay -clock clk -min 31.25 [get_ports cmp]

# Reset
# rst_n is released by a register of the chip's digital side on this clock, so recovery and
# removal are timed with the same budget as a digital input. Assertion needs no timing.
# 20% of the period for the digital side's register and wire
set_input_delay -clock clk -max 12.5 [get_ports rst_n]
# no credit for that register's clock-to-output
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# Channel mask
# ch_enable comes from registers of the chip's digital side on this clock, as rst_n does
set_input_delay -clock clk -max 12.5 [get_ports {ch_enable[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {ch_enable[*]}]

# Array controls
# The array drivers must start settling right after the rising edge.
# Of the 3 ns for the logic and the interface buffer, the logic takes 2.5 ns (62.5 - 60)
set_output_delay -clock clk -max 60.0 [get_ports {sample cmp_en dacp[*] dacn[*]}]
# the array has no hold time
set_output_delay -clock clk -min 0.0 [get_ports {sample cmp_en dacp[*] dacn[*]}]

# Multiplexer selects
# A select falls a whole cycle after the sampling switch has opened, and the next one rises a whole
# cycle after that, so the selects have no settling budget of their own. The logic takes 12.5 ns
# (62.5 - 50), which leaves 50 ns of each break for the interface buffer and the mux switch.
set_output_delay -clock clk -max 50.0 [get_ports {select[*]}]
# the sampling switch opens an edge before any select moves, so the mux has no hold time
set_output_delay -clock clk -min 0.0 [get_ports {select[*]}]

# Conversion result
# data, valid and channel go to registers of the chip's digital side
# 20% of the period for wire and setup there
set_output_delay -clock clk -max 12.5 [get_ports {data[*] valid channel[*]}]
# their hold time, about zero
set_output_delay -clock clk -min 0.0 [get_ports {data[*] valid channel[*]}]
