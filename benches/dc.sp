dc: RE error, copy error and supply current in the forced modes
* WE is held at VCM through an ammeter. IOUT reaches RM through a second ammeter.
* VIN moves in 50 mV steps, which land on the 1 uA and 100 nA points (0.65 V, 1.55 V,
* 1.75 V, 2.65 V). At ss_cold 10 mV steps took five times longer and moved the worst
* copy error by 0.011 % and the worst RE error by less than 1 uV.
.include $ROOT/tests/cases/glucose_cell.spice
.param vin = 1.0 enp = 0 enn = 0
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd / 2}
Vwe cm we 0
Xcell ce re we glucose_cell
Vin vin 0 {vin}
Venp enp 0 {enp}
Venn enn 0 {enn}
Vpd pd 0 0
Xdut vin re ce iout rm enp enn pd vdd 0 potentiostat_core
Vam iout rm 0

.control
let re_worst = 0
let copy_worst = 0
let idd_worst = 0

* POSITIVE PATH
alterparam enp = 3.3
alterparam enn = 0
reset
dc vin 0.5 1.6 0.05
let re_err = abs(v(re) - v(vin))
let re_worst = vecmax(re_err)
let iwe = abs(i(vwe))
let icopy = i(vam)
* The copy band is chosen by VIN (|I_F| of 100 nA to 1 uA nominal), since the RE error
* moves the measured current a little across either end.
let band = (v(vin) ge 0.6499) * (v(vin) le 1.5501)
let copy_err = band * 100 * abs(icopy - iwe) / iwe
let copy_worst = vecmax(copy_err)
let idd = -i(vdd)
let idd_worst = vecmax(idd)
let re_pos_mv = 1000 * re_worst
let copy_pos_pct = copy_worst
* signed copy error at 100 nA (VIN = 1.55 V)
let signed = 100 * (icopy - iwe) / iwe
let copy_pos_100n_pct = signed[21]
print re_pos_mv copy_pos_pct copy_pos_100n_pct

* NEGATIVE PATH
alterparam enp = 0
alterparam enn = 3.3
reset
dc vin 1.7 2.65 0.05
let in_range = v(vin) le 2.6000001
let re_err = in_range * abs(v(re) - v(vin))
let iwe = abs(i(vwe))
let icopy = i(vam)
let band = (v(vin) ge 1.7499) * (v(vin) le 2.6501)
let copy_err = band * 100 * abs(icopy - iwe) / iwe
let idd = -i(vdd) - iwe
let re_neg_mv = 1000 * vecmax(re_err)
let copy_neg_pct = vecmax(copy_err)
* signed copy error at 100 nA (VIN = 1.75 V)
let signed = 100 * (icopy - iwe) / iwe
let copy_neg_100n_pct = signed[1]
print re_neg_mv copy_neg_pct copy_neg_100n_pct

let re_error_mv = 1000 * max(re_worst, vecmax(re_err))
let copy_error_pct = max(copy_worst, vecmax(copy_err))
let idd_ua = 1e6 * max(idd_worst, vecmax(idd))
print re_error_mv copy_error_pct idd_ua
.endc
.end
