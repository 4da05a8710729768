current_design jorvel_logic

# CLOCKS
# cnt_clk is the ring divided by 4. The fastest band in the blocks fit reaches 1060 MHz at ff_cold, so the count
# clock is held to 266.7 MHz at both corners rather than to 600 MHz / 4.
set reference_period 20.0
set count_period 3.75
create_clock -name clk -period $reference_period [get_ports clk]
create_clock -name cnt_clk -period $count_period [get_ports cnt_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# PORTS
set register_inputs [get_ports {psel penable pwrite paddr* pwdata*}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk -max 4.0 $register_inputs
set_input_delay -clock clk -min 1.0 $register_inputs
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# phase_ok and rst_n are asynchronous and reach only their synchronisers, whose first stages are false paths below.
set_input_delay -clock clk 0.0 [get_ports {phase_ok rst_n}]

# SYNCHRONISERS
# Each exception ends on the first stage of a two-flop synchroniser (reset release, phase_ok, the count gate in
# each direction, and the reset release on cnt_clk), where metastability is expected and resolved by the second flop.
set_false_path -from [get_ports rst_n] -to [get_pins reset_sync.*/RESET_B]
set_false_path -from [get_ports phase_ok] -to [get_pins sequencer.ok_sync.meta*/D]
set_false_path -to [get_pins sequencer.counter.gate_sync.meta*/D]
set_false_path -to [get_pins sequencer.counter.ack_sync.meta*/D]
set_false_path -to [get_pins sequencer.counter.cnt_reset.*/RESET_B]

# COUNT READ
# ring_count crosses to clk without a synchroniser. The slowest band (202 MHz in the ss_hot fit) keeps cnt_clk
# periods under 20 ns, so the count stops within three of them (60 ns) of the window closing, and the sequencer
# takes it five reference cycles (100 ns) after the close. A bound of one reference period leaves margin.
# Hold stays timed against the nearest edges.
set_max_delay -ignore_clock_latency $reference_period \
  -from [get_cells sequencer.counter.ring_count*] -to [get_clocks clk]
