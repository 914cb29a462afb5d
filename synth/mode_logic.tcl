yosys -import

set liberty $::env(LIMPA_LIB)
set out $::env(LIMPA_OUT)

read_liberty -lib $liberty
read_verilog -sv rtl/mode_logic.v
synth -top mode_logic -flatten

# MAPPING
# The library has one flip-flop, cleared by RN, so flops that reset to 1 are turned
# into it with inverters. ABC's default &nf mapper fails on a library with no buffer,
# so the older map command is used.
dfflegalize -cell {$_DFF_PN0_} 01
dfflibmap -liberty $liberty
abc -liberty $liberty -script {+strash;dc2;map,-a;topo}
opt_clean

stat -liberty $liberty
check -assert
write_json $out
