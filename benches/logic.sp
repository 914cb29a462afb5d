logic: the mode logic's transistors against its RTL on the Icarus test vectors

* STIMULUS AND EXPECTED OUTPUTS
* make netlist runs tests/mode_logic_tb.v on the RTL and writes every change of its
* inputs and outputs. The inputs drive the transistor netlist through 0.2 ns edges, and
* the RTL's outputs come back as the expected levels expect_*.
.include "$ROOT/build/logic/stimulus.inc"

Vdd vdd 0 {vdd}
Xdut cmp mode1 mode0 clk rst_n bias_ok en_pos en_neg pd vdd 0 mode_logic

* The enables drive the gate switch and the OTA's steering, about 20 fF each.
Cpos en_pos 0 20f
Cneg en_neg 0 20f
Cpd pd 0 20f

* The outputs are sampled 100 ns before each rising CLK edge, as the testbench reads
* them.
.tran 1u 639.4u 0.4u

.control
run
linearize v(vdd) v(en_pos) v(en_neg) v(pd) v(expect_en_pos) v(expect_en_neg) v(expect_pd)
let half = v(vdd) / 2
let wrong = (v(en_pos) gt half) ne (v(expect_en_pos) gt 0.5)
let wrong = wrong + ((v(en_neg) gt half) ne (v(expect_en_neg) gt 0.5))
let wrong = wrong + ((v(pd) gt half) ne (v(expect_pd) gt 0.5))
let samples = length(wrong)
let mismatches = mean(wrong) * samples
print samples mismatches
.endc
.end
