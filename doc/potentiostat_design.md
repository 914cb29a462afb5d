# Potentiostat design

The potentiostat follows "A Unified Potentiostat for Electrochemical Glucose Sensors"
(Sohn et al.), sections 3 and 4: a single-stage folded-cascode OTA holds RE at VIN through
one of two cascoded drivers, and a matched copy of the active driver carries the cell
current onto R_M. We settled the sizing on schematics before any block layout. The top
`potentiostat` (`cells/potentiostat.spice`) joins the sub-blocks below with the pins of
the plan (VDD VSS VIN VCM RE CE IOUT RM POL MODE1 MODE0 CLK RSTN). No cell has a layout
yet, so every row is met on the schematic only.

| Cell | Contents |
|---|---|
| `ota` | complementary-input folded cascode, the tail steered to one pair by POL, gain set by a resistive return |
| `path_pos` | MN5 driver and MN6 copy with their cascodes, the `mirror_n` instance |
| `path_neg` | MP1 driver and MP2 copy with their cascodes, the `mirror_p` instance |
| `return_mirror` | PMOS cascode mirror from the MN6 copy to IOUT, with its own cascode bias |
| `gate_switch` | transmission gates from the OTA output to the active driver gates, clamps on the other |
| `bias` | constant-gm reference with start-up, the OTA, comparator and return-mirror currents, and the cascode gates VCN and VCP |
| `comparator` | VIN against VCM with hysteresis, and its bias-ready output READY |
| `mode_logic` | MODE decoder and the comparator's glitch filter, typed out from the synthesised RTL |
| `rm` | R_M, 28 `res_high_po` strips of 0.35/35 um in series, 1.002 MOhm at tt |

The benches drive WE from a VCM source through an ammeter, so I_WE is measured apart from
the block, and place a second ammeter between IOUT and RM. The cell load is
`tests/cases/glucose_cell.spice` (R_C = 10 Ohm with C_C = 3.6 uF, R_W = 1 MOhm with
C_W = 0.36 uF).

## Paths

The driver and copy of each path are the signed-off mirror instances (`doc/primitives.md`).
Their areas were set by Monte Carlo at 100 nA and -40 C, where g_m/I_D is highest, and
not at 27 C as first planned. Their cascodes are wide (32/16 um NMOS, 24/8 um PMOS in
total) because the output-resistance row of the mirrors asks for 1 GOhm down to an output
of 0.65 V, which the planned strong-inversion NMOS cascode of 2/8 um misses (298 MOhm at
tt). The bias gives each path's mirror devices about 0.25 V of V_ds through a replica of
its cascode standing on a resistor that carries one reference current.

The return mirror has 2 V of headroom, so its devices run at low W/L (10/120 um, six
10/20 um devices in series), where g_m/I_D at 100 nA is about 9 per volt. Devices that
weak need about 0.8 V of V_sd, which VCP cannot give, so the return mirror makes its own
cascode gate from a 1/16 um PMOS diode carrying 1 uA of the bias block. Its input then
sits at 1.25 V to 1.31 V at 1.15 uA and near 2 V at 100 nA, which leaves MN6's cascode
well inside the output range of `mirror_n`. On its own bench the return mirror's copy
sigma at 100 nA is 0.44 % at tt and 0.51 % at -40 C (100 schematic samples).

| Device | Size | Gate area | Fingers or series devices |
|---|---|---|---|
| MN5, MN6 | 13.5/20 um fingers | 2,160 um2 each | 8 fingers |
| MN5, MN6 cascodes | 16/16 um fingers | 512 um2 each | 2 fingers |
| MP1, MP2 | 18/20 um fingers | 2,880 um2 each | 8 fingers |
| MP1, MP2 cascodes | 12/8 um fingers | 192 um2 each | 2 fingers |
| return mirror devices | 10/20 um | 1,200 um2 each | 6 in series |
| return mirror cascodes | 8/4 um | 32 um2 each | 1 |
| OTA input pairs | 24/1 um PMOS, 24/1.15 um NMOS | 240 um2 and 110 um2 a device | 10 and 4 fingers |

The matched devices alone hold 14,700 um2 of gate, and dummies at L = 20 um add about a
quarter to the mirror rows. The drawn mirror instances measure 10,814 um2 (`mirror_n`)
and 10,198 um2 (`mirror_p`), both in two folded rows, against 4,000 um2 and 4,600 um2 in
the plan's area table. The floorplan note gives the core this leads to.

### Copy cross-check

No other row re-simulates the copy figure of the dc bench, so `checks/copy_crosscheck.py`
compares it with a simulation that shares nothing with the block. It runs after
`signoff run signoff/potentiostat.toml` (in `make signoff` and `make test`, or alone as
`make crosscheck`) and reads four figures that the dc bench records at tt as stretch rows:
V(RM) and V(POL) at one point per polarity. A second ngspice run holds RE at VIN and WE at
VCM with ideal sources across the cell of `tests/cases/glucose_cell.spice` and gives I_WE.

| Point | VIN | MODE | V_cell | I_WE from the second run | POL |
|---|---|---|---|---|---|
| positive | 1.05 V | 01 | +0.6 V | 600 nA out of WE | high |
| negative | 2.25 V | 10 | -0.6 V | 600 nA into WE | low |

V(RM) must be positive and within 6 % of |I_WE| x 1 MOhm, and POL must lie above 90 % of
VDD or below 10 % of VDD as the sign of V_cell asks. The 6 % is the sum of R_M at tt
against its nominal value (+0.2 %, 1.002 MOhm at 325 Ohm per square), three sigma of its
mismatch (0.2 %), the copy error row (3 %) and the RE error row at 0.6 V (10 mV, 1.7 %),
rounded up. A reversed copy, a swapped POL and a factor of two fail it, and so does a
missing report, figure or ngspice, or a second run that fails. The check judges the
extracted figure (`spec.NAME`) when the report holds one, else the schematic figure
(`spec.NAME.schematic`), and prints which.

Note that the kit's ngspice library (`libs.tech/ngspice/sky130.lib.spice`) gives R_M as
979 kOhm at tt, 2.1 % lower, because its `res_high_po` model is not the one signoff
includes (`libs.tech/combined`). The dc bench of `1bd2db4`, run with `signoff run` on the
schematics at tt from a configuration that held only that bench and the four rows, gave
V(RM) of 0.60143 V and 0.60094 V, which the check passed at 1.0024 and 1.0016 of
|I_WE| x 1 MOhm. With R_M cut to 14 strips in a second such run, V(RM) fell to 0.30 V and the
check failed at 0.501, while the copy error stayed at 0.076 %. The copy error is measured
by the ammeter between IOUT and RM, so no row sees R_M and this check alone covers it.

### Return mirror layout

`blocks/return_mirror/layout.tcl` draws the cell from device rows. The two rows of 10/20 um
segments fill one n-well ring. The cascodes and the 1/16 um diode have an n-well ring of
their own to its right, and the NMOS sinks a p-tap ring below that. Each row holds three
segments of chain A and three of chain B, paired by segment number, so both chains share
one centre in x and y.

The upper row is flipped, so the source and drain tracks of both rows meet in one channel
between the diffusions. Each series joint connects two strips a few fingers apart, so it
is given a track level (`-levels`) and its track spans only those strips. The 13 nets of
the channel then fit on five levels. A lower-row net must lie below the upper-row net of
each neighbouring strip, since the strips of the two rows stand only 0.3 um apart. The
sa3 and sb3 joints have a strip in each row and are joined along their level, and XA and
XB leave their strips on metal3 for the cascodes.

