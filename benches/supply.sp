supply: RE error and copy error in the forced modes at the ends of the supply range
* The rows set VDD. VCM is VDD/2, and VIN is placed 0.1 V, 0.3 V and 0.5 V to either side
* of it, so the cell current runs from 100 nA to 500 nA in each path. MODE is driven to
* VDD.
.include $ROOT/benches/forced.inc

.control
let re_worst = 0
let copy_worst = 0
let supply = @vdd[dc]
set supply = "$&supply"

foreach side 1 -1
  if $side = 1
    alterparam mode1 = 0
    alterparam mode0 = $supply
  else
    alterparam mode1 = $supply
    alterparam mode0 = 0
  end
  foreach cell 0.1 0.3 0.5
    let level = $supply / 2 - $side * $cell
    set level = "$&level"
    alterparam vin = $level
    reset
    op
    let re_err = 1000 * abs(v(re) - v(vin))
    let iwe = abs(i(vwe))
    let copy_err = 100 * abs(i(vam) - iwe) / iwe
    echo "side $side cell $cell vin $level re_mv $&re_err copy_pct $&copy_err"
    if re_err > re_worst
      let re_worst = re_err
    end
    if copy_err > copy_worst
      let copy_worst = copy_err
    end
    destroy all
  end
end

let re_error_mv = re_worst
let copy_error_pct = copy_worst
print re_error_mv copy_error_pct
.endc
.end
