# CLOCK
# The falling edge is placed at the least clock high time that the ports table gives
# (3.5 ns). A falling edge ends an access that is still running, so the drain paths that
# reach the start latch and ready are launched there.
create_clock -name clk -period 10 -waveform {0 3.5} [get_ports clk]

# Only the latches take clk as a clock. What follows busy_gate is data launched at the
# clock's edges.
set_sense -type clock -stop_propagation [get_pins busy_gate/X]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EXCEPTIONS
# An SDF carries no delay for an arc that timing leaves out, so the Icarus bench's SDF run
# (flow/sdf.tcl) sets wakram_delays_only and skips this block.
if { ![info exists ::wakram_delays_only] } {

  # armed -> busy -> delay chains -> stop -> start latch reset is a loop, and armed -> busy
  # -> chains -> ready_i -> start latch D is another. Both are cut at the armed-to-busy arc.
  # busy is clk AND armed, and armed moves only while the clock is low, which holds busy low,
  # or when stop clears it inside the access. That end is self-timed and is checked by the
  # logic bench and the whole-macro benches. Every other edge of busy is launched by the
  # clock through the gate's clk pin, and the start latch's setup and its recovery and
  # removal stay timed against clk.
  set_disable_timing -from B -to X [get_cells busy_gate]

  # The input latches open when the access has drained (ready_i), inside the low phase, and
  # close with the rising edge. Only the clk pin of their enable gate is timed. The gate's
  # other pins close loops through the latches' enable back to their outputs, and the
  # opening after the drain is the logic bench's. The clk pin is the one whose fan-in is the
  # clk port alone.
  set enable_driver [get_pins -of_objects [get_nets latch_open_i] -filter "direction == output"]
  foreach pin [get_pins -of_objects [get_cells -of_objects $enable_driver] -filter "direction == input"] {
    set sources {}
    foreach source [get_fanin -to $pin -flat -startpoints_only] {
      lappend sources [get_full_name $source]
    }
    if { $sources != {clk} } {
      set_disable_timing $pin
    }
  }
}

# INPUTS
# The input latches close a gate and a buffer after the rising edge, so the inputs must hold
# for a while after it. They are asked to hold 0.3 ns, above what the transistor bench and
# this flow find at the slow corners (design notes).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk addr* din* we nbl* done wdone}]
set_input_delay -clock clk -max 0 [get_ports {addr* din* we nbl*}]
set_input_delay -clock clk -min 0.3 [get_ports {addr* din* we nbl*}]

# done and wdone are the replicas' answers to the wordline and to wen, orderings inside the
# access that static timing cannot see. The logic bench checks them with the cell delays.
set_false_path -from [get_ports {done wdone}]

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