The diode matches nothing, so it is drawn without dummies (`-ends bare`). At 16.6 um long
it then fits under the cascode row, whose rail track it shares, instead of adding a
2.4 um strip along the whole upper row. VCR climbs from the sink to the diode and the
cascode gates on one metal2 column.

The box is 189.9 x 29.1 um (5,518 um2), against 189.9 x 36.3 um (6,893 um2) with one
full-length track a net and the diode above the upper row (`return_mirror.area_um2` of
`signoff run signoff/potentiostat.toml --only drc,lvs,pex`). The width is set by the rows
(168 um inside the ring) and the cascode column beside them. Five levels is the least for
this segment order, since five metal1 tracks overlap at x = 103 um.

## OTA

Each input pair takes 14 uA a device from a 28 uA tail, because the pairs give only
172 uS to 183 uS at 10 uA a device at 85 C. Only the pair of the selected polarity
carries current, and the top sources that feed the NMOS pair are switched with it, so the
OTA draws 44 uA to 46 uA in either state.

A natural folded-cascode output has hundreds of MOhm, which would put a second
integrator into a loop that already has one in C_W. OUT therefore returns through about
1.1 MOhm (seven 0.35/100 um strips and the steering switch) to a reference near its
operating point, an NMOS diode for POL high and a level-shifted PMOS diode for POL low.
A0 is g_ota times that resistance. The switch's channel is about a third of it, and its
rise with temperature offsets the fall of g_m in the near-weak-inversion pairs, so A0
stays between 47.0 dB and 52.7 dB over the corners, both input ranges and the output
swing. The OTA's own pole is then near 12.6 kHz with 11 pF of gate load, and its
non-dominant poles lie above 19 MHz.

The plan asked for an OTA pole above 100 kHz. With its own A0 of 400, g_ota of 200 uS and
6 pF, that pole is 13 kHz (83 krad/s), so we took the phase-margin bound of the plan's
loop-stability section as the requirement instead.

The gate load is larger than the plan assumed. Each mirror device has C_gg of 5.1 pF at
1.15 uA and -40 C, so the OTA drives about 10.3 pF plus the switch, and its bench uses
11 pF. g_d at 1.15 uA and ss_cold is 24.7 uS (MN5) and 21.4 uS (MP1).

### OTA layout

`blocks/ota/layout.tcl` draws the cell from two `cc_pair` instances, device rows and one
`res_array` instance. The input pairs stand in a column at the left, the NMOS pair
outermost. To their right, five lines of rows are stacked, each in a ring of its own:

| Line | Rows | Ring |
|---|---|---|
| A (top) | PMOS cascodes and top sources | n-well |
| B | PMOS tail and bias | n-well |
| C | NMOS tail | p-tap |
| D | folding branch and NMOS bias | p-tap |
| E (bottom) | gain return array turned on its side, enable gates, NMOS steering switch | mixed |

The top sources of both branches share one row whose pattern reads the same from either
end, so TB1 and TB2 (and TX1 and TX2) have one centroid, and the folded branches are
tapped at mirrored places on their rows. Each net runs on one metal3 trunk over the
diffusion, and the build stops with both nets named if a route would touch another net's
metal3 or metal4.

The box is 239.7 x 66.3 um (15,900 um2), against the floorplan's first estimate of
250 x 48.4 um and 5,000 um2 in the plan's area table. The schematic holds 3,893 um2 of
gate and 280 um2 of resistor body, so the fill is 0.26. The pair column (about 60 um)
and the five lines (18.7, 12.9, 7.6, 15.0 and 11.0 um) set the height.

The ota bench gives these worst figures on the extracted cell (`signoff sim
signoff/potentiostat.toml ota -j 1`) and on the schematic (the same with `--schematic`).
The extraction adds wiring capacitance only (1,985 fF), so the DC figures agree exactly.

| Row | Limit | Extracted | Schematic | Where |
|---|---|---|---|---|
| ota_gain_least | at least 47 dB | 47.0018 dB | 47.0018 dB | ff_hot, NMOS pair, OUT at 2.8 V |
| ota_gain_most | at most 53 dB | 52.73 dB | 52.73 dB | ss_cold |
| ota_gota | at least 200 uS | 224.9 uS | 224.9 uS | ff_hot |
| ota_supply_current | at most 60 uA | 46.35 uA | 46.35 uA | ff_hot |
| ota_powerdown_current | at most 100 nA | 1.96 nA | 1.93 nA | sf_hot |
| ota_offset_pos_mc | within 6 mV | -4.00 mV (sample 16) | -3.04 mV (sample 27) | ss_cold |
| ota_offset_neg_mc | within 6 mV | 4.43 mV (sample 7) | 3.67 mV (sample 21) | ss_cold |

The offsets differ only in which draw lands on which device, since the extracted netlist
lists its devices in another order. Over 100 samples at tt the sigma is 1.40 mV extracted
against 1.25 mV on the schematic (PMOS pair) and 1.37 mV against 1.34 mV (NMOS pair),
within the spread of 100 samples. At tt the unity-gain frequency falls from 3.88 MHz to
3.82 MHz and the OTA pole from 12.63 kHz to 12.54 kHz.

As a second simulation of wire resistance, one run with the resistance extracted as well
(25,305 resistors) at ff_hot meets every row, with the least gain at 47.009 dB. Such a
run takes about 15 CPU minutes, so the rows are held on the capacitance-only extraction.
The least gain clears its row by only 0.002 dB at ff_hot, a margin set by the schematic.

## Bias

The reference is a beta multiplier (K = 8, 10/2 um NMOS, 4/8 um PMOS mirror) whose loop
resistance is three 0.35/18.5 um strips in series with the power-down switch. A plain
beta multiplier's current goes as T/R, and over the corners its largest current was 1.84
to 1.91 times its smallest, against the 1.3/0.7 that the start-up current row allows. The
switch runs in triode and carries about 30 % of the loop resistance at 27 C, and its
resistance rises with temperature, which narrows the spread to 0.80 uA to 1.14 uA. The
cost is supply sensitivity: the current moves about 15 % per volt at tt, because the
switch gate follows VDD.

A chain of eight 0.42/20 um PMOS pulls the start-up node up whenever PD is low, and a
start-up device pulls the PMOS gate line down until a sense device, a copy of the
reference diode, holds that node near VSS. The chain draws about 0.2 uA at all times.
PD opens the loop at the switch and clamps every bias node to its off rail.

The start-up bench ramps VDD in 10 us and in 10 ms and measures the current that the
bias sources into the OTA's diode 1 ms after the ramp ends. It divides that by the
current of a separate operating point started in the conducting state, and that current
is held to 0.7 uA to 1.3 uA by a row of its own, so a reference stuck near zero fails
both rows. Release from power-down is run the same way.

### Bias layout

`blocks/bias/layout.tcl` draws the cell from device rows and one resistor array. The NMOS
rows and the array share a p-tap ring along the bottom, and the PMOS rows sit in an
n-well ring above it. The box is 121.1 x 44.4 um (5,376 um2), against the floorplan's
estimate of 120 x 36 um. The schematic holds 1,445 um2 of gate and resistor body, so the
fill is 0.27.

| Ring | Rows, left to right |
|---|---|
| p-tap | switch under the VCN replica cascodes, clamps and start-up device under the reference row beside the XSENSE and XSINKP copies, resistor array |
| n-well | output mirror with the pull-up chain above it, PMOS clamps, VCP replica cascodes |

