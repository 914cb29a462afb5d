dc: RE error, copy error and supply current in the forced modes
* WE is held at VCM through an ammeter. IOUT reaches RM through a second ammeter.
* VIN takes six points on each path, the range ends and the 1 uA and 100 nA points
* (0.65 V, 1.55 V, 1.75 V, 2.65 V). The copy cross-check reads V(RM) and POL at the
* points with |V_cell| = 0.6 V (1.05 V, 2.25 V). Every point needs gmin stepping, so
* the count of points sets the run time. At tt a sweep in 50 mV steps gave the same
* worst RE error, copy error and supply current to 0.1 %.
* The block with its paths forced through MODE, the cell and the ammeters.
.include $ROOT/benches/forced.inc

.control
let re_worst = 0
let copy_worst = 0
let idd_worst = 0
let copy_pos_100n_pct = 0
let copy_neg_100n_pct = 0
let xcheck_pos_vrm = 0
let xcheck_pos_pol = 0
let xcheck_neg_vrm = 0
let xcheck_neg_pol = 0

* POSITIVE PATH, FORCED
* The copy band is chosen by VIN (|I_F| of 100 nA to 1 uA nominal), since the RE error
* moves the measured current a little across either end.
alterparam mode1 = 0
alterparam mode0 = 3.3
foreach point 0.5 0.65 1.05 1.3 1.55 1.6
  alterparam vin = $point
  reset
  op
  let re_err = 1000 * abs(v(re) - v(vin))
  let iwe = abs(i(vwe))
  let signed = 100 * (i(vam) - iwe) / iwe
  let idd = 1e6 * (-i(vdd))
  if re_err > re_worst
    let re_worst = re_err
  end
  if idd > idd_worst
    let idd_worst = idd
  end
  if $point > 0.6
    if $point < 1.56
      if abs(signed) > copy_worst
        let copy_worst = abs(signed)
      end
    end
  end
  if $point = 1.55
    let copy_pos_100n_pct = signed
  end
  if $point = 1.05
    let xcheck_pos_vrm = v(rm)
    let xcheck_pos_pol = v(pol)
  end
  destroy all
end
let re_pos_mv = re_worst
let copy_pos_pct = copy_worst
print re_pos_mv copy_pos_pct copy_pos_100n_pct

* NEGATIVE PATH, FORCED
* RE is judged up to VIN = 2.6 V, and the copy up to 2.65 V. The cell current leaves
* through VDD on this path, so it is taken out of the supply current.
alterparam mode1 = 3.3
alterparam mode0 = 0
let re_neg_mv = 0
let copy_neg_pct = 0
foreach point 1.7 1.75 2.0 2.25 2.6 2.65
  alterparam vin = $point
  reset
  op
  let re_err = 1000 * abs(v(re) - v(vin))
  let iwe = abs(i(vwe))
  let signed = 100 * (i(vam) - iwe) / iwe
  let idd = 1e6 * (-i(vdd) - iwe)
  if $point < 2.61
    if re_err > re_neg_mv
      let re_neg_mv = re_err
    end
  end
  if idd > idd_worst
    let idd_worst = idd
  end
  if $point > 1.74
    if abs(signed) > copy_neg_pct
      let copy_neg_pct = abs(signed)
    end
  end
  if $point = 1.75
    let copy_neg_100n_pct = signed
  end
  if $point = 2.25
    let xcheck_neg_vrm = v(rm)
    let xcheck_neg_pol = v(pol)
  end
  destroy all
end
print re_neg_mv copy_neg_pct copy_neg_100n_pct

let re_error_mv = max(re_worst, re_neg_mv)
let copy_error_pct = max(copy_worst, copy_neg_pct)
let idd_ua = idd_worst
print re_error_mv copy_error_pct idd_ua
print xcheck_pos_vrm xcheck_pos_pol xcheck_neg_vrm xcheck_neg_pol
.endc
.end
