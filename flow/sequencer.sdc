# CLOCKS
# The falling edge is placed at the least clock high time that the ports table gives
# (3.5 ns), so that the watchdog's half-cycle paths are timed at their worst.
create_clock -name clk -period 10 -waveform {0 3.5} [get_ports clk]

# done rises once the replica column has seen the wordline, so it comes a bounded time
# after the rising clock edge. It is timed as a clock of the same period whose source
# latency runs from an assumed early bound of 0.4 ns (a read at ss gives done 1.66 ns after
# the edge) to 3.0 ns, the latest done at ss.
create_clock -name done -period 10 -waveform {0 5} [get_ports done]
set_clock_latency -source -early 0.4 [get_clocks done]
set_clock_latency -source -late 3.0 [get_clocks done]

# busy releases the done flop's reset, and done can only follow the wordline, which opens
# after go, a delay cell behind busy. That order is causal rather than clocked: timed
# against a fixed latency it gave hold repair 12 delay cells on the reset. The Icarus bench
# checks it with the kit's cell delays instead.
set_false_path -from [get_clocks clk] -to [get_clocks done]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SELF-TIMED LOOP
# busy -> done and watchdog flop resets -> delay chain -> t4 -> busy reset is a loop through
# reset-to-Q arcs. It is cut at the start flop's own reset-to-Q arc, which ends an access
# and is measured in the Icarus bench and the whole-macro benches. Recovery and removal at
# the start flop stay timed against clk, with no exception.
set_disable_timing -from RESET_B -to Q [get_cells busy_flop]

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {addr* din* we nbl* wdone}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk done}]
set_input_delay -clock clk -max 0 [get_ports {addr* din* we nbl*}]
set_input_delay -clock clk -min 0 [get_ports {addr* din* we nbl*}]

# wdone is the write-line replica's answer to wen, an ordering inside the access that
# static timing cannot see, so it gates the wordline enable with no clock.
set_false_path -from [get_ports wdone]

# OUTPUTS
# ready is sampled by the user's logic at the next rising edge.
set_load 0.01 [get_ports ready]
set_output_delay -clock clk -max 0 [get_ports ready]
set_output_delay -clock clk -min 0 [get_ports ready]

# The other outputs drive the array. Their loads are the array's, and they are left with
# no output delay because no clock captures them.
set_load 0.060 [get_ports {pch wl_en}]
set_load 0.030 [get_ports {wen sae wsel*}]
set_load 0.015 [get_ports {rd clamp rsel_b* row* dq* kick_en*}]
