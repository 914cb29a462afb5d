# Potentiostat floorplan

The floorplan places every sub-block of the potentiostat as the box of its own layout,
ring included, in shelves from the bottom up. A block that is not drawn yet stands in as
an estimate and is marked so. `make floorplan` reads the boxes from `build/gds`, prints
them with the core they predict, and draws the picture below from the blocks' own layers
(`blocks/potentiostat/floorplan.py`, plan in `blocks/potentiostat/floorplan.toml`).
`doc/floorplan.png` is the committed copy of `build/floorplan/floorplan.png`.

![floorplan](floorplan.png)

## Rules of the plan

- Shelves are 6 um apart, room for ten metal3 tracks at 0.6 um pitch. Blocks in a shelf
  are 3 um apart, room for five metal4 tracks.
- Two neighbours with rings of one kind (both p-tap or both n-well) share the ring
  side, so they overlap by 1.3 um instead of keeping the 3 um gap. A block holding both
  kinds of ring shares nothing.
- The top level routes on metal3 and metal4. The path mirrors and R_M use neither inside
  their rings, so wires can also cross them.
- Estimates are the schematic's gate area over the fill that drawn blocks of the same
  kind reach: 0.5 for rows of 20 um fingers and 0.35 for small devices.

## Gate area and fill

The copy-error rows over mismatch set most of the gate area (see the sizing notes in the
primitives note and the potentiostat design note). The schematic holds 20,223 um2 of MOS
gate and 811 um2 of `res_high_po` body.

| Drawn cell | Gate or body (um2) | Box (um2) | Fill |
|---|---|---|---|
| `mirror_n`, `path_pos` | 5,344 | 10,519 | 0.51 |
| `mirror_p`, `path_neg` | 6,144 | 10,415 | 0.59 |
| `pair_n` | 221 | 747 | 0.30 |
| `pair_p` | 480 | 1,180 | 0.41 |
| `res_array` | 1,805 | 3,376 | 0.53 |
| `rm` | 343 | 1,211 | 0.28 |

To fit 36,000 um2 with the plan's 3,500 um2 of rings, spacing and top-level wiring, the
boxes may hold 32,500 um2, which is a mean fill of 0.62 over the schematic's gate. That
is above the best block drawn so far, and the blocks of small devices (OTA, bias,
comparator, gate switch, logic) reach much less.
