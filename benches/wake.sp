wake: leaving power-down in auto mode, in both polarities
* CLK runs at 1 MHz with 0.2 ns edges typed out as PWL corners, as in the select bench. POL and the path enables
* are sampled 100 ns before each rising CLK edge.
*
*   0 - 10 us    power-down, V_cell -100 mV
*  10 - 30 us    auto, V_cell -100 mV                 wake, negative
*  30 - 40 us    power-down, V_cell +100 mV
*  40 - 60 us    auto, V_cell +100 mV                 wake, positive
*
* Out of power-down a sample is wrong where the opposite path is enabled, or any path is
* enabled while the comparator's READY is low. In power-down it is wrong where any path
* is enabled.
.include $ROOT/tests/cases/glucose_cell.spice

* SUPPLIES AND CELL
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd / 2}
Vwe cm we 0
Xcell ce re we glucose_cell
Vam iout rm 0

* VIN
Vin vin cm pwl(0 0.1 30u 0.1 30.002u -0.1)

* CONTROL
* Typed out by python3 benches/clock.py 1e-6 59.
Vclk clk 0 pwl(0 0 5e-07 0 5.002e-07 {vdd} 1e-06 {vdd} 1.0002e-06 0 1.5e-06 0 1.5002e-06 {vdd} 2e-06 {vdd}
+ 2.0002e-06 0 2.5e-06 0 2.5002e-06 {vdd} 3e-06 {vdd} 3.0002e-06 0 3.5e-06 0 3.5002e-06 {vdd} 4e-06 {vdd}
+ 4.0002e-06 0 4.5e-06 0 4.5002e-06 {vdd} 5e-06 {vdd} 5.0002e-06 0 5.5e-06 0 5.5002e-06 {vdd} 6e-06 {vdd}
+ 6.0002e-06 0 6.5e-06 0 6.5002e-06 {vdd} 7e-06 {vdd} 7.0002e-06 0 7.5e-06 0 7.5002e-06 {vdd} 8e-06 {vdd}
+ 8.0002e-06 0 8.5e-06 0 8.5002e-06 {vdd} 9e-06 {vdd} 9.0002e-06 0 9.5e-06 0 9.5002e-06 {vdd} 1e-05 {vdd}
+ 1.00002e-05 0 1.05e-05 0 1.05002e-05 {vdd} 1.1e-05 {vdd} 1.10002e-05 0 1.15e-05 0 1.15002e-05 {vdd} 1.2e-05 {vdd}
+ 1.20002e-05 0 1.25e-05 0 1.25002e-05 {vdd} 1.3e-05 {vdd} 1.30002e-05 0 1.35e-05 0 1.35002e-05 {vdd} 1.4e-05 {vdd}
+ 1.40002e-05 0 1.45e-05 0 1.45002e-05 {vdd} 1.5e-05 {vdd} 1.50002e-05 0 1.55e-05 0 1.55002e-05 {vdd} 1.6e-05 {vdd}
+ 1.60002e-05 0 1.65e-05 0 1.65002e-05 {vdd} 1.7e-05 {vdd} 1.70002e-05 0 1.75e-05 0 1.75002e-05 {vdd} 1.8e-05 {vdd}
+ 1.80002e-05 0 1.85e-05 0 1.85002e-05 {vdd} 1.9e-05 {vdd} 1.90002e-05 0 1.95e-05 0 1.95002e-05 {vdd} 2e-05 {vdd}
+ 2.00002e-05 0 2.05e-05 0 2.05002e-05 {vdd} 2.1e-05 {vdd} 2.10002e-05 0 2.15e-05 0 2.15002e-05 {vdd} 2.2e-05 {vdd}
+ 2.20002e-05 0 2.25e-05 0 2.25002e-05 {vdd} 2.3e-05 {vdd} 2.30002e-05 0 2.35e-05 0 2.35002e-05 {vdd} 2.4e-05 {vdd}
+ 2.40002e-05 0 2.45e-05 0 2.45002e-05 {vdd} 2.5e-05 {vdd} 2.50002e-05 0 2.55e-05 0 2.55002e-05 {vdd} 2.6e-05 {vdd}
+ 2.60002e-05 0 2.65e-05 0 2.65002e-05 {vdd} 2.7e-05 {vdd} 2.70002e-05 0 2.75e-05 0 2.75002e-05 {vdd} 2.8e-05 {vdd}
+ 2.80002e-05 0 2.85e-05 0 2.85002e-05 {vdd} 2.9e-05 {vdd} 2.90002e-05 0 2.95e-05 0 2.95002e-05 {vdd} 3e-05 {vdd}
+ 3.00002e-05 0 3.05e-05 0 3.05002e-05 {vdd} 3.1e-05 {vdd} 3.10002e-05 0 3.15e-05 0 3.15002e-05 {vdd} 3.2e-05 {vdd}
+ 3.20002e-05 0 3.25e-05 0 3.25002e-05 {vdd} 3.3e-05 {vdd} 3.30002e-05 0 3.35e-05 0 3.35002e-05 {vdd} 3.4e-05 {vdd}
+ 3.40002e-05 0 3.45e-05 0 3.45002e-05 {vdd} 3.5e-05 {vdd} 3.50002e-05 0 3.55e-05 0 3.55002e-05 {vdd} 3.6e-05 {vdd}
+ 3.60002e-05 0 3.65e-05 0 3.65002e-05 {vdd} 3.7e-05 {vdd} 3.70002e-05 0 3.75e-05 0 3.75002e-05 {vdd} 3.8e-05 {vdd}
+ 3.80002e-05 0 3.85e-05 0 3.85002e-05 {vdd} 3.9e-05 {vdd} 3.90002e-05 0 3.95e-05 0 3.95002e-05 {vdd} 4e-05 {vdd}
+ 4.00002e-05 0 4.05e-05 0 4.05002e-05 {vdd} 4.1e-05 {vdd} 4.10002e-05 0 4.15e-05 0 4.15002e-05 {vdd} 4.2e-05 {vdd}
+ 4.20002e-05 0 4.25e-05 0 4.25002e-05 {vdd} 4.3e-05 {vdd} 4.30002e-05 0 4.35e-05 0 4.35002e-05 {vdd} 4.4e-05 {vdd}
+ 4.40002e-05 0 4.45e-05 0 4.45002e-05 {vdd} 4.5e-05 {vdd} 4.50002e-05 0 4.55e-05 0 4.55002e-05 {vdd} 4.6e-05 {vdd}
+ 4.60002e-05 0 4.65e-05 0 4.65002e-05 {vdd} 4.7e-05 {vdd} 4.70002e-05 0 4.75e-05 0 4.75002e-05 {vdd} 4.8e-05 {vdd}
+ 4.80002e-05 0 4.85e-05 0 4.85002e-05 {vdd} 4.9e-05 {vdd} 4.90002e-05 0 4.95e-05 0 4.95002e-05 {vdd} 5e-05 {vdd}
+ 5.00002e-05 0 5.05e-05 0 5.05002e-05 {vdd} 5.1e-05 {vdd} 5.10002e-05 0 5.15e-05 0 5.15002e-05 {vdd} 5.2e-05 {vdd}
+ 5.20002e-05 0 5.25e-05 0 5.25002e-05 {vdd} 5.3e-05 {vdd} 5.30002e-05 0 5.35e-05 0 5.35002e-05 {vdd} 5.4e-05 {vdd}
+ 5.40002e-05 0 5.45e-05 0 5.45002e-05 {vdd} 5.5e-05 {vdd} 5.50002e-05 0 5.55e-05 0 5.55002e-05 {vdd} 5.6e-05 {vdd}
+ 5.60002e-05 0 5.65e-05 0 5.65002e-05 {vdd} 5.7e-05 {vdd} 5.70002e-05 0 5.75e-05 0 5.75002e-05 {vdd} 5.8e-05 {vdd}
+ 5.80002e-05 0 5.85e-05 0 5.85002e-05 {vdd} 5.9e-05 {vdd} 5.90002e-05 0)
Vrstn rstn 0 pwl(0 0 2u 0 2.002u {vdd})
Vmode1 mode1 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 30u 0 30.002u {vdd} 40u {vdd} 40.002u 0)
Vmode0 mode0 0 pwl(0 {vdd} 10u {vdd} 10.002u 0 30u 0 30.002u {vdd} 40u {vdd} 40.002u 0)

