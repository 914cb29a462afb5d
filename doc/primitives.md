# Primitives

The primitives are Magic Tcl procedures under `primitives/`. Each draws into a child cell
of its own, named with its prefix, so that a block or a check can find every instance by
name. Shapes are drawn with `box` and `paint` on the 5 nm grid, and no kit generator or
kit cell is read.

## Device row

`lp::device_row` draws one row of g5v0d10v5 fingers of a single W and L from a pattern
string such as `DAABBBBAAD`. Letter `D` is a dummy whose gate, source and drain sit on the
rail. Every other letter names a device by its gate, source and drain nets. Each finger is
turned source-left or drain-left so that neighbours share a strip where they can, and a
diffusion break is drawn wherever they share no net. Gates are contacted below the
diffusion, and source and drain strips rise in local interconnect. Every net gets one
metal1 track across the full row, gate nets below and the rest above, unless it is given
a level.

A pattern made of `AABBBBAA` groups has the rail on every outer strip, so its dummies join
the row with no break. The cascode rows have breaks between every pair of devices, since
two cascodes share no net.

Two options serve devices that match nothing, such as a start-up pull-up chain. With
`-ends bare` a pattern may start and end on a device, and the row needs no rail. A net
listed in `-inner` joins two neighbouring fingers in the diffusion alone, as the nodes
inside a series stack do, and gets neither contact nor track. The generator refuses an
inner net that is a gate or that is not exactly one shared strip.

With `-levels` a net above the row is put on a numbered track level (0 nearest the
diffusion), and its track runs only from its first strip to its last. Nets whose spans
do not overlap can then share a level, which suits the joints of series stacks, since
each joins two strips a few fingers apart. The tracks of the other nets lie on the
levels above. The generator refuses two nets closer than 0.14 um on one level and a level
for a gate net. The row returns each track's span, so that a block can join or leave a
short track where it ends.

## Guard ring

`lp::guard_ring` draws a closed tap ring of 0.6 um around a hole, with contacts, local
interconnect and metal1 along its whole length. A `ptap` ring ties the substrate. An
`nwell` ring sits in an n-well that reaches 0.33 um past it and covers the hole, so the
PMOS inside takes its body from the ring. Bars across the hole keep every device within
the 15 um tap distance of the latch-up rules. The ring's n-well, tap and clearance cost
about 1.3 um on each side.

## Cascode mirror

`lp::cascode_mirror` places a mirror row and a cascode row inside one ring. The rows are
stacked over a tap bar, or placed side by side with their diffusion tops level, whichever
gives the smaller ring. Side by side, the cascode source tracks of both rows line up and
join straight across the gap. The rail carries the sources, the dummies and the ring. The
mirror gate is a port of its own, because the potentiostat's paths drive it from the OTA,
and `-diode 1` joins it to the input for a plain mirror.

A long mirror can be folded with `-rows 2`. The second row is the first with A and B
swapped (reversed for a ratio other than 1), so each device keeps its centre on the
middle of the array in x and in y. The cascode row is folded the same way beside the
mirror rows, or kept whole above them. Two options shorten the ring in one row or two:

- With `-tap 1` the rail strips and dummy gates run down in local interconnect to the tap
  below the row, and the rail needs no metal1 track. A mirror row narrower than its
  cascode row (13.5 um against 16 um in `mirror_n`) reaches down to the cascode's tap.
- With `-share 1` the cascode row beside a mirror row has no left dummy of its own. It
  starts one diffusion break after the mirror row's end dummy.

NMOS rows keep the default 0.4 um from their p-tap ring, because Magic's full rules ask
for 0.37 um from MV n-diffusion to a p-tap (diff/tap.15b). PMOS rows may come 0.3 um from
their n-tap ring.

## Common-centroid pair

`lp::cc_pair` draws two device rows of equal length, ABBA... over BAAB..., so each device
has its fingers spread over both rows about one centre. Each row has a dummy at both ends
on the rail. Metal2 columns at the left end join the two rows' tracks of each net, and
the common source strap is one of them. Rows with fingers wider than 6 um get a tap bar
between them.

## Resistor array

