# Cell delays of the synthesised netlist at one corner, for the Icarus bench. There is no
# placement, so the loads are the pins' and the constraints' own.
read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_liberty $::env(CORNER_LIB)
read_verilog build/sequencer.v
link_design sequencer
read_sdc flow/sequencer.sdc
write_sdf -no_timestamp -no_version -divider / -digits 4 $::env(SDF_FILE)
