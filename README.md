# Limpa

Limpa is a library of analog layout primitives for the SkyWater SKY130 process, written as
Magic 8.3 Tcl generators: a device row, a cascode mirror with dummies and interdigitation,
a common-centroid pair, a `res_high_po` resistor array, and p-tap and n-well guard rings.
Blocks are built from these primitives only, using `sky130_fd_pr__nfet_g5v0d10v5` and
`sky130_fd_pr__pfet_g5v0d10v5` at 3.3 V and `sky130_fd_pr__res_high_po`. The first block
is a unified potentiostat for amperometric glucose sensors. Its sub-blocks are laid out
from the primitives and the top level is not assembled yet (`doc/potentiostat_design.md`,
`doc/floorplan.md`). Its mode logic is synthesised onto 3.3 V logic cells of the
library's own (`doc/primitives.md`).

## Set-up

Both commands are run from the repository root on a machine with the tools below.

```
make signoff     # builds every layout and netlist from source and runs sign-off
make test        # the project's own tests and checks, then sign-off, as CI runs it
```

`bash .ci/run` installs what is missing, sets a private empty HOME, runs `make test` and
prints the open rows of `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| Magic 8.3 | the generators, and GDS output |
| `signoff` | the project's sign-off: KLayout and Magic DRC, netgen LVS, Magic extraction and the ngspice benches over corners and mismatch |
| ngspice | benches, through `signoff`, the logic cells' characterisation and the copy cross-check |
| Yosys | synthesis of the mode logic onto the logic cells |
| Icarus Verilog | the mode logic's tests and the logic bench's vectors |
| KLayout (the `klayout` Python module of `$PYTHON_EXE`) | the project's own layout checks |
| the SKY130A PDK under `$PDK_ROOT` | models, Magic technology and rule decks |

Only a last line of `SIGNOFF PASS` from `signoff run` means a configuration is signed off.
`SIGNOFF OPEN` means every failing item is listed in `signoff/pending` with its reason, and
is not a sign-off.

## Layout

| Folder | Holds |
|---|---|
| `primitives/` | one Magic Tcl generator per primitive, and their shared helpers |
| `cells/` | sized primitive instances (a short Tcl call and a SPICE schematic each), and the SPICE schematics of the potentiostat's sub-blocks |
| `blocks/` | the sub-block layouts, each assembled from primitive instances by `blocks/NAME/layout.tcl`, the shared wiring and row-placement helpers in `blocks/lib.tcl`, and the potentiostat's floorplan |
| `benches/` | ngspice decks that `signoff` runs on the extracted netlists |
| `checks/` | the project's own checks: guard-ring containment and ring strap resistance on the layouts, and the copy cross-check, which compares the dc bench's V(RM) and POL in the sign-off report with the cell current of a separate ngspice run (`make crosscheck`) |
| `rtl/`, `synth/` | the mode logic, its synthesis script and the writer of its transistor netlist |
| `lib/` | the logic cells' characteriser and its Liberty files, one per corner |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | tests of the generators, the checks and the mode logic; `tests/cases/` holds inputs we write |
| `doc/` | design notes |