The reference row holds XN1 between four XN2 fingers on each side. The array holds the
three strings (RC, RN and RP) in one row of strips with shared joint rows at its ends.
The pull-up chain matches nothing, so its rows have no dummies and the nodes inside each
stack have no contact (`-ends bare` and `-inner`). The height is set by the array, 25.3 um
of 0.35/18.5 um strips with their contact heads and joint rows, and in the n-well ring by
the output mirror with two pull-up rows above it, which is as tall as the 12/8 um VCP
cascodes beside it. A box 36 um high would need shorter strips, which add contact
resistance to the reference loop, or a refolded VCN replica.

The startup bench gives the same figures on the extracted cell and on the schematic to
five digits at every corner (`signoff sim signoff/potentiostat.toml startup`, with and
without `--schematic`).

| Row | Limit | Extracted, worst | Where |
|---|---|---|---|
| start-up ratio, both ramps | at least 0.9 | 0.99999 | ff_hot |
| conducting reference current | 0.7 uA to 1.3 uA | 0.801 uA (1.138 uA at most) | ss_cold (ff_hot) |
| release from power-down | at least 0.9 | 0.99999 | sf_hot |

The conducting current agrees with a hand estimate. Each 0.35/18.5 um strip is about
21.2 kOhm with its contact, and the switch carries about a third of the loop, so the loop
is near 95 kOhm. In weak inversion the reference drops n V_T ln 8, about 73 mV at 27 C
with n = 1.35, which gives 0.76 uA. The devices run in moderate inversion, where the drop is larger, and
the bench gives 0.98 uA at tt.

The fault `startup_removed_layout` draws the start-up device's drain on VSS in the
layout. On the extracted cell the start-up row then fails at ss_cold and fs_cold (ratio
near 3e-6) and the release row at tt, ss_cold and fs_cold. Each row has its own fault
entry. With that fault the reference still starts by itself on the 10 ms ramp at every
corner, and on the 10 us ramp at tt and the hot corners. The schematic form of the fault
was dropped, since a row held on an extracted cell no longer reads the schematic.

## Comparator

The comparator gives the sign of the cell voltage from VIN and VCM, and tells the mode
logic when its own bias works. It is a continuous-time comparator with two gain stages
and an inverter on CMP. An NMOS input pair drives a PMOS mirror load, whose output
drives a PMOS common-source stage, and a small current steered by the output gives the
hysteresis. A copy of the bias current, compared with a weak fixed current, gives READY.
The schematic is `cells/comparator.spice`, and every device is a 3.3 V g5v0d10v5
transistor.

| Pin | Direction | Function |
|---|---|---|
| VIN | input | set-point, 0.5 V to 2.65 V |
| VCM | input | reference, VDD/2 |
| IB | input | bias current sourced into the pin by the bias block's ICMP output (0.80 uA to 1.14 uA) |
| PD | input | power-down, active high |
| CMP | output | 1 when VIN is below VCM (positive cell voltage) |
| READY | output | 1 once IB carries enough current and CMP has settled after power-down. During a VDD ramp it rises with VDD, before IB flows. To the mode logic's `bias_ok`. |
| VDD, VSS | supply | 3.3 V and ground |

### Circuit

IB flows into an NMOS diode of two 2/8 um units. One unit mirrors 0.5 uA into the tail,
two units in series sink 0.25 uA as the load of the second stage, and two more in series
copy 0.25 uA for READY.

The input pair has the gate area of the `pair_n` instance, 96/1.15 um a device, drawn as
sixteen 6/1.15 um fingers in a 2 x 16 common-centroid form (see Layout). VIN drives device A, whose drain is the first-stage output
FIRST. VCM drives device B into the diode of a 1:1 PMOS mirror of 4/20 um devices. FIRST
drives a 1/5 um PMOS against the 0.25 uA sink, and that node (SECOND) drives an
inverter of the `logic_inv` sizes onto CMP. CMP is therefore high while VIN is below VCM.

A stack of six 1/18 um NMOS on the IB gate sinks 14 nA at tt, about 1/36 of the tail.
Two 0.42/1 um switches take it from the diode side of the load while CMP is high and from
FIRST while CMP is low. VIN must then pass VCM by I/g_m of one input device before CMP
changes. With 4.9 uS at 0.25 uA this gives 2.9 mV a side, and 5.9 mV was measured at
tt. Because the input pair runs in weak inversion and the steered current is a fixed
fraction of the tail, the hysteresis is nearly independent of IB and grows with absolute
temperature.

Far from VCM the pair leaves its range without help. At VIN = 0.5 V device A is off and
the mirror pulls FIRST to VDD. At 2.65 V device B turns off, FIRST and TAIL fall together
until B conducts again, and FIRST settles near 0.79 V (tt), which keeps the second stage
fully on. CMP holds its level over the whole input range.

### Bias-ready

READY compares a quarter of IB (the two-unit copy) with 0.1 uA from a chain of sixteen
0.42/20 um PMOS whose gates are at VSS. While the copy wins, the sense node falls and an
inverter raises READY. IB must reach 0.33 uA to 0.57 uA, depending on the corner, before
READY rises, against the bias block's least ICMP of 0.80 uA. This holds on leaving
power-down. At power-up the sense node starts low, so READY rises with VDD before IB
flows.

After power-down CMP can be wrong for a short time even when the input is well away from
VCM. With VIN at VCM - 30 mV, device A starts pulling FIRST down as soon as the tail
conducts, while the mirror's gate is still falling from VDD, so CMP drops for up to
1.2 us before it returns high. A 10/10 um NMOS gate on the sense node therefore holds
READY back to about 5 us after release. The order is a timing margin, not an interlock.
The least margin is 2.7 us over the corners and the IB range.

### Power-down

PD drives an inverter for its complement. In power-down IB is clamped to VSS, FIRST is
pulled to VDD and SECOND to VSS, so no branch conducts. CMP rests high and READY low,
because the PMOS chain holds the sense node at VDD with the copy off. What remains is
leakage, 0.6 nA at most (sf_hot).

### Sizing

| Device | Size | Gate area | Reason |
|---|---|---|---|
| input pair | 16 x 6/1.15 um a device | 110 um2 a device | the `pair_n` gate area, offset sigma near 1.1 mV |
| load mirror | 4/20 um | 80 um2 a device | g_m/I_D of 7 per volt against 20 in the pair, so its mismatch adds about 0.7 mV |
| IB diode, tail, sinks, copy | 2/8 um units | 16 um2 a unit | 0.5 uA tail and 0.25 uA branches from one unit size |
| hysteresis stack | 6 x 1/18 um in series | 108 um2 | 14 nA from the IB gate without a separate reference |
| second stage | 1/5 um PMOS | 5 um2 | W/L of the load, so that SECOND sits near mid-supply at balance |
| READY chain | 16 x 0.42/20 um in series | 134 um2 | 0.1 uA with no bias, the idiom of the bias block's start-up chain |
| READY delay | 10/10 um NMOS gate | 100 um2 | holds READY behind a start-up glitch of CMP |
| inverters, switches, clamps | 0.42 um to 1.5 um wide | 8 um2 | |

The cell holds 848 um2 of gate in all, of which the long READY chain,
hysteresis stack and delay gate take 343 um2.

The offset estimate is the pair's 11.6 mV um over the root of 110 um2 (1.1 mV), plus the
load's 17.0 mV um over the root of 80 um2 scaled by the g_m ratio of 0.35 (0.7 mV), or
1.3 mV as a root sum of squares. The 30-sample runs show 1.1 mV. The pair was first
written as four 24 um fingers a device, the form of the `pair_n` instance, and then
showed 1.6 mV to 1.7 mV. The kit's 24 um width bin has larger mismatch terms than the
6 um bin, and the schematic now has the layout's sixteen 6 um fingers. The worst trip
point is 5.6 mV against the 20 mV row and the 30 mV that the selection row needs.

