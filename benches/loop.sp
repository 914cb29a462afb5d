loop: phase and gain margin of the RE loop with the cell attached
* A voltage is injected between the cell's RE node and the block's RE pin. The pin is
* an OTA gate, so one injection gives the loop gain.
.include $ROOT/tests/cases/glucose_cell.spice
.param vin = 1.0 mode1 = 0 mode0 = 0
Vdd vdd 0 {vdd}
Vcm we 0 {vdd / 2}
Xcell ce rec we glucose_cell
Vinj re rec dc 0 ac 1
Vin vin 0 {vin}
Vmode1 mode1 0 {mode1}
Vmode0 mode0 0 {mode0}
* RSTN is held low, which clears the filter's flip-flops. In the forced modes they select
* nothing, and a cleared latch cannot rest in a metastable operating point, where the
* gates it drives would draw crowbar current.
Vclk clk 0 0
Vrstn rstn 0 0
Xdut vdd 0 vin we re ce iout rm pol mode1 mode0 clk rstn potentiostat
Vam iout rm 0

.control
let pm_worst = 1000
let gm_worst = 1000

* POSITIVE PATH, FORCED
* VIN for |I_F| of 50 nA, 100 nA, 300 nA, 1 uA and 1.15 uA
alterparam mode1 = 0
alterparam mode0 = 3.3
foreach point 1.60 1.55 1.35 0.65 0.50
  alterparam vin = $point
  reset
  ac dec 20 0.01 100meg
  let loop_gain = -v(rec) / v(re)
  let tdb = db(loop_gain)
  let tph = 180 / pi * cph(loop_gain)
  meas ac fc when tdb = 0 fall = 1
  meas ac phase_fc find tph at = fc
  let pm = 180 + phase_fc
  * Gain margin at the first -180 deg crossing; where the phase never gets there,
  * the loss at the top of the sweep is a lower bound.
  let below = tph le -180
  let masked = below * tdb - (1 - below) * 1000
  let reached = vecmax(below)
  let gm = reached * (-vecmax(masked)) + (1 - reached) * (-tdb[length(tdb) - 1])
  echo "point $point pm $&pm gm $&gm fc $&fc"
  if pm < pm_worst
    let pm_worst = pm
  end
  if gm < gm_worst
    let gm_worst = gm
  end
end

* NEGATIVE PATH, FORCED
alterparam mode1 = 3.3
alterparam mode0 = 0
foreach point 1.70 1.75 1.95 2.65 2.80
  alterparam vin = $point
  reset
  ac dec 20 0.01 100meg
  let loop_gain = -v(rec) / v(re)
  let tdb = db(loop_gain)
  let tph = 180 / pi * cph(loop_gain)
  meas ac fc when tdb = 0 fall = 1
  meas ac phase_fc find tph at = fc
  let pm = 180 + phase_fc
  * Gain margin at the first -180 deg crossing; where the phase never gets there,
  * the loss at the top of the sweep is a lower bound.
  let below = tph le -180
  let masked = below * tdb - (1 - below) * 1000
  let reached = vecmax(below)
  let gm = reached * (-vecmax(masked)) + (1 - reached) * (-tdb[length(tdb) - 1])
  echo "point $point pm $&pm gm $&gm fc $&fc"
  if pm < pm_worst
    let pm_worst = pm
  end
  if gm < gm_worst
    let gm_worst = gm
  end
end

let pm_deg = pm_worst
let gm_db = gm_worst
print pm_deg gm_db
.endc
.end