`lp::res_array` draws parallel `res_high_po` strips of one width and length in pattern
order, with a dummy strip at each end on the rail, inside a p-tap ring 0.6 um away. Each
strip ends in 2.16 um of poly contact. A letter's strips are chained end to end in
pattern order (`-join series`) or all joined at both ends (`-join parallel`). Each letter
has one metal1 row at each end for its joints and ports, and local interconnect columns
reach them from the strip ends. Magic extracts a strip 0.16 um longer than its drawn body,
so the body is drawn that much shorter than the model length asked for.

A block can hold the array in a ring of its own. With `-ring 0` no ring is drawn, and the
block ties the two rail rows to its ring. With `-rows shared` every letter shares one
metal1 row at each end, which needs each letter's strips side by side, and a port is a
stub over its own strip end.

## Parameter checks

A length above 20 um or below 0.5 um, a width below 0.42 um, a size off the 5 nm grid,
a cascode shorter than 4 um, a finger wider than 24 um (its middle would lie more than
15 um from a tap), an odd column count of a pair, a resistor strip width that
`res_high_po` does not come in, a strip shorter than 0.5 um or longer than 100 um, and
any garbled argument are refused with an error that names the parameter. `tests/primitives_test.tcl` runs in Magic and tries a value just past and just
inside each limit.

## Signed-off instances

| Cell | Devices | Ports |
|---|---|---|
| `ring_ptap` | one NMOS, 1/0.5 um, with dummies on its source, in a p-tap ring that is its body | D G S B |
| `ring_nwell` | one PMOS, 1/0.5 um, with dummies on its source, in an n-well ring that is its body | D G S B |
| `mirror_n` | NMOS 1:1, mirror devices 8 fingers of 13.5/20 um (2,160 um2 each), cascodes 2 fingers of 16/16 um | G VC IN OUT VSS |
| `mirror_p` | PMOS 1:1, mirror devices 8 fingers of 18/20 um (2,880 um2 each), cascodes 2 fingers of 12/8 um | G VC IN OUT VDD |
| `pair_n` | NMOS pair, 4 fingers of 24/1.15 um a device (110 um2) | INP INN DA DB S VSS |
| `pair_p` | PMOS pair, 10 fingers of 24/1 um a device (240 um2) | INP INN DA DB S VDD |
| `res_array` | two halves of 16 strips of 1.41/40 um in series, ABBA order, about 152 kOhm a half | A1 A2 B1 B2 VSS |

`mirror_n` and `mirror_p` are both drawn in two folded rows on the tap with shared
dummies. These are the shapes of `path_pos` and
`path_neg`, whose schematics are these mirrors.

The mirror benches diode-connect G to IN and take the cascode gate from a replica of the
cascode carrying the bench current on 0.25 V (`vrs`). That 0.25 V is the V_ds that the
bias block must give the mirror devices.

### Sizing

At 100 nA the mirror devices are in weak inversion and already at the longest channel of
one device, so only gate area lowers the copy error. The kit's threshold mismatch is about
8.2 mV um (NMOS) and 12 mV um (PMOS) over the root of W L, and g_m/I_D at 100 nA rises
from about 18 per volt at 27 C to about 23 per volt at -40 C. The areas were set from
300-sample schematic runs at tt, ss_cold and fs_cold (`signoff sim ... --schematic
--samples 300`).

- The plan's 1,300 um2 NMOS device gave a copy sigma of 0.73 % at ss_cold, above the
  0.62 % of the positive path's budget. At 2,160 um2 it gave 0.56 %.
- The plan's 1,500 um2 PMOS device gave 1.02 % at ss_cold and failed the 30-sample row
  there (2.54 %). At 2,880 um2 the extracted cell gives 0.78 % at -40 C, so 3 sigma plus
  the 0.3 % systematic term is 2.65 %, below the 3 % row of the block. Reaching the plan's
  aim of 2.5 % would take about 3,600 um2 per device (0.70 % at -40 C), 1,440 um2 more
  gate for the pair, which the core area cannot spare.
- The cascodes are near weak inversion (NMOS 32/16 um, PMOS 24/8 um in total) because the
  output resistance row asks for 1 GOhm down to 0.65 V (up to 2.65 V for PMOS). The plan's
  strong-inversion NMOS cascode of 2/8 um gave 298 MOhm at tt and 165 MOhm at sf_hot.