The supply current is IB (1 uA), the tail (0.5 uA), the READY chain (0.1 uA), the
hysteresis current and, while CMP is low, the second stage (0.25 uA). That is 1.84 uA
at tt with 1 uA in IB.

### Testbench

`benches/comparator.sp` feeds IB from an ideal source on VDD, so `idd_ua` includes it, and
loads CMP and READY with 10 fF each. VCM is VDD/2.

| Figure | How it is measured |
|---|---|
| `trip_up_mv`, `trip_down_mv` | VIN ramped from VCM - 40 mV to VCM + 40 mV and back at 20 uV/us, VIN at the CMP crossing of VDD/2, relative to VCM |
| `offset_mv`, `hysteresis_mv`, `trip_worst_mv` | the mean and difference of the two trips, and the larger magnitude |
| `delay_us` | VIN stepped from VCM - 30 mV to VCM + 30 mV and back in 10 ns, to CMP at VDD/2, the slower edge |
| `ready_margin_us` | PD falls while IB steps in 10 ns or ramps over 20 us, with VIN at VCM -/+ 100 mV and -/+ 30 mV, from the last instant CMP is wrong (or the release) to READY's first rise, the least of the eight runs |
| `idd_ua` | largest supply current over VIN swept from 0.5 V and from 2.65 V to 50 mV short of VCM |
| `wrong_far` | wrong CMP levels over the same sweeps |
| `idd_pd_na` | supply current with PD high and IB off |
| `ready_threshold_ua` | IB at which READY falls, swept down from 1 uA |
| `wrong_at_ready` | wrong CMP levels at VCM -/+ 30 mV with IB at that threshold |

A .dc sweep through VCM is not used. Inside the hysteresis band ngspice falls back on
gmin stepping at each point and lands on either branch. The ramp puts each trip up to
0.08 mV outward of its static value (compared with a ramp four times slower at tt). The
later runs change the sources with alter, because each reset reloads the kit's models.

### Results on the schematic

The comparator rows are in `signoff/potentiostat.toml`. The first two tables come from
`signoff sim signoff/potentiostat.toml comparator --schematic -j 1`, which runs the five
corners and 30 samples at each of the three corners of the mismatch rows. The third
comes from the same command with `--samples 0 --at ib=0.8u,1.14u`.

At the five corners:

| Figure | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|
| trip_up_mv | | 2.68 | 1.92 | 3.44 | 3.36 | 1.92 |
| trip_down_mv | | -3.24 | -2.36 | -4.08 | -4.04 | -2.40 |
| offset_mv | | -0.28 | -0.22 | -0.32 | -0.34 | -0.24 |
| hysteresis_mv | 2 to 10 | 5.92 | 4.28 | 7.52 | 7.40 | 4.32 |
| trip_worst_mv | at most 20 | 3.24 | 2.36 | 4.08 | 4.04 | 2.40 |
| delay_us | at most 5 | 0.64 | 0.53 | 0.74 | 0.70 | 0.57 |
| ready_margin_us | above 0 | 3.93 | 4.79 | 3.48 | 3.45 | 5.09 |
| idd_ua | at most 3 | 1.84 | 1.84 | 1.84 | 1.82 | 1.86 |
| idd_pd_na | at most 10 | 0.17 | 0.15 | 0.40 | 0.70 | 0.15 |
| wrong_far | 0 | 0 | 0 | 0 | 0 | 0 |
| wrong_at_ready | 0 | 0 | 0 | 0 | 0 | 0 |
| ready_threshold_ua | recorded | 0.41 | 0.49 | 0.39 | 0.33 | 0.57 |

With 30 samples at the three corners of the mismatch rows:

| Figure | tt | ss_cold | fs_cold |
|---|---|---|---|
| trip_worst_mv, worst sample (limit 20) | 5.60 (sample 8) | 4.60 (sample 8) | 4.64 (sample 8) |
| offset_mv, mean and sigma | -0.45, 1.14 | -0.39, 1.09 | -0.39, 1.11 |
| hysteresis_mv, range (limit 2 to 10) | 5.72 to 6.12 | 4.11 to 4.47 | 4.16 to 4.51 |
| ready_margin_us, least (above 0) | 3.59 (sample 21) | 4.36 (sample 21) | 4.54 (sample 21) |
| delay_us, most | 0.68 | 0.57 | 0.61 |
| idd_ua, most | 1.87 | 1.88 | 1.90 |
| wrong_far and wrong_at_ready, most | 0 | 0 | 0 |

At all five corners, at the ends of the bias block's ICMP range:

| Figure | Worst | Where |
|---|---|---|
| trip_worst_mv | 4.08 | ff_hot, 0.8 uA |
| hysteresis_mv | 4.28 to 7.52 | ss_cold at 1.14 uA, ff_hot at 0.8 uA |
| delay_us | 0.91 | ff_hot, 0.8 uA |
| ready_margin_us | 2.80 | sf_hot, 1.14 uA |
| idd_ua | 2.10 | fs_cold, 1.14 uA |
| idd_pd_na | 0.70 | sf_hot |
| wrong_far, wrong_at_ready | 0 | every run |

With `--corner tt,ss_cold --samples 0 --at vdd=2.4,3.6`, outside the rows and on the
schematic with four 24 um fingers a device, the comparator
still decides at 2.4 V (trip_worst_mv 3.40 and 2.52, ready margin 1.69 us and 2.31 us).
The READY threshold follows VDD, because the chain's current does, from 0.17 uA at 2.4 V
to 0.52 uA (tt) and 0.61 uA (ss_cold) at 3.6 V.

A run takes about 6 s of CPU, so the five corners and 90 samples cost about 10
core-minutes.

### Layout

`blocks/comparator/layout.tcl` draws the cell from the primitives alone. The input pair
is a `cc_pair` instance in its own p-tap ring at the bottom left. It holds the
96/1.15 um of each device as sixteen 6 um fingers in the 2 x 16 common-centroid form,
which keeps it no taller than the NMOS ring beside it. The schematic has the same
fingers. The NMOS rows share one
p-tap ring, and the PMOS rows one n-well ring that spans the whole cell above both.

| Row | Devices | Pattern |
|---|---|---|
| units | IB diode and tail, 2/8 um | `DBTBD` |
| sinks | second-stage sink and READY copy, two units in series each | `DVUCED` |
| delay | READY delay gate, 10/10 um | `X`, bare |
| hysteresis | the 1/18 um stack, two rows of three | `ABC`, bare |
| small NMOS | inverter NMOS, power-down clamps, hysteresis switches | three short rows |
| load | the 4/20 um mirror | `DABD` |
| second stage | 1/5 um PMOS | `S`, bare |
| READY chain | sixteen 0.42/20 um PMOS, four rows of four | `ABCE`, bare |
| small PMOS | inverter PMOS, power-down devices | two short rows |

The delay gate, the hysteresis stack, the second stage and the READY chain match
nothing. Their rows therefore have bare ends with no dummies, and the nodes inside
each stack have neither contact nor track (`-inner`). The unit mirror and the load keep
full dummies.

Every net runs on metal4 columns, with a via stack down to each track of the net that a
column crosses. Metal3 lanes cross the middle of a row's diffusion, where no stack lies,
or run along a track of their own net, to reach a column from a row it does not cross.
VIN, VCM, IB and PD are metal4 pins on the bottom edge, CMP and READY metal4 pins on the
top edge, and VSS and VDD the metal1 of the bottom and top ring sides.

