copy: copy error at 100 nA on both paths, for the mismatch rows at the cold corners
* The copy error is largest at 100 nA, the bottom of the band, where g_m/I_D of the
* mirrors is highest (see the dc bench, which sweeps the band). Two points keep the 60
* mismatch runs of the cold corners short.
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

.control
let copy_pos_100n_pct = 0
let copy_neg_100n_pct = 0
alterparam mode1 = 0
alterparam mode0 = 3.3
alterparam vin = 1.55
reset
op
let iwe = abs(i(vwe))
let copy_pos_100n_pct = 100 * (i(vam) - iwe) / iwe
destroy all

alterparam mode1 = 3.3
alterparam mode0 = 0
alterparam vin = 1.75
reset
op
let iwe = abs(i(vwe))
let copy_neg_100n_pct = 100 * (i(vam) - iwe) / iwe
destroy all

let copy_error_pct = max(abs(copy_pos_100n_pct), abs(copy_neg_100n_pct))
print copy_pos_100n_pct copy_neg_100n_pct copy_error_pct
.endc
.end
