# The clock reaches three pins (the start latch, busy_gate and the input latches' enable
# gate), as in the netlist that the macro simulates, so no tree is built on it. Left to build
# one, the tree builder traced the clock through busy_gate into the access logic, and with
# clk alone it stopped with a segmentation fault while balancing latency.
set_cts_config -skip_nets clk