The box is 90.97 x 47.33 um (4,305 um2). It passes drc, lvs (52 devices, 8 ports) and
pex (678 fF of wiring) in `signoff run signoff/potentiostat.toml --only drc,lvs,pex`.
The 848 um2 of gate fill 0.20 of the box. That is 2.9 times the 1,500 um2 of the plan's
area table, but the box is lower than the OTA's estimate in its shelf and narrow enough
to keep that shelf inside the width of `path_pos`. With it `make floorplan` gives a core
of 469.27 x 158.05 um (74,168 um2), against 477.13 x 158.05 um with the estimate of
100 x 24 um.

| Part | Row boxes (um2) |
|---|---|
| READY chain, four rows | 870 |
| input pair with its ring | 670 |
| load | 510 |
| units and sinks | 430 |
| hysteresis stack, two rows | 360 |
| small rows | 140 |
| delay gate | 120 |
| rings, spacing and routing | 1,210 |

A first drawing kept the pair's four 24 um fingers and full dummies on every row. It
measured 123.22 x 62.40 um (7,688 um2), and its READY chain alone took 2,420 um2 in six
rows.

### Results after extraction

Every figure below comes from `signoff sim signoff/potentiostat.toml comparator -j 1`,
which simulates the netlist that signoff extracts from the layout, with the rows' own
corners and samples. The schematic column is the same command with `--schematic`, and it
repeats the tables above.

| Figure | Limit | Extracted, worst | Where | Schematic, worst |
|---|---|---|---|---|
| trip_worst_mv | at most 20 | 4.11 | ff_hot | 4.08 |
| trip_worst_mv, 30 samples at three corners | at most 20 | 6.08 | tt, sample 23 | 5.60 |
| hysteresis_mv | 2 to 10 | 4.44 to 7.63 | ss_cold, ff_hot | 4.28 to 7.52 |
| hysteresis_mv, 30 samples at three corners | 2 to 10 | 4.20 to 6.36 | ss_cold, tt | 4.11 to 6.12 |
| delay_us | at most 5 | 1.86 | ff_hot | 0.74 |
| ready_margin_us | above 0 | 4.45 | sf_hot | 3.45 |
| ready_margin_us, 30 samples at three corners | above 0 | 4.39 | tt, sample 24 | 3.59 |
| wrong_far, wrong_at_ready | 0 | 0 | every run | 0 |
| ready_threshold_ua | recorded | 0.33 to 0.57 | sf_hot, fs_cold | 0.33 to 0.57 |
| idd_ua | at most 3 | 1.86 | fs_cold | 1.86 |
| idd_pd_na | at most 10 | 0.72 | sf_hot | 0.70 |

With `--samples 0 --at ib=0.8u,1.14u` at all five corners:

| Figure | Extracted, worst | Where | Schematic, worst |
|---|---|---|---|
| trip_worst_mv | 4.16 | ff_hot, 0.8 uA | 4.08 |
| hysteresis_mv | 4.40 to 7.72 | fs_cold at 1.14 uA, ff_hot at 0.8 uA | 4.28 to 7.52 |
| delay_us | 2.32 | ff_hot, 0.8 uA | 0.91 |
| ready_margin_us | 3.75 | sf_hot, 1.14 uA | 2.80 |
| idd_ua | 2.10 | fs_cold, 1.14 uA | 2.10 |

The delay grows by a factor of about 2.5 and stays well inside its row. FIRST now carries
the drains of the pair (15.8 um2 of diffusion, which the schematic gives no area) and
47 fF of wiring, 11 fF of it to DIODE. The least ready margin grows by about 1 us. At
sf_hot, where it is least, READY rises 5.5 us after release against 4.8 us on the
schematic, since the sense node gains 48 fF of wiring.

The 30-sample offset has a mean of -0.10 mV to -0.05 mV and a sigma of 1.31 mV to
1.38 mV after extraction, against -0.45 mV to -0.39 mV and 1.09 mV to 1.14 mV on the
schematic. Sample 8 is the worst on the schematic and sample 23 after extraction, at
each corner, so the draws land on other devices once extraction has split and
renumbered them, and the two runs compare only as statistics.

The schematic first had four 24 um fingers a device. The layout's 6 um fingers fall in
another width bin of the kit's models, which showed in power-down, where the extracted
cell drew 0.17 nA at tt against 0.07 nA on that schematic. It
flows from FIRST and DIODE through the pair into the floating tail. In a separate
ngspice run at that bias (drain 3.3 V, gate 1.65 V, source 1.17 V, tt), sixteen
6/1.15 um fingers draw 71 pA where four 24/1.15 um fingers draw 29 pA. The schematic
was then given the layout's fingers, and its power-down current is now 0.17 nA at tt
and 0.70 nA at sf_hot.

### Open items

- The drawn cell holds 4,305 um2 against 1,500 um2 in the area table (see Layout).
- READY rises after CMP only by a timing margin (2.8 us at least on the schematic and
  3.75 us after extraction), set by the 10/10 um gate against the start-up of the load
  mirror.
- The READY threshold moves with process, temperature and VDD (0.17 uA to 0.61 uA over
  the runs above).
- The hysteresis follows absolute temperature, 4.1 mV at -40 C to 7.5 mV at 85 C.
- The bench feeds IB from an ideal source. The select, wake and auto benches run the
  comparator from the bias cell.
- The supply-current peak while SECOND or the sense node passes mid-supply is not
  measured.

## Gate switch

The gate switch (`cells/gate_switch.spice`) passes the OTA output to the gate of the
enabled driver through a transmission gate, and clamps the gate of the other driver to
its off rail (GN to VSS, GP to VDD). ENP and ENN come from the mode logic, and two
inverters give their complements. The transmission gates are 2/0.5 um NMOS beside
4/0.5 um PMOS, and the clamps 1/0.5 um.

`blocks/gate_switch/layout.tcl` places the NMOS in two rows inside a p-tap ring and the
PMOS in three rows inside an n-well ring above it. Every net has a single metal4 column,
0.7 um from the next, in an order where neighbouring columns never drop onto
neighbouring tracks of a row, so their via pads stay 0.3 um apart. OTA, ENP and ENN are
metal4 pins on the bottom edge, GN and GP on the top edge, and VSS and VDD the metal1 of
the ring sides.

The box is 7.99 x 34.67 um (277 um2) against the floorplan's estimate of 20 x 15 um. It
passes drc, lvs (10 devices, 7 ports) and pex (61.5 fF of wiring) in
`signoff run signoff/potentiostat.toml --only drc,lvs,pex`. In the floorplan's top
shelf it raises nothing, because `rm` there stands 44.5 um tall.

The `gate_switch` bench runs on the extracted cell. OTA is swept from 0.3 V to 3.0 V in
each steering state while the enabled gate gives 1 uA to a test source, and the gate that
is off is pulled 1 uA away from its rail. `signoff sim signoff/potentiostat.toml
gate_switch` on the tree of `3fbc645` gave the figures below, the same on the
schematic.

| Row | Limit | Worst | Where |
|---|---|---|---|
| pass-gate resistance at 1 uA | at most 25 kOhm | 4.17 kOhm | ss_cold |
| offset of the gate that is off | at most 30 mV | 8.6 mV | sf_hot |

With the 6.3 pF of the positive driver's gate, 25 kOhm puts the switch's pole at 1 MHz,
300 times the loop's highest crossover. An offset of 30 mV at most doubles the
subthreshold current of the driver that is off at 85 C.

## Mode logic