The mirror gates are large: at 1.15 uA and ss_cold the NMOS mirror device has g_m of
24.7 uS and C_gg of 5.1 pF, against the 21 uS and 2.1 pF that the plan's loop estimate
took. The OTA and the loop must be checked against these gates.

### Figures

From `signoff run signoff/primitives.toml --only drc,lvs,pex,spec` on the extracted cells,
at the commit that last changed this table (the pair and resistor figures below come from
the same run). The sigma is that of the signed copy error at 100 nA and 1.65 V
(`copy_100n_pct`) over the 30 samples of the mismatch rows.

| Figure | mirror_n | mirror_p | Limit |
|---|---|---|---|
| error_pct, worst corner | 0.0243 % (sf_hot) | 0.0635 % (fs_cold) | at most 0.5 % |
| error_pct, 30 samples at tt | 1.19 % | 1.37 % | at most 2.5 % |
| error_pct, 30 samples at ss_cold and fs_cold | 1.50 % | 1.70 % | at most 2.5 % (project row) |
| rout_mohm, worst corner | 2,646 MOhm (sf_hot) | 3,785 MOhm (sf_hot) | at least 1,000 MOhm |
| copy sigma at 100 nA, tt / ss_cold / fs_cold | 0.559 / 0.708 / 0.708 % | 0.571 / 0.703 / 0.705 % | recorded |
| sub_rise_pct, tt | 0.0129 % | 0.0325 % | recorded |
| box | 256.20 by 42.21 um, 10,814 um2 | 232.29 by 43.90 um, 10,198 um2 | |

The kit's mismatch has no term for position, so a new layout of the same schematic moves
the mismatch figures only because its extracted netlist lists the devices and dummies in
another order, and each device takes another draw. The one-row drawing of `mirror_n`
(451.69 by 21.59 um, 9,752 um2) gave 0.84 % at tt and 1.06 % cold, with a sigma of
0.41 % to 0.52 %, and the two-row drawing above 1.19 % and 1.50 %. The one-row drawing of `mirror_p`
(411.78 by 22.58 um, 9,298 um2) failed the cold row with 2.59 % at fs_cold on the fixed
seed. Over eight seeds (`signoff sim signoff/primitives.toml mirror_p --corner
ss_cold,fs_cold --samples 30 --seed N`) the one-row and the two-row drawings each failed
the row on one seed, and the ss_cold sigma ranged from 0.63 % to 0.95 %, 0.77 % on
average. The PMOS sizing therefore meets the 2.5 % row with little margin, whichever way
it is drawn.

`sub_rise_pct` is the rise of the output current at 100 nA over the volt in which the copy
cascode reaches its largest V_ds (1.65 V to 2.65 V for NMOS, 1.65 V to 0.65 V for PMOS).
In the NMOS schematic at tt the BSIM4 substrate current of the copy cascode is 7.9 pA of
the 12.9 pA rise, and in the PMOS it is 0.12 pA, so the PMOS rise is channel conductance.

### Pairs and resistor array

The pairs are sized for the OTA's input pairs, which need g_ota of 200 uS from about
10 uA a device. g_m/I_D of these devices tops out near 20.5 per volt at 27 C however wide
they are, and a finger near 1 um long keeps g_ds low. The kit's pair mismatch is a
threshold difference only, about 11.6 mV um (NMOS) and 17.0 mV um (PMOS) over the root of
one device's area, so the offset follows gate area alone. In 300-sample schematic runs at
tt the offset sigma was 1.08 mV (`pair_n`) and 1.11 mV (`pair_p`). Four fingers of
24/1.15 um and six-finger options of the same area gave the same 300-sample sigma, and
the four-finger pair has fewer fingers to route. The NMOS pair also serves the comparator,
where it gives 200 uS at 1.65 V.

At 85 C the pairs give only 172 uS (`pair_n`, ff_hot) and 183 uS (`pair_p`, sf_hot) at
10 uA a device, which is the weak-inversion limit. The OTA needs about 12 uA a device when
hot to hold 200 uS.

