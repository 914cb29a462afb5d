# Potentiostat design

The potentiostat follows "A Unified Potentiostat for Electrochemical Glucose Sensors"
(Sohn et al.), sections 3 and 4: a single-stage folded-cascode OTA holds RE at VIN through
one of two cascoded drivers, and a matched copy of the active driver carries the cell
current onto R_M. We settled the sizing on schematics before any block layout, on the
forced-mode top `potentiostat_core`, which joins the sub-blocks below and brings the path
enables (ENP, ENN) and power-down (PD) out as pins. The comparator and the mode logic are
not drawn yet.

| Cell | Contents |
|---|---|
| `ota` | complementary-input folded cascode, the tail steered to one pair by POL, gain set by a resistive return |
| `path_pos` | MN5 driver and MN6 copy with their cascodes, the `mirror_n` instance |
| `path_neg` | MP1 driver and MP2 copy with their cascodes, the `mirror_p` instance |
| `return_mirror` | PMOS cascode mirror from the MN6 copy to IOUT, with its own cascode bias |
| `gate_switch` | transmission gates from the OTA output to the active driver gates, clamps on the other |
| `bias` | constant-gm reference with start-up, the OTA and return-mirror currents, and the cascode gates VCN and VCP |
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
quarter to the mirror rows. The drawn mirror instances measure 10,519 um2 (`mirror_n`)
and 10,415 um2 (`mirror_p`), against 4,000 um2 and 4,600 um2 in the plan's area table,
so the core area row of 36,000 um2 is at risk before the floorplan is drawn.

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
both rows. Release from power-down is run the same way. The fault `startup_removed` moves
the start-up device's drain to VSS, and the start-up row then fails at ss_cold and
fs_cold (ratio near 3e-6) and at release at tt, ss_cold and fs_cold. With that fault
the reference still starts by itself on the 10 ms ramp at every corner, and on the 10 us
ramp at the hot corners.

## Mode logic

The mode logic (`rtl/mode_logic.v`) decodes MODE and filters the comparator. Its ports
are those of the plan except POL, which is the positive-path enable itself and is taken
from `en_pos` at the top, so the netlist holds no two ports on one net.

| Port | Direction | Function |
|---|---|---|
| `cmp` | input | comparator output, 1 for a positive cell voltage (VIN below VCM) |
| `mode[1:0]` | input | 00 auto, 01 force positive, 10 force negative, 11 power-down |
| `clk` | input | filter clock, 10 kHz to 1 MHz |
| `rst_n` | input | asynchronous reset, active low |
| `bias_ok` | input | high once the comparator's bias works |
| `en_pos`, `en_neg` | output | path enables, also POL (`en_pos`) |
| `pd` | output | power-down |

In the forced modes and in power-down the outputs are a combinational function of MODE.
In auto mode the comparator is synchronised by two flip-flops and a 3-bit counter counts
the run of equal samples. The polarity is taken, and the matching path enabled, on the
fourth equal sample, six CLK edges after the comparator settles. The filter is cleared
while RSTN is low, in power-down and while `bias_ok` is low, so after any of them both
paths stay off until four samples of a working comparator have been taken (case 3 of
the second review). The counter starts at -3, so the two reset values that leave the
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
the RTL, through 2 ns edges, and compares its three outputs with the RTL's outputs of
that same run, 100 ns before each of the 640 rising CLK edges. `make netlist` writes both
as PWL sources (`benches/logic_stimulus.py`). We first ran the RTL inside ngspice with
`d_cosim`. Verilator reorders a module's ports there, and with Icarus the digital bridges
needed a step limit of 20 ns. Without it some flip-flop transitions were integrated
wrongly, and the count of differing samples changed from run to run. With plain PWL
sources the default step gives no mismatch and the run takes half the time.

## Results on the schematic

All figures are from `signoff run signoff/potentiostat.toml` on the schematics (layout
absent), at the commit that added this note. The benches are `benches/dc.sp`,
`benches/loop.sp`, `benches/ota.sp` and `benches/startup.sp`. The same runs are made one
bench at a time with `signoff sim signoff/potentiostat.toml BENCH --schematic`, with
`--corner` and `--samples 30` for the mismatch rows.