The mode logic (`rtl/mode_logic.v`) decodes MODE and filters the comparator. Its ports
are those of the plan except POL, which is the positive-path enable itself and is taken
from `en_pos` at the top, so the netlist holds no two ports on one net.

| Port | Direction | Function |
|---|---|---|
| `cmp` | input | comparator output, 1 for a positive cell voltage (VIN below VCM) |
| `mode[1:0]` | input | 00 auto, 01 force positive, 10 force negative, 11 power-down |
| `clk` | input | filter clock, 10 kHz to 1 MHz |
| `rst_n` | input | asynchronous reset, active low. Hold it low from power-up until VDD has settled. |
| `bias_ok` | input | high once the comparator's bias works |
| `en_pos`, `en_neg` | output | path enables, also POL (`en_pos`) |
| `pd` | output | power-down |

In the forced modes and in power-down the outputs are a combinational function of MODE.
In auto mode the comparator is synchronised by two flip-flops and a 3-bit counter counts
the run of equal samples. The polarity is taken, and the matching path enabled, on the
fourth equal sample, six CLK edges after the comparator settles. The filter is cleared
while RSTN is low, in power-down and while `bias_ok` is low, so after any of them both
paths stay off until four samples of a working comparator have been taken (case 3 of
the second review). At power-up READY rises with VDD before the bias current flows, so
`bias_ok` does not clear the filter then and RSTN must. With RSTN high from power-up the
filter can start in a state that enables no path, or the wrong one, for as long as the
comparator stays steady. The counter starts at -3, so the two reset values that leave the
synchroniser first are never counted as samples.

The stand-alone tests (`tests/mode_logic_tb.v`, run by `make rtl-test` on the RTL and on
the synthesised gates) cover every mode and every change between modes, runs of three
and four equal samples, chatter at the clock rate and in runs of up to three, leaving
power-down in auto in both polarities with `bias_ok` late, a comparator still wrong when
`bias_ok` rises, a bias lost in auto mode and RSTN in every mode. The fault
`debounce_bypass` lets the raw comparator select the path, and the tests then fail.

Yosys maps the RTL onto the four logic cells (`doc/primitives.md`) with the typical
Liberty, and `synth/write_spice.py` types out the transistor netlist, committed as
`cells/mode_logic.spice` and compared with each rebuild. The flip-flop has a clear only,
so the counter's reset value of 5 is reached through inverters around two flops.
ABC's default mapper fails on a library without a buffer, so the older `map` command is
used.

The `logic` bench drives the transistor netlist with the inputs of the testbench's run on
the RTL, through 0.2 ns edges, and compares its three outputs with the RTL's outputs of
that same run, 100 ns before each of the 640 rising CLK edges. `make netlist` writes both
as PWL sources (`benches/logic_stimulus.py`). We first ran the RTL inside ngspice with
`d_cosim`. Verilator reorders a module's ports there, and with Icarus the digital bridges
needed a step limit of 20 ns, without which the count of differing samples changed from
run to run. Plain PWL sources avoid both.

### Flip-flop

The first flip-flop was a transmission-gate master and slave, whose slave took its input
from the master's storage node. At fs_cold the logic bench found 305 wrong samples on the
schematic (CI of the previous landing). The slave could write back into the master while
CB had fallen and C had not yet risen, and the result changed with the time step. The
flip-flop is now a clocked-inverter (C2MOS) design of 32 devices:

- Master and slave are clocked inverters with clocked-inverter keepers, so a keeper is
  off whenever its input stage drives, and while both phases are low (or both high)
  only pull-ups (or pull-downs) conduct. The slave takes the master's clocked output A
  directly, with no inversion between, so a change of D can't pass both latches during
  a phase overlap.
- The master stores through NOR(A, R) and the slave through NAND(T, RN), with R made from
  RN by an inverter, so both latches hold 0 during reset and a release of RN while CLK is
  high leaves Q at 0. Q is buffered by an inverter.

With it the logic bench meets its row at all five corners. Over 12 mismatch samples at
fs_cold two samples still failed with 2 ns input edges (90 and 209 wrong samples). In
sample 8 the polarity flip-flop lost its state in one time step of 0.6 ns on a CLK edge.
The same sample kept its state with `reltol=1e-4`, with `method=gear`, with `trtol=1`,
and with CLK edges of 0.2 ns, and an accurate run of a toggling flip-flop and a held
flip-flop (`reltol=1e-5`, 0.05 ns step) worked with CLK edges of 10 ns and 30 ns at tt.
We read this as ngspice's default step control integrating a latch wrongly across a clock
edge, not as a race of the circuit. Sharp edges cost least (the run grew from 175 s to
200 s, against twice the time with `reltol=1e-4`). The select bench showed the same loss
of state in six of 30 samples at tt with 2 ns edges, and in one sample with a 0.2 ns
pulse source, where ngspice stepped over a whole CLK edge. Every bench that runs CLK
therefore types it out as PWL corners with 0.2 ns edges (`benches/clock.py`), and the
select bench then has no wrong sample in 30 samples at tt.

After the schematics took their parallel fingers as one instance (see Results on the
schematic), sample 1 of the select bench at tt lost the states of the idle `valid` and
`polarity` flip-flops in one step of 1.8 ns that followed a step of 126 ns, with CLK low
and the clear high, so both paths were off for four judged samples. With `reltol=1e-4`,
`trtol=1`, gear integration or a step limit of 50 ns the sample kept them. The select and
wake benches now hold the step to 50 ns, which costs them no time because the CLK edges
set most steps, and none of their 40 runs lost a state. The logic, auto and pd benches
run CLK without that limit.

### Layout

`blocks/mode_logic/place_route.tcl` reads the synthesised netlist (`make` writes it again
as BLIF) and places the row form of the logic cells (`doc/primitives.md`) in two rows
with shared rails. The lower row stands upright and the upper row is mirrored top to
bottom, so both VDD rails face the channel between the rows and both VSS rails lie along
the ring. Placement is annealed over swaps, moves and left-right flips of cells from a
fixed seed, so one netlist always gives one layout. The cost is the box area plus a
little of the wire length.

Routing adds metal3 tracks and metal2 drops to the cells' metal2 pin stripes. A net
whose pins all lie in one row takes a metal3 track over that row, with its via2 on the
pin stripes, while tracks remain there. Every other net takes a metal3 track in the
channel, reached by metal2 drops from the pin stripes. Tracks are shared by left-edge
assignment, and two drops of different nets from the two rows that would touch fix the
order of their tracks. Pins of one net in the two rows that stand closer than a via2
pitch (0.42 um) share one via2 on a metal2 bar.

The p-tap ring abuts the p-tap strips of the VSS rails above and below, where it shares
them, and metal1 joins each VSS rail to the ring at the row ends. There the ring stands
1.45 um from the cell boxes, because the thick-oxide marker (HVI) of a row-form NAND2
reaches 0.53 um past its side and must keep 0.7 um from the ring's (hvi.2a). Two metal1
straps cross the channel at its ends, where only metal2 and metal3 run, and join the two
VDD rails. A channel under the 2.0 um HV n-well spacing is filled with n-well, so the
rows then share one well. Both rows' wells end level with the longer row, because a
shorter row's well end left a notch of 0.055 um in the HVI beside the filled channel.

Placement is not always found at its best. Over the seeds tried at 24,000 moves the
channel took 2 to 5 tracks, and 60,000 moves did no better, so the seed is one that gave
two. Besides the committed layout, the script was run on the netlist of the
`debounce_bypass` fault at seven seeds and on our netlist at four more, and every one of
these layouts passed DRC (and LVS where the schematic matched).

The figures below are from the build log and from `signoff run
signoff/potentiostat.toml --only drc,lvs,pex` on this landing, which found no DRC error.

