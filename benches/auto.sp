auto: RE and copy error in auto mode at VIN = 0.65 V and 2.65 V
* The operating point is taken in the forced mode of VIN's polarity, which presets RE and
* CE. At 1 us RSTN is released and MODE turns to auto, so both paths are off until the
* filter has taken four samples. CLK runs at 20 kHz, inside the specified range, to keep
* the run short, with 0.2 ns edges typed out as in the select bench. The errors are read 1.5 ms
* later, as the dc bench reads them.
.include $ROOT/tests/cases/glucose_cell.spice
.param vin = 0.65 forced1 = 0 forced0 = 1
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd / 2}
Vwe cm we 0
Xcell ce re we glucose_cell
Vin vin 0 {vin}
Vmode1 mode1 0 pwl(0 {vdd * forced1} 1u {vdd * forced1} 1.01u 0)
Vmode0 mode0 0 pwl(0 {vdd * forced0} 1u {vdd * forced0} 1.01u 0)
* Typed out by python3 benches/clock.py 5e-5 30.
Vclk clk 0 pwl(0 0 2.5e-05 0 2.50002e-05 {vdd} 5e-05 {vdd} 5.00002e-05 0 7.5e-05 0 7.50002e-05 {vdd} 0.0001 {vdd}
+ 0.0001000002 0 0.000125 0 0.0001250002 {vdd} 0.00015 {vdd} 0.0001500002 0 0.000175 0 0.0001750002 {vdd} 0.0002 {vdd}
+ 0.0002000002 0 0.000225 0 0.0002250002 {vdd} 0.00025 {vdd} 0.0002500002 0 0.000275 0 0.0002750002 {vdd} 0.0003 {vdd}
+ 0.0003000002 0 0.000325 0 0.0003250002 {vdd} 0.00035 {vdd} 0.0003500002 0 0.000375 0 0.0003750002 {vdd} 0.0004 {vdd}
+ 0.0004000002 0 0.000425 0 0.0004250002 {vdd} 0.00045 {vdd} 0.0004500002 0 0.000475 0 0.0004750002 {vdd} 0.0005 {vdd}
+ 0.0005000002 0 0.000525 0 0.0005250002 {vdd} 0.00055 {vdd} 0.0005500002 0 0.000575 0 0.0005750002 {vdd} 0.0006 {vdd}
+ 0.0006000002 0 0.000625 0 0.0006250002 {vdd} 0.00065 {vdd} 0.0006500002 0 0.000675 0 0.0006750002 {vdd} 0.0007 {vdd}
+ 0.0007000002 0 0.000725 0 0.0007250002 {vdd} 0.00075 {vdd} 0.0007500002 0 0.000775 0 0.0007750002 {vdd} 0.0008 {vdd}
+ 0.0008000002 0 0.000825 0 0.0008250002 {vdd} 0.00085 {vdd} 0.0008500002 0 0.000875 0 0.0008750002 {vdd} 0.0009 {vdd}
+ 0.0009000002 0 0.000925 0 0.0009250002 {vdd} 0.00095 {vdd} 0.0009500002 0 0.000975 0 0.0009750002 {vdd} 0.001 {vdd}
+ 0.0010000002 0 0.001025 0 0.0010250002 {vdd} 0.00105 {vdd} 0.0010500002 0 0.001075 0 0.0010750002 {vdd} 0.0011 {vdd}
+ 0.0011000002 0 0.001125 0 0.0011250002 {vdd} 0.00115 {vdd} 0.0011500002 0 0.001175 0 0.0011750002 {vdd} 0.0012 {vdd}
+ 0.0012000002 0 0.001225 0 0.0012250002 {vdd} 0.00125 {vdd} 0.0012500002 0 0.001275 0 0.0012750002 {vdd} 0.0013 {vdd}
+ 0.0013000002 0 0.001325 0 0.0013250002 {vdd} 0.00135 {vdd} 0.0013500002 0 0.001375 0 0.0013750002 {vdd} 0.0014 {vdd}
+ 0.0014000002 0 0.001425 0 0.0014250002 {vdd} 0.00145 {vdd} 0.0014500002 0 0.001475 0 0.0014750002 {vdd} 0.0015 {vdd}
+ 0.0015000002 0)
Vrstn rstn 0 pwl(0 0 1u 0 1.01u {vdd})
Xdut vdd 0 vin cm re ce iout rm pol mode1 mode0 clk rstn potentiostat
Vam iout rm 0

.control
let re_worst = 0
let copy_worst = 0
foreach point 0.65 2.65
  alterparam vin = $point
  if $point < 1.65
    alterparam forced1 = 0
    alterparam forced0 = 1
  else
    alterparam forced1 = 1
    alterparam forced0 = 0
  end
  reset
  tran 1u 1.5m 0 5u
  let last = length(time) - 1
  let re_err = abs(v(re) - v(vin))
  let iwe = abs(i(vwe))
  let icopy = i(vam)
  let copy_err = 100 * abs(icopy[last] - iwe[last]) / iwe[last]
  let re_mv = 1000 * re_err[last]
  echo "point $point re_mv $&re_mv copy_pct $&copy_err"
  if re_mv > re_worst
    let re_worst = re_mv
  end
  if copy_err > copy_worst
    let copy_worst = copy_err
  end
  destroy all
end
let re_error_mv = re_worst
let copy_error_pct = copy_worst
print re_error_mv copy_error_pct
.endc
.end