| Row | Limit | Worst | Where |
|---|---|---|---|
| RE error, forced modes | at most 10 mV | 0.83 mV | ff_hot |
| RE error, 30 samples | at most 10 mV | 3.40 mV | tt, sample 27 |
| copy error, 100 nA to 1 uA | at most 3 % | 0.083 % | fs_cold |
| copy error, 30 samples at tt | at most 3 % | 1.68 % | tt, sample 7 |
| copy error, 30 samples at -40 C | at most 3 % | 2.07 % | fs_cold, sample 7 |
| phase margin, 50 nA to 1.15 uA, both polarities | at least 55 deg | 72.4 deg | ss_cold |
| gain margin | at least 10 dB | 45.4 dB | ss_cold |
| supply current without the cell current | at most 150 uA | 63.6 uA | ff_hot |
| start-up ratio, both ramps | at least 0.9 | 0.99999 | ff_hot |
| conducting reference current | 0.7 uA to 1.3 uA | 0.80 uA | ss_cold |
| release from power-down | at least 0.9 | 0.99999 | ff_hot |
| OTA gain over ranges and swing | 47 dB to 53 dB | 47.0 dB and 52.7 dB | ff_hot and ss_cold |
| OTA g_ota over the input range | at least 200 uS | 224.9 uS | ff_hot |
| OTA offset, 30 samples at tt and ss_cold | within 6 mV | 3.67 mV | ss_cold, sample 21 |
| OTA supply current | at most 60 uA | 46.3 uA | ff_hot |
| OTA power-down current | at most 100 nA | 1.9 nA | sf_hot |
| op-amp gain (stretch) | at least 67.8 dB | 47.8 dB | ff_hot, missed |

The copy error's sigma at 100 nA over the 30 samples is 0.44 % (tt) and 0.56 % (ss_cold
and fs_cold) in the positive path, and 0.64 % (tt) and 0.79 % (-40 C) in the negative
path. The positive path's figure is lower than the root sum of its two mirrors on their
own benches (0.58 % and 0.51 % at -40 C), which we put down to the spread of 30 samples.

The loop's crossover lies between about 90 Hz (50 nA, 85 C) and 3.3 kHz (1.15 uA,
-40 C), and the least margin is at VIN = 0.5 V in the positive path at ss_cold, as the
plan expected. By hand, with the OTA bench's A0 of 365 and pole of 12.6 kHz at ss_cold
and g_d of 24.7 uS, the crossover is 4.0 kHz and the margin 90 deg - atan(4.0/12.6) =
72.4 deg. The loop bench gives 72.4 deg at a crossover of 3.2 kHz, lower because the real
bias feeds the OTA 0.80 uA instead of the OTA bench's 1 uA. At that crossover the
single-pole estimate is 75.7 deg, which leaves about 3 deg to the poles it omits.

The OTA bench feeds IBIAS from an ideal 1 uA source. In `potentiostat_core` the bias
block gives 0.80 uA to 1.14 uA, and the loop and dc rows above were run with it.

The op-amp gain stretch row is missed, as the plan expected: the gain is held near 50 dB
on purpose to keep the loop stable.

## Half-width copy cascode

The fault `cascode_half_width` halves both fingers of MN6's cascode and leaves MN5's
alone. On the forced-mode core it moves the worst copy error from 0.07 % to 0.08 % up to
0.59 % to 0.73 % over the corners (the faults check of `signoff run signoff/potentiostat.toml`), far inside the 3 % row, so the fault is not caught and
stands as a listed miss. The plan's fault relied on strong-inversion cascodes, where the
same change put MN6 into triode and moved the copy by 9 % to 12 %. The output-resistance
row of the mirror is locked and was not thinned to catch it.

## Open items

- The comparator and the top `potentiostat` are not drawn, so the locked rows of the
  block stay open and the forced-mode core holds their limits meanwhile. The mode logic
  exists as RTL and as a transistor netlist, without a layout.
- The flip-flop races through on slow CLK edges. On the schematic at tt a three-stage
  shift register failed with 60 ns edges and worked with 30 ns. The extracted cell worked
  with 40 ns edges at tt and both cold corners and with 80 ns at the hot corners. The
  CLK pin drives the eight flip-flops directly, so the datasheet must limit the CLK edge
  time, or the mode logic needs a clock buffer.
- The return mirror takes its bias current from the bias block's second output, which is
  meant for the comparator. The bias block needs a third output once the comparator is
  placed.
- The sub-block schematics are SPICE netlists under `cells/`. They are not drawn in
  xschem yet.
- The area is at risk (see Paths).
- The bias current follows VDD at about 15 % per volt, which the supply-range stretch rows
  will show.
