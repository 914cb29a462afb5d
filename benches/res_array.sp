res_array: ratio of the matched halves

Vdd vdd 0 {vdd}
Xdut vdd a2 vdd b2 0 res_array
Vsa a2 0 0
Vsb b2 0 0

.control
op
let resistance_a = v(vdd) / i(vsa)
let resistance_b = v(vdd) / i(vsb)
let ratio_error_pct = 100 * (resistance_a / resistance_b - 1)
let half_kohm = resistance_a / 1000
print ratio_error_pct
print half_kohm
.endc
.end
