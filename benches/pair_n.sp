pair_n: input offset and transconductance

* Hold the drains 1.35 V below the supply, about 1.0 V above S at tt, so that both
* devices stay saturated at every corner.

.param vcm = 2.0
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vid id 0 0
Einp inp cm id 0 0.5
Einn inn cm id 0 -0.5
Itail s 0 20u
Vda vdd da 1.35
Vdb vdd db 1.35
Xdut inp inn da db s 0 pair_n

.control
dc vid -50m 50m 0.1m
let ida = i(vda)
let idb = i(vdb)
let idiff = ida - idb

* BALANCE POINT
meas dc balance_v when idiff = 0
let offset_mv = 1000 * balance_v
print offset_mv

* SLOPE AT BALANCE
let low_v = balance_v - 1m
let high_v = balance_v + 1m
meas dc idiff_low find idiff at = low_v
meas dc idiff_high find idiff at = high_v
meas dc id_balance find ida at = balance_v
let gm_us = 1e6 * (idiff_high - idiff_low) / 2m
let gmid = 1e-6 * gm_us / id_balance
print gm_us
print gmid
.endc
.end