| Item | Value |
|---|---|
| Cells | 8 `dffr`, 18 `nor2`, 12 `inv`, 10 `nand2` |
| Rows | 95.03 um and 94.37 um |
| metal3 tracks | 8 over the lower row, 7 over the upper row, 2 in the channel (1.30 um) |
| Box, ring tap outside | 99.13 um by 16.59 um |
| Box with the ring's HVI (signoff `mode_logic.area_um2`) | 99.50 um by 16.96 um, 1,688 um2 |
| Devices and ports matched by LVS | 392 and 11 |
| Wiring capacitance (signoff `mode_logic.wiring_fF`) | 515 fF |

The floorplan's estimate was 120 um by 29 um (3,480 um2), and the plan's 3,500 um2.

On the extracted cell (`signoff sim signoff/potentiostat.toml logic`, this landing) the
logic bench finds no differing sample among the 640 at each of the five corners, as on
the schematic. The extracted netlist holds 1,613 wiring capacitors, and the bench runs
more slowly on it. On one core the five corners took 16.1 minutes on the extracted cell
(about 190 s a corner) and 10.3 minutes on the schematic. Two earlier placements of this
landing took 13.7 and 14.2 minutes, so the time moves by minutes with the layout.

## Results on the schematic

The rows held on the block `potentiostat` run on the schematics of all its sub-blocks,
because the top level has no layout, with the paths forced through MODE in the dc, copy
and loop benches. Their figures below are from `signoff sim signoff/potentiostat.toml dc
loop select wake auto pd copy supply psrr --schematic` on the tree of `8caa1bf`, with the
select and wake rows from a second such run of those two benches after their step limit.
The rows of the bias, comparator, OTA and mode logic run on their extracted cells, and
their figures are from `.ci/run` on a clean clone of `2cc4c9a`, whose layouts and benches
for those cells are the same.

In the sub-block schematics the parallel fingers of one device are a single kit
instance with `m` and `mult` both equal to the finger count (for example the OTA's NMOS
tail, `w=3 l=6 m=28 mult=28`). The kit divides its mismatch by the square root of `mult`,
so the instance has the spread of the averaged fingers, and every finger keeps the
layout's width and so its model bin. LVS still compares the total width with the layout.
A trial with `m=27` on that tail failed it (W = 162 um in the schematic against 168 um).
The OTA bench on the schematic gave the same figures to five digits at tt and ss_cold
before and after, except a power-down leakage of 0.23 nA that moved in its fourth digit.
The top-level decks fell from 782 to 556 kit transistors, and a select run at tt from
46 s to 34 s (`signoff sim` of that bench alone on one core, before and after). The
mismatch samples are new draws.

| Row | Limit | Worst | Where | Netlist |
|---|---|---|---|---|
| RE error, forced modes | at most 10 mV | 0.83 mV | ff_hot | schematic |
| RE error, 30 samples | at most 10 mV | 3.92 mV | tt, sample 30 | schematic |
| copy error, 100 nA to 1 uA | at most 3 % | 0.083 % | fs_cold | schematic |
| copy error without mismatch (project row) | at most 0.5 % | 0.083 % | fs_cold | schematic |
| copy error, 30 samples at tt | at most 3 % | 1.67 % | tt, sample 27 | schematic |
| copy error at 100 nA, 30 samples at -40 C | at most 3 % | 2.06 % | fs_cold, sample 27 | schematic |
| phase margin, 50 nA to 1.15 uA, both polarities | at least 55 deg | 72.4 deg | ss_cold | schematic |
| gain margin | at least 10 dB | 45.4 dB | ss_cold | schematic |
| supply current without the cell current | at most 150 uA | 65.4 uA | ff_hot | schematic |
| wrong selections, auto mode with disturbances | 0 | 0 | every corner | schematic |
| wrong selections, 30 samples | 0 | 0 | tt | schematic |
| wrong samples after power-down in auto mode | 0 | 0 | every corner | schematic |
| samples with the held path on, shorter wake window | at least 5 | 7 | ss_cold | schematic |
| RE error in auto mode | at most 10 mV | 0.63 mV | ff_hot | schematic |
| copy error in auto mode | at most 3 % | 0.056 % | fs_cold | schematic |
| supply current in power-down | at most 100 nA | 27.4 nA | sf_hot | schematic |
| RE error 30 ms after power-down is left | at most 10 mV | 0.30 mV | ff_hot | schematic |
| logic bench, samples differing from the RTL | 0 | 0 | every corner | extracted |
| start-up ratio, both ramps | at least 0.9 | 0.99999 | ff_hot | extracted |
| conducting reference current | 0.7 uA to 1.3 uA | 0.80 uA | ss_cold | extracted |
| release from power-down | at least 0.9 | 0.99999 | sf_hot | extracted |
| comparator trip, 30 samples at three corners | at most 20 mV | 6.08 mV | tt, sample 23 | extracted |
| comparator hysteresis, 30 samples at three corners | 2 mV to 10 mV | 4.20 mV | ss_cold, sample 22 | extracted |
| OTA gain over ranges and swing | 47 dB to 53 dB | 47.0 dB and 52.7 dB | ff_hot and ss_cold | extracted |
| OTA g_ota over the input range | at least 200 uS | 224.9 uS | ff_hot | extracted |
| OTA offset, 30 samples at tt and ss_cold | within 6 mV | 4.43 mV | ss_cold, sample 7 | extracted |
| OTA supply current | at most 60 uA | 46.3 uA | ff_hot | extracted |
| OTA power-down current | at most 100 nA | 1.96 nA | sf_hot | extracted |
| op-amp gain (stretch) | at least 67.8 dB | 47.8 dB | ff_hot, missed | extracted |

The RE error over mismatch reaches 3.92 mV on the block against 3.40 mV on the
forced-mode core of the study. The samples are not the same draws, because the block holds
more devices, so we read the change as the spread of 30 samples around the OTA's offset
(sigma of about 1.5 mV in the OTA rows) and not as an effect of the comparator or the
logic.

The copy error's sigma at 100 nA over 30 samples at -40 C is 0.67 % in the positive path
and 0.85 % in the negative path (`copy_sigma_pos` and `copy_sigma_neg`). In the CI run of
`2cc4c9a` the mirrors' own benches gave 0.71 % (`mirror_n`) and 0.70 % (`mirror_p`) at
-40 C over 30 samples. Because the negative path read 20 % above its only mirror, both
were run again with 100 samples at ss_cold on the tree of `066779a` (`signoff sim
signoff/potentiostat.toml copy --schematic --corner ss_cold --samples 100`, and `signoff
sim signoff/primitives.toml mirror_n mirror_p` on the extracted mirrors the same way).

| Sigma at 100 nA, ss_cold, 100 samples | Positive path | Negative path |
|---|---|---|
| block, copy bench | 0.68 % | 0.85 % |
| mirror alone (`mirror_n`, `mirror_p`) | 0.56 % | 0.87 % |

The negative path agrees with `mirror_p`, and the 30-sample figure of 0.70 % was low. The
positive path holds `mirror_n` and the return mirror, and its 0.68 % lies near their root
sum. The negative path's sigma is above the plan's budget of 0.74 %, so its three sigma
and systematic part reach about 2.9 % against the 3 % row. Over these 100 samples the
block's worst copy error was 2.51 % (sample 91), and `mirror_p`'s own worst 2.21 % against
its 2.5 % row (sample 97).

