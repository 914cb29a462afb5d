gate_switch: pass-gate resistance and the clamp of the driver gate that is off
* The enabled gate gives 1 uA to a test source while OTA is swept over both drivers'
* gate ranges, and the resistance is the drop over that current. The gate that is off is
* pulled 1 uA away from its rail, which bounds what gate leakage and coupling can move it.

Vdd vdd 0 {vdd}
Vota ota 0 1.0
Venp enp 0 {vdd}
Venn enn 0 0
Xdut ota enp enn gn gp vdd 0 gate_switch
Ign gn 0 1u
Igp gp 0 1u

.control
let ron_pos = 0
let ron_neg = 0
let off_pos = 0
let off_neg = 0

* POSITIVE PATH
dc vota 0.3 3.0 0.05
let ron_pos = vecmax((v(ota) - v(gn)) / 1u)
let off_pos = vecmax(v(vdd) - v(gp))
let supply = v(vdd)[0]
set supply = "$&supply"
destroy all

* NEGATIVE PATH
alter venp dc = 0
alter venn dc = $supply
alter ign dc = -1u
dc vota 0.3 3.0 0.05
let ron_neg = vecmax((v(ota) - v(gp)) / 1u)
let off_neg = vecmax(v(gn))
destroy all

let ron_kohm = 1e-3 * max(ron_pos, ron_neg)
let off_mv = 1000 * max(off_pos, off_neg)
print ron_pos ron_neg off_pos off_neg
print ron_kohm off_mv
.endc
.end
