pd: supply current in power-down, and the loop after leaving it
* The cell stays attached with WE at VCM. In power-down CE is left floating, so RE sits
* at VCM. MODE then changes to force positive with VIN at 1.2 V (about 450 nA), and RE
* must follow VIN. The error is read 30 ms after the release.
.include $ROOT/tests/cases/glucose_cell.spice
.param mode = 1
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd / 2}
Vwe cm we 0
Xcell ce re we glucose_cell
Vin vin 0 1.2
Vmode1 mode1 0 pwl(0 {vdd * mode} 100u {vdd * mode} 100.01u 0)
Vmode0 mode0 0 {vdd * mode}
Vclk clk 0 0
Vrstn rstn 0 {vdd}
Xdut vdd 0 vin cm re ce iout rm pol mode1 mode0 clk rstn potentiostat
Vam iout rm 0

.control
* POWER-DOWN
op
let idd_na = -1e9 * i(vdd)
let ce_leak_na = 1e9 * i(vwe)
print idd_na ce_leak_na

* RELEASE
* The reference restarts through its start-up device, and the loop then pulls RE from
* VCM to VIN through the cell. The driver's cascode limits the current to about 15 uA, so
* RE slews at about 40 V/s across C_W and needs some 10 ms.
tran 10u 30.1m 0 20u
let last = length(time) - 1
let re_error = abs(v(re) - v(vin))
let release_re_mv = 1000 * re_error[last]
meas tran settle_at when v(re) = 1.21 fall = 1
let release_settle_us = 1e6 * (settle_at - 100u)
print release_re_mv release_settle_us
.endc
.end