The loop's crossover lies between about 90 Hz (50 nA, 85 C) and 3.3 kHz (1.15 uA,
-40 C), and the least margin is at VIN = 0.5 V in the positive path at ss_cold, as the
plan expected. By hand, with the OTA bench's A0 of 365 and pole of 12.6 kHz at ss_cold
and g_d of 24.7 uS, the crossover is 4.0 kHz and the margin 90 deg - atan(4.0/12.6) =
72.4 deg. The loop bench gives 72.4 deg at a crossover of 3.2 kHz, lower because the real
bias feeds the OTA 0.80 uA instead of the OTA bench's 1 uA. At that crossover the
single-pole estimate is 75.7 deg, which leaves about 3 deg to the poles it omits.

The OTA bench feeds IBIAS from an ideal 1 uA source. In the block the bias gives 0.80 uA to 1.14 uA, and the loop and dc rows above were run with it.

The op-amp gain stretch row is missed, as the plan expected: the gain is held near 50 dB
on purpose to keep the loop stable.

## Supply range and PSRR

The `supply` bench repeats the forced-mode operating points of the dc bench at VDD of
2.4 V and 3.6 V, with VCM at VDD/2 and VIN 0.1 V, 0.3 V and 0.5 V to either side of it.
The `psrr` bench puts a 100 Hz ripple on the block's VDD alone, with VCM and VIN held
still, and reads it at RE at VIN = 1.05 V and 2.25 V. Both feed stretch rows. The figures
below are from `signoff sim signoff/potentiostat.toml supply --schematic` and `... psrr
--schematic` on the tree of `649a3b8`.

| Row | Limit | Worst | Where |
|---|---|---|---|
| RE error, VDD 2.4 V and 3.6 V | at most 10 mV | 0.68 mV | ff_hot, 3.6 V |
| copy error, VDD 2.4 V and 3.6 V | at most 3 % | 0.096 % | fs_cold, 3.6 V |
| PSRR at RE, 100 Hz | recorded | 76.2 dB | ss_cold, negative path |

The plan expected the supply-range rows to miss at 2.4 V and the slow cold corner, where
VCM of 1.2 V lies outside the ranges of the comparator's NMOS pair and the OTA's PMOS pair.
In the forced modes the comparator takes no part, and the OTA's active pair still held RE
within 0.25 mV there. Auto mode at 2.4 V is not run. The negative path rejects the ripple
about 10 dB less than the positive one at every corner. Its driver is the PMOS whose
source is VDD, which we take to be the cause, but it was not traced further.

## Half-width copy cascode

The fault `cascode_half_width` halves both fingers of MN6's cascode and leaves MN5's
alone. On the block's schematic it moves the worst copy error from 0.07 % to 0.08 % up to
0.59 % to 0.73 % over the corners (the faults check of `signoff run signoff/potentiostat.toml`), far inside the 3 % row, so the fault is not caught and
stands as a listed miss. The plan's fault relied on strong-inversion cascodes, where the
same change put MN6 into triode and moved the copy by 9 % to 12 %. The output-resistance
row of the mirror is locked and was not thinned to catch it.

## Open items

- Every sub-block has a layout that passes DRC and LVS and holds its own rows after
  extraction, but the top level is not laid out, so the block's rows stay pending on
  their schematic figures and nothing is signed off.
- Every bench that runs CLK types it out as PWL corners with 0.2 ns edges. With pulse
  sources or 2 ns edges ngspice's default step control lost flip-flop states in some
  mismatch samples, and with sharp edges it lost them once after a long step (see
  Flip-flop). The select and wake benches hold the step to 50 ns. The logic, auto and pd
  benches do not, and a bench written later with a slow or pulsed CLK can show false
  selection faults.
- The flip-flop's tolerance of slow CLK edges was run only on a toggling and a holding
  flip-flop at tt (10 ns and 30 ns edges). The datasheet must still give a CLK edge limit.
- After power-down is left at ss_cold and fs_cold, the held path comes on 7 samples before
  the end of a 20 us window, so READY and the filter take about 13 us there.
- The sub-block schematics are SPICE netlists under `cells/`. They are not drawn in
  xschem yet, so `make netlist` does not netlist them from xschem.
- The logic bench compares the extracted `mode_logic` with the RTL's outputs from an
  Icarus run, not with a Verilator model through `d_cosim` as the plan has it.
- These plan items are not rows of the specification, so they stand here and not in
  `signoff/pending`, whose rows the lock allows only from its own list.
- The floorplan predicts a core of 72,100 um2 against the 36,000 um2 row (see the floorplan note).
- The negative path's copy sigma at 100 nA and -40 C is 0.85 % to 0.87 % over 100 samples,
  above the plan's budget of 0.74 %, so at three sigma the copy rows keep only about
  0.1 % of margin (see Results on the schematic).
- The bias current follows VDD at about 15 % per volt. The supply-range rows hold in the
  forced modes at 2.4 V and 3.6 V (see Supply range and PSRR), and auto mode was not run
  at either end.
- No planted fault runs the copy cross-check end to end in CI. Its unit tests cover a
  reversed copy, a swapped POL and a factor of two, and one run with R_M at half length
  failed it (see Copy cross-check).
- Leaving power-down for force positive at VIN = 1.2 V, RE needs about 10 ms to come
  within 10 mV (`powerdown_release_time`, 9.7 ms to 11.5 ms over the corners), because
  the OTA slews the 3.6 uF of the counter electrode.
- CI time was over its 45-minute bound until the schematics took their parallel fingers
  as one instance. `.ci/run` on a clean clone, pinned to two cores (`taskset -c 0,1`),
  gave these times.

  | Tree | CI | Potentiostat rows | Its faults | Row core-seconds |
  |---|---|---|---|---|
  | `2cc4c9a`, fingers apart | 2,880 s (48.0 min) | 2,395 s | 298 s | 4,765 |
  | `ce5f626`, fingers apart, three small benches more | 3,336 s (55.6 min) | 2,796 s | 350 s | 5,569 |
  | `e8002f0`, fingers merged | 2,168 s (36.1 min) | 1,829 s | 162 s | 3,632 |

  The second run added about 100 core-seconds of benches, yet every top-level transient
  run in it was about 25 % slower, so the machine's speed moves the time by minutes from
  run to run. In the last run the rows cost logic on the extracted cell 842
  core-seconds, select 702 (35 runs of 20 s), comparator 671, OTA 487 and dc 402, from the
  file times of each run's deck and log. Nearly all of a run is device evaluation. A
  select run on the separate fingers took about 3,800 time points and 17,000 Newton
  iterations of 1.3 ms, and most time points follow the 0.2 ns CLK edges, where ngspice
  starts its step again from a small value. Subcircuit expansion takes 1.1 s of a run
  under signoff's ngspice settings (`ng_nomodcheck`, `ngbehavior=hsa`). The 13 s per run
  reported here before came from runs made without those settings, so it was wrong.
  These were tried and not kept:
  - KLU made the logic run 20 % slower, with 60 % more iterations.
  - Gear integration made the select run at tt on the schematics of `2cc4c9a` 60 %
    slower and changed its comparator count, while sample 1 on the merged schematics ran
    25 % faster with it. It was not tried further.
  - 1 ns CLK edges cut the select run's time points by 10 %, but the edges stay at
    0.2 ns for the reason given above.
  - Coarser time steps in the comparator bench saved 19 % of it and moved its trip
    points by 0.04 mV.
  - A DC sweep in place of the dc bench's separate operating points took four times as
    long, because ngspice fell back on gmin stepping at the sweep's points too.

  Taking the parallel fingers of the schematics as one instance each (see Results on the
  schematic) was kept. It cut a select run alone on one core by about a quarter.