The bench of each pair holds the drains at fixed voltages, about 1 V from the sources,
with a 20 uA tail, and finds the differential input at which the drain currents are
equal. The resistor bench applies the supply across both halves and compares their
currents.

| Figure | pair_n | pair_p | res_array | Limit |
|---|---|---|---|---|
| offset, mean - 3 sigma and mean + 3 sigma over 30 samples at tt | -3.52 / 2.91 mV | -2.91 / 3.03 mV | | at most 5 mV |
| ratio error, mean - 3 sigma and mean + 3 sigma over 30 samples at tt | | | -0.218 / 0.193 % | at most 1 % |
| g_m of the pair and g_m/I_D at tt, sample 1 | 203.9 uS, 20.4 /V | 212.0 uS, 21.2 /V | | |
| value of a half at tt, sample 1 | | | 151.8 kOhm | |
| area | 747 um2 | 1,180 um2 | 3,376 um2 | |

### Ring strap

The ring rows ask for the strap resistance between opposite corners. signoff's extracted
netlist of a ring keeps only its pin and the body ties of the devices, which Magic joins
to the ring through about 200 Ohm of tap diffusion at points of its own choosing, so a
bench finds no two nodes at opposite corners to measure between. These rows stay open
with a `tool:` reason, and `checks/ring_strap.py` stands in. It reads every `lp_ring_`
cell of a GDS and takes

    R = R_sheet * ((W - t) + (H - t)) / t / 2

for the metal1 strap of outer size W by H and width t, with the PDK's high-corner metal1
sheet resistance of 0.139 Ohm per square. Local interconnect and bars are left out, so the
figure is never below the drawn ring's. For `ring_ptap` and `ring_nwell` (5.25 um by
5.245 um) it gives 1.08 Ohm. A resistor grid solved over the same strap between its two
corner squares gives 0.99 Ohm (`tests/test_ring_strap.py`).

## Ring check

`checks/ring_check.py` reads a GDS and confirms that the diffusion and `res_high_po` poly
of every primitive instance (cells `lp_mirror_`, `lp_pair_`, `lp_res_`, `lp_row_` and
`lp_logic_`) lie wholly inside a hole of a closed ring of the right kind. A ring is the
tap of an `lp_ring_` cell, and it is closed where its merged tap has a hole. PMOS
diffusion (inside n-well) needs an n-well ring, and NMOS diffusion and resistor poly need
a p-tap ring. Device material in a cell that is neither a primitive nor a ring fails, as
does a file with no primitive, an empty file, a file that is not GDS and a missing file.
`make check` runs it on every GDS the build writes, and `tests/test_ring_check.py` runs
it on small layouts written by the test. The `mirror_without_ring` fault of
`signoff/primitives.toml` leaves the ring out of the cascode mirror, and the check must
fail on it.

It checks containment only. Diffusion drawn inside a ring cell, the 15 um tap distance,
the well margin and the ring's net are not checked, and a ring built from several cells
reads as open.

The mirrors' rings are long. The same formula gives 34.3 Ohm for `lp_ring_n` (255.8 um by
41.8 um) and 31.7 Ohm for `lp_ring_p` (231.6 um by 43.2 um). No row of the specification
applies to them, but a block that sends substrate current through them would need a
wider strap. With `-tap 1` the mirror sources return through the ring. In the one-row `mirror_n`
at 1 uA a device, 2 uA spread along about 105 Ohm of the lower side gave at most 0.1 mV
along the row, and each folded row is about half as long. The common centroid cancels the linear part, and the rest, about 3 uV
between A and B, moves the copy by less than 0.01 % at 23 per volt.

## Logic cells

`lp::logic` draws one 3.3 V static CMOS cell in g5v0d10v5 devices: an inverter (`inv`),
a two-input NAND (`nand2`), a two-input NOR (`nor2`) or a D flip-flop with an active-low
clear (`dffr`). Options `-p`, `-n` and `-l` set the PMOS width, the NMOS width and the
channel length, and default to the sizes of the schematics under `cells/`. Every cell
is drawn in one row of 7.045 um, with the PMOS in an n-well along the top and the NMOS
along the bottom, so the mode logic can place them side by side. Logic cells carry no
dummy fingers, because nothing in them needs matching.

