# Potentiostat floorplan

The floorplan places every sub-block of the potentiostat as the box of its own layout,
ring included, in shelves from the bottom up. A block that is not drawn yet stands in as
an estimate and is marked so. `make floorplan` reads the boxes from `build/gds`, prints
them with the core they predict, searches for the shelves of least core, and draws the
picture below from the blocks' own layers (`blocks/potentiostat/floorplan.py`, plan in
`blocks/potentiostat/floorplan.toml`). `doc/floorplan.png` is the committed copy of
`build/floorplan/floorplan.png`.

![floorplan](floorplan.png)

Every sub-block is drawn now. The plan predicts a core of 356.42 x 202.29 um, which is
72,100 um2 against the 36,000 um2 of the core area row, twice the row. The boxes alone
sum to 55,285 um2. The row stays open in `signoff/pending` with this figure, for the
reasons under Analysis.

| Shelf, from the bottom | Blocks | Height (um) |
|---|---|---|
| 1 | `comparator`, `gate_switch`, `ota` | 66.33 |
| 2 | `path_pos`, `rm` | 44.53 |
| 3 | `path_neg`, `bias` | 44.38 |
| 4 | `mode_logic`, `return_mirror` | 29.05 |

## Rules of the plan

- Shelves are 6 um apart, room for ten metal3 tracks at 0.6 um pitch. Blocks in a shelf
  are 3 um apart, room for five metal4 tracks.
- Two neighbours with rings of one kind (both p-tap or both n-well) share the ring
  side, so they overlap by 1.3 um instead of keeping the 3 um gap. A block holding both
  kinds of ring shares nothing.
- The top level routes on metal3 and metal4. The path mirrors and R_M use neither inside
  their rings, so wires can also cross them.
- The search tries every split of the blocks into at most five shelves. On a shelf,
  blocks of one ring kind stand together, so they share their ring sides.
- Estimates were the schematic's gate area over the fill that drawn blocks of the same
  kind reached: 0.5 for rows of 20 um fingers and 0.35 for small devices.

## Gate area and fill

The copy-error and offset rows over mismatch set most of the gate area (see the sizing
notes in the primitives note and the potentiostat design note). The schematics hold
20,235 um2 of MOS gate and 811 um2 of `res_high_po` body.

| Block | Gate or body (um2) | Box (um) | Box (um2) | Fill |
|---|---|---|---|---|
| `ota` | 4,173 | 239.71 x 66.33 | 15,900 | 0.26 |
| `path_pos` | 5,344 | 256.20 x 42.21 | 10,814 | 0.49 |
| `path_neg` | 6,144 | 232.29 x 43.90 | 10,198 | 0.60 |
| `return_mirror` | 2,512 | 189.93 x 29.05 | 5,517 | 0.46 |
| `bias` | 1,445 | 121.13 x 44.38 | 5,376 | 0.27 |
| `comparator` | 848 | 90.97 x 47.33 | 4,305 | 0.20 |
| `mode_logic` | 227 | 99.50 x 16.96 | 1,688 | 0.13 |
| `rm` | 343 | 27.19 x 44.53 | 1,211 | 0.28 |
| `gate_switch` | 10 | 7.99 x 34.67 | 277 | 0.04 |

## Attempts

Each core below is the one `make floorplan` printed at the commit named.

| # | Commit | Change | Sum of boxes (um2) | Core (um2) |
|---|---|---|---|---|
| 1 | `7b844cc` | path mirrors in one row each, return mirror and R_M drawn, the rest estimated | 51,638 | 75,232 |
| 2 | `1f3d7a2` | mirror generator: two folded rows, rails on the tap, shared end dummies; `path_pos` one row on the tap, `path_neg` folded | 52,216 | 82,581 |
| 3 | `71743ac` | shorter tracks and no dummies on devices that match nothing (return mirror, bias, comparator), `path_pos` folded too, shelves from the search | 57,078 | 72,100 |

- Attempt 1 put each path mirror on a shelf of its own. The one-row mirrors set the core
  width at 476 um, and the blocks of small devices filled the shelves above.
- Attempt 2 shrank `path_pos` from 10,519 um2 to 9,752 um2 and `path_neg` from
  10,415 um2 to 10,198 um2. In the shelves of attempt 1 the folded `path_neg` stood alone
  on a shelf twice as tall, so the core grew. In runs of the floorplan script on the
  other drawings, both mirrors in one row gave 72,602 um2, but the one-row `mirror_p`
  failed its cold mismatch row on the fixed seed, and both mirrors folded on one shelf
  gave 73,148 um2.
- Attempt 3 drew the return mirror's 13 channel tracks on five levels (6,894 um2 to
  5,517 um2), drew the start-up chain, the READY chain and the hysteresis stack without
  dummies or inner contacts (bias 6,280 um2 to 5,376 um2, comparator 7,688 um2 to
  4,305 um2), folded `path_pos` (10,814 um2, taller but half as wide) and took the
  shelves from the search. The OTA, drawn in the same step, came to 15,900 um2 against
  its 12,100 um2 estimate, which took back most of the gain.

## Analysis

The row cannot be met by arranging these blocks. Their boxes alone sum to 55,285 um2,
1.5 times the row, before any channel. The schematics hold 21,046 um2 of gate and
resistor body, so meeting the row with the plan's 3,500 um2 of channels and top-level
wiring would take a mean fill of 0.65 over every block. The best block reaches 0.60
(`path_neg`), a row of 20 um fingers with full dummies and its ring. The blocks of small
devices reach 0.04 to 0.28, because their rings, taps and tracks do not shrink with the
devices.

Two larger levers remain, and neither is a layout change alone.

- The gate area is set by the copy-error rows over mismatch (the path mirrors alone hold
  11,488 um2) and by the offset rows of the OTA and the comparator. Less gate means
  missing those rows.
- Dummies at L = 20 um are full fingers and the primitives draw one ring for each
  block. Sharing rings across block edges and dropping end dummies would change the
  matching that the signed-off primitives give.

The plan's area table assumed 4,000 um2 and 4,600 um2 for the path mirrors, before the
mismatch sizing of the second design-review finding doubled their gate.
