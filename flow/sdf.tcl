# Cell delays of the synthesised netlist at one corner, for the Icarus bench. There is no
# placement, so the loads are the pins' and the constraints' own.
# The levelizer breaks each loop through the input latches' enable at an arc of its own
# choosing, and an SDF carries no delay for that arc or for the start latch's reset arc.
# The second pass (SDF_PASS = loops) disconnects the latches' enable, which opens every such
# loop, and turns the reset arcs on; scripts/icarus_sdf.py takes the missing arcs from it.
set loops_pass [expr {$::env(SDF_PASS) == "loops"}]
if { $loops_pass } {
  set sta_preset_clear_arcs_enabled 1
}

read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(CORNER_LIB)
read_verilog build/sequencer.v
link_design sequencer

if { $loops_pass } {
  foreach pin [get_pins -of_objects [get_nets latch_open] -filter "direction == input"] {
    disconnect_pin latch_open $pin
  }
}

set ::wakram_delays_only 1
read_sdc flow/sequencer.sdc
write_sdf -no_timestamp -no_version -divider / -digits 4 $::env(SDF_FILE)