The row, measured from the cell's bottom edge:

| Level | Span (um) |
|---|---|
| VSS rail, metal1 | 0 to 0.40 |
| p-tap strip, full width | 0 to 0.29 |
| NMOS diffusion, top-aligned | up to 2.16 |
| gate contact tracks in the gap | 2.435 and 2.835 |
| n-well, full width | 2.50 to 7.045 |
| PMOS diffusion, bottom-aligned | from 3.155 |
| n-tap strip, 0.33 um in from the sides | 6.425 to 6.715 |
| VDD rail, metal1 | 6.425 to 7.045 |

A poly column crosses both diffusions wherever a PMOS and an NMOS share a gate, and
neighbouring devices on a common net share their strip. Source and drain strips rise in
local interconnect to the rails or to metal1 tracks, and gates are contacted on the two
tracks in the gap.

The flip-flop holds, from left to right, the CLK and CB inverters, the R inverter, the
master with its keeper, the NOR, the NAND, the slave with its keeper and the output
inverter. Each clocked stack keeps the series order of the schematic. The four clock
columns have split poly, with the PMOS half contacted above the PMOS and the NMOS half
below the NMOS. CB and C run on two tracks above the PMOS, taken from their inverter
strips, and reach each NMOS half through local interconnect over the uncontacted strip
beside it. RN has a third track above the PMOS, and A has one track below the NMOS. The
flip-flop has two diffusion breaks in both rows, after the clock inverters and after the
NOR.

### Pins and sizes

Each signal pin is a metal2 stripe, 0.26 um wide, from the bottom edge to the top edge,
so a router can reach it from a channel above or below the row. No other metal2 is
drawn, and metal3 and above stay unused. The generator returns the cell's box, the pin
stripes and the rail boxes in internal units (5 nm). Places below are stripe centres
from the cell's left edge at the default sizes.

| Cell | P / N / L (um) | Width (um) | Area (um2) | Pins |
|---|---|---|---|---|
| `inv` | 1.5 / 0.75 / 0.5 | 1.69 | 11.91 | A 0.455, Y 1.235 |
| `nand2` | 1.5 / 1.5 / 0.5 | 2.48 | 17.47 | A 0.845, B 1.385, Y 2.025 |
| `nor2` | 3 / 0.75 / 0.5 | 2.48 | 17.47 | A 0.845, B 1.385, Y 2.025 |
| `dffr` | 1 / 0.5 / 0.5 | 14.62 | 103.00 | CLK 0.845, D 3.755, RN 2.965, Q 14.165 |

Eight flip-flops and forty two-input gates take about 1,500 um2 before routing. Widths
above what the row holds are refused. That is 3 um PMOS and 1.5 um NMOS for the gates,
and 1.88 um PMOS and 1.215 um NMOS for the flip-flop, whose extra tracks take the room.

### Abutment

Device diffusion keeps 0.33 um from the side edges, which the n-well needs around a PMOS
and an n-tap in a cell standing alone. Across a junction this leaves 0.66 um between
diffusions and 0.41 um between the implants of two cells. The p-tap strip, the n-well
and both rails run to the side edges and merge with the neighbour's. Both side edges keep
the same clearances, so a cell can be flipped left to right.

The thick-oxide (HVI) and HVNTM markers leave a slot of 0.29 um between the NMOS of two
abutted cells. Magic fills it in the parent cell when it writes the GDS, so a row must
be written by Magic from placed cells, as the instances are. A scratch row of 128 cells,
holding every ordered pair of the four cells in all four left-right flips inside one
p-tap ring, gave no error in Magic's full rules on the placed cells, and none in the
kit's KLayout deck or Magic's full rules on its written and flattened GDS (checked with
`signoff run --only drc` on a scratch configuration).

The row form (`-margin 0.15`) is for cells that are placed only in rows inside a ring
of the row's own, as in the mode logic. Diffusion and the n-tap keep 0.15 um from the
side edges, half the 0.3 um MV diffusion spacing, so each cell is 0.36 um narrower and
its pin stripes lie 0.18 um further left. The n-well no longer encloses the outer
diffusion of a row by the HV margin, so the row's own script draws 0.18 um more n-well
at both ends of each row. A margin under 0.15 um is refused. The lone cells and their
sign-off keep the default of 0.33 um.

