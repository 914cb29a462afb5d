comparator: trip points, hysteresis, delay, release order and supply current

.param vcm = {vdd / 2}
.param ib = 1u

* IB is fed from VDD, so i(Vdd) includes it. Every source holds its DC value at the
* start of a transient, because ngspice takes the DC value for the initial point.
Vdd vdd 0 {vdd}
Vcm cm 0 {vcm}
Vin in 0 dc {vcm - 0.04} pwl(0 {vcm - 0.04} 20u {vcm - 0.04} 4.02m {vcm + 0.04} 4.04m {vcm + 0.04} 8.04m {vcm - 0.04})
Vpd pd 0 dc 0 pwl(0 0 1 0)
Iib vdd ib dc {ib} pwl(0 {ib} 1 {ib})
Xdut in cm ib pd cmp ready vdd 0 comparator
Ccmp cmp 0 10f
Cready ready 0 10f

.control
op
let half = v(vdd) / 2
let common = v(cm)
let supply = v(vdd)
let bias = @iib[dc]
set half = "$&half"
set common = "$&common"
set supply = "$&supply"
set bias = "$&bias"
destroy all

* TRIP POINTS
* VIN is ramped at 20 uV/us each way, which puts each trip about 0.08 mV outward of
* its static value. A .dc sweep is not used, because inside the hysteresis band ngspice
* falls back on gmin stepping at each point and lands on either branch.
tran 1u 8.06m 0 2u
meas tran up_v find v(in) when v(cmp) = $half fall = 1
meas tran down_v find v(in) when v(cmp) = $half rise = 1
let trip_up_mv = 1000 * (up_v - $common)
let trip_down_mv = 1000 * (down_v - $common)
let offset_mv = (trip_up_mv + trip_down_mv) / 2
let hysteresis_mv = trip_up_mv - trip_down_mv
let trip_worst_mv = abs(trip_up_mv)
if abs(trip_down_mv) > trip_worst_mv
  let trip_worst_mv = abs(trip_down_mv)
end
set trips = ( $&trip_up_mv $&trip_down_mv $&offset_mv $&hysteresis_mv $&trip_worst_mv )
destroy all

* DELAY
* Steps of 60 mV through VCM, up at 5 us and down at 20 us.
let level = $common - 0.03
set low = "$&level"
let level = $common + 0.03
set high = "$&level"
alter vin dc = $low
alter @vin[pwl] = [ 0 $low 5u $low 5.01u $high 20u $high 20.01u $low ]
tran 10n 35u 0 20n
meas tran fall_at when v(cmp) = $half fall = 1 td = 5u
meas tran rise_at when v(cmp) = $half rise = 1 td = 20u
let delay_up_us = 1e6 * (fall_at - 5u)
let delay_down_us = 1e6 * (rise_at - 20u)
let delay_us = delay_up_us
if delay_down_us > delay_us
  let delay_us = delay_down_us
end
print delay_up_us delay_down_us
set delays = ( $&delay_up_us $&delay_down_us $&delay_us )
destroy all

* RELEASE FROM POWER-DOWN
* PD falls at 5 us while IB steps up in 10 ns or ramps over 20 us, with VIN at
* VCM -/+ 100 mV and -/+ 30 mV.
* The margin runs from the last instant CMP is wrong (or the release, if it never is)
* to the first rise of READY. A READY that never rises or ends low gives -1000.
alter vpd dc = $supply
alter @vpd[pwl] = [ 0 $supply 5u $supply 5.01u 0 ]
alter iib dc = 0
set margins = ( )
foreach ramp_end 5.01u 25u
  alter @iib[pwl] = [ 0 0 5u 0 $ramp_end $bias ]
  foreach offset -0.1 -0.03 0.03 0.1
    let level = $common + $offset
    set level = "$&level"
    alter vin dc = $level
    alter @vin[pwl] = [ 0 $level 1 $level ]
    tran 10n 45u 0 50n
    if $offset < 0
      let wrong = v(cmp) lt $half
    else
      let wrong = v(cmp) gt $half
    end
    let valid_at = vecmax(time * wrong)
    if valid_at < 5u
      let valid_at = 5u
    end
    let high = v(ready) gt $half
    let last = length(time) - 1
    let ready_at = vecmin(time * high + 1 * (1 - high))
    let margin_us = 1e6 * (ready_at - valid_at)
    if high[last] = 0
      let margin_us = -1000
    end
    let valid_us = 1e6 * (valid_at - 5u)
    let ready_us = 1e6 * (ready_at - 5u)
    print valid_us ready_us margin_us
    set margins = ( $margins $&margin_us )
    destroy all
  end
end
let ready_margin_us = 1e9
foreach value $margins
  if $value < ready_margin_us
    let ready_margin_us = $value
  end
end
set ready_margin = "$&ready_margin_us"

* SUPPLY CURRENT AND FAR INPUTS
* VIN is swept in 25 mV steps from each end of its range to 50 mV short of VCM,
* because a sweep cannot follow the hysteresis near VCM.
alter vpd dc = 0
alter iib dc = $bias
set wrong_far = 0
set idd_most = 0
foreach side 1 2
  if $side = 1
    let level = $common - 0.05
    dc vin 0.5 $&level 25m
    let wrong = v(cmp) lt $half
  else
    let level = $common + 0.05
    dc vin 2.65 $&level -25m
    let wrong = v(cmp) gt $half
  end
  let count = $wrong_far + mean(wrong) * length(wrong)
  set wrong_far = "$&count"
  let idd = vecmax(-1e6 * i(vdd))
  if idd > $idd_most
    set idd_most = "$&idd"
  end
  destroy all
end

* POWER-DOWN
alter vpd dc = $supply
alter iib dc = 0
alter vin dc = $common
op
let idd_pd_na = -1e9 * i(vdd)
let pd_cmp = v(cmp)
let pd_ready = v(ready)
print pd_cmp pd_ready
set idd_pd = "$&idd_pd_na"
destroy all

* READY THRESHOLD
* IB at which READY falls, swept down from the working point, and wrong decisions at
* VCM -/+ 30 mV with that IB.
alter vpd dc = 0
let level = $common - 0.1
alter vin dc = $&level
dc iib $bias 0.1u -20n
meas dc threshold_a when v(ready) = $half fall = 1
let ready_threshold_ua = 1e6 * threshold_a
print ready_threshold_ua
set threshold = "$&threshold_a"
destroy all
set wrong_ready = 0
alter iib dc = $threshold
foreach offset -0.03 0.03
  let level = $common + $offset
  alter vin dc = $&level
  op
  let level_cmp = v(cmp)
  if $offset < 0
    let miss = level_cmp lt $half
  else
    let miss = level_cmp gt $half
  end
  let count = $wrong_ready + miss
  set wrong_ready = "$&count"
  destroy all
end

* SUMMARY
let trip_up_mv = $trips[1]
let trip_down_mv = $trips[2]
let offset_mv = $trips[3]
let hysteresis_mv = $trips[4]
let trip_worst_mv = $trips[5]
let delay_us = $delays[3]
let ready_margin_us = $ready_margin
let idd_ua = $idd_most
let idd_pd_na = $idd_pd
let wrong_far = $wrong_far
let wrong_at_ready = $wrong_ready
print trip_up_mv trip_down_mv offset_mv hysteresis_mv trip_worst_mv delay_us
print ready_margin_us idd_ua idd_pd_na wrong_far wrong_at_ready
.endc
.end
