yosys -import

set liberty $::env(LIBERTY)
set top sequencer

# READ
read_liberty -lib $liberty
read_slang rtl/sequencer.sv --top $top
hierarchy -check -top $top

# SYNTHESIS
synth -top $top -flatten
dfflibmap -liberty $liberty
opt_clean
abc -liberty $liberty
opt_clean
check -assert -noinit
stat -liberty $liberty

# OUTPUT
write_verilog -noattr build/$top.v
write_json build/$top.json