Xdut vdd 0 vin cm re ce iout rm pol mode1 mode0 clk rstn potentiostat

* WINDOWS
* positive: 1 where V_cell is positive. asleep: power-down.
Vpositive positive 0 pwl(0 0 30u 0 30.002u 1)
Vasleep asleep 0 pwl(0 1 10u 1 10.002u 0 30u 0 30.002u 1 40u 1 40.002u 0)

* The step is held to 50 ns. After a step of 126 ns between CLK edges, one mismatch
* sample lost the states of two idle flip-flops in the next step of 1.8 ns.
.tran 1u 59.4u 0.4u 50n

.control
run
linearize v(vdd) v(pol) v(xdut.enn) v(xdut.ready) v(positive) v(asleep)
let half = v(vdd) / 2
let pos_on = v(pol) gt half
let neg_on = v(xdut.enn) gt half
let ready = v(xdut.ready) gt half
let positive = v(positive) gt 0.5
let asleep = v(asleep) gt 0.5

let opposite = positive * neg_on + (1 - positive) * pos_on
let early = (1 - ready) * (pos_on + neg_on gt 0)
let awake_wrong = (1 - asleep) * ((opposite + early) gt 0)
let asleep_wrong = asleep * ((pos_on + neg_on) gt 0)
let wrong_each = (awake_wrong + asleep_wrong) gt 0
let wake_wrong = mean(wrong_each) * length(wrong_each)

* The path of the held polarity must come on in each wake window, so the lesser count of
* its samples is printed.
let right_pos = (1 - asleep) * positive * pos_on
let right_neg = (1 - asleep) * (1 - positive) * neg_on
let selected = min(mean(right_pos) * length(right_pos), mean(right_neg) * length(right_neg))
print wake_wrong selected
.endc
.end
