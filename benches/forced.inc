.include $ROOT/tests/cases/glucose_cell.spice
.param vin = 1.0 mode1 = 0 mode0 = 0
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd / 2}
Vwe cm we 0
Xcell ce re we glucose_cell
Vin vin 0 {vin}
Vmode1 mode1 0 {mode1}
Vmode0 mode0 0 {mode0}
* RSTN is held low, which clears the filter's flip-flops. In the forced modes they select
* nothing, and a cleared latch cannot rest in a metastable operating point, where the
* gates it drives would draw crowbar current.
Vclk clk 0 0
Vrstn rstn 0 0
Xdut vdd 0 vin cm re ce iout rm pol mode1 mode0 clk rstn potentiostat
Vam iout rm 0
