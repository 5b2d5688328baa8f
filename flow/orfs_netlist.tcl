yosys -import

# The flow places exactly the netlist that the macro simulates, so it skips its own
# synthesis and only gets tie cells and split buses here.
read_liberty -lib $::env(LIBERTY)
read_verilog build/sequencer.v
hierarchy -check -top sequencer

splitnets
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
check -assert

write_verilog -noattr -nohex -nodec build/flow/sequencer.v
