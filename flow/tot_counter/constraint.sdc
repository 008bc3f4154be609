# tot_counter: 50 MHz, the trigger and reset asynchronous, outputs read on the same clock

create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ports: driven and loaded by small cells of the same library nearby
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# trigger_n and rst_n: asynchronous; each goes to a synchroniser
# Their paths keep a 5 ns bound on the wire from the pin and lose the hold check, which has no
# meaning for an input that changes at any time.
set asynchronous_inputs [get_ports {trigger_n rst_n}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# count, valid, busy, overflow: logic beside the channel on the same clock takes up to 10 ns of
# the period, and its flops need the outputs held 0.5 ns past the clock edge at our clk pin
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min -0.5 -clock clk [all_outputs]