Rows cannot share a rail by flipping one upside down. The tap contacts of the two rails
and the pin stripes of two cells would then meet at the shared edge. Stacked rows need a
routing channel between them, and facing n-wells of two rows must be 2.0 um apart (HV
n-well spacing) unless they are drawn as one.

### Ring clearance

The instances sit 1.2 um inside their p-tap ring. The ring's thick-oxide marker must then
either stay 0.7 um clear of the cell's or merge with it everywhere. Magic merges gaps
below 0.69 um only, and at a clearance of 0.5 um it merged part of the gap beside the
NMOS and left a notch that failed hvi.2a. At 1.2 um the markers stay apart, and the
PMOS and n-tap lie 1.53 um from the ring, against the 0.76 um of Magic's rule for MV
diffusion in an n-well to a p-tap (diff/tap.20). In the mode logic the ring stands
1.45 um from the ends of the rows, because the HVI of a row-form NAND2 reaches 0.53 um
past its side. The ring's long sides abut the p-tap strips of the rows, which it then
shares, so the markers merge there.

The same closing limit matters inside a cell. The HVI gap between the p-tap strip and the
NMOS is 0.695 um for an NMOS of 0.715 um, which neither merges nor meets hvi.2a, so that
one width is drawn a grid step lower and the gap closes.

### Parameter checks

A length above 20 um or below 0.5 um, a width below 0.42 um or above what the row holds, a
size off the 5 nm grid, an unknown function, an unknown option and a garbled argument are
refused with an error that names the parameter. `tests/logic_test.tcl` runs in Magic with
the same command line as `tests/primitives_test.tcl` and tries a value just past and just
inside each limit.

### Signed-off instances

| Cell | Devices | Ports | Area with ring (um2) |
|---|---|---|---|
| `logic_inv` | 2 | A Y VDD VSS | 62.3 |
| `logic_nand2` | 4 | A B Y VDD VSS | 71.0 |
| `logic_nor2` | 4 | A B Y VDD VSS | 71.0 |
| `logic_dffr` | 32 | D CLK RN Q VDD VSS | 204.8 |

Each instance places its `lp_logic_` cell in a p-tap ring and joins the ring to the VSS
rail on metal1 at both ends. Its ports are labelled in the top cell, the signal pins on
their metal2 stripes and VDD and VSS on the rails. DRC with both decks and LVS pass on
all four. A GDS carries no port order, so `signoff/logic_cells.toml` gives each cell its
`ports`. In a scratch transient
of the extracted `logic_dffr` at tt and at fs_cold, Q followed D on each rising CLK edge
and cleared while RN was low.

## Characterisation

`lib/characterise.py` writes one Liberty file per corner of `signoff/logic_cells.toml`
(`lib/limpa_logic__<corner>.lib`) from ngspice runs of the netlists that `signoff
extract` gives, with the kit's models of that corner. `make liberty` runs it, and its
output is committed, so it must be run again after any change to a logic cell's layout.
`signoff run signoff/logic_cells.toml` then simulates the cells afresh and compares.

| Item | How it is measured |
|---|---|
| Delay | 50 % of the input to 50 % of the output |
| Slew | 20 % to 80 % of the swing |
| Tables | 7 input slews from 0.05 ns to 3 ns by 7 loads from 1 fF to 50 fF |
| Setup, hold, recovery, removal | bisection to 0.5 ps on the simulated cell, at 4 slews from 0.05 ns to 3 ns of each pin |
| Minimum pulse width | the same bisection on CLK high and low and on RN low |
| Pin capacitance | charge drawn over the swing |
| Leakage | supply current in each input state |

The input edges are straight ramps. A run of all four cells at the five corners takes
about 23 minutes with five ngspice processes. The Liberty area of each cell is the size of
its LEF abstract, which is that of the signed-off instance with its ring, because
signoff compares the two. In the rows of the mode logic the bare `lp_logic_` cells take
between a fifth and a half of it.
