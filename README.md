# Felqo

Felqo is a Tcl library of hand-drawn leaf cells that Magic tiles into matched
structures on IHP SG13G2: HBT pairs, quads and mirrors, HV NMOS and PMOS
mirror rows, MIM arrays and matched rppd pairs. Each structure is described once in Tcl
(`structures/`), and that one description gives its GDS, its `.mag` view and
its LVS netlist, so the matching that a translinear loop depends on survives
from schematic to layout. The library is being proved on the translinear CCII
quadrature oscillator of "Highly efficient current-controlled quadrature
oscillator with optimized CCII" (Informacije MIDEM, 2016), built as a 400 to
800 MHz quadrature clock source for a wireline clock-recovery loop.

## 1 Set-up

Two commands set up a fresh machine of the `chip` kind, where the EDA tools
and the kit are already installed:

    apt-get install -y --no-install-recommends make tcl8.6 patch
    export PDK_ROOT=/opt/pdk

Then `make` builds every view and `make test` passes the tests:

    make          # build/gds/*.gds, build/lef/*.lef, build/mag/*/, build/spice/*.spice
    make test     # unit tests, studies, own checks, signoff run signoff/qosc.toml

`.ci/run` does the same on a clean clone, with an empty HOME, and prints the
open items of `signoff/pending`. `make help` lists every target with a line
each. `make checks` runs the own checks alone, `make budget` measures the
run times that `doc/run_budget.rst` records, and `make characterise` runs
the conveyor benches that `doc/ccii.rst` reports (into `build/characterise/`),
`make path-units` the output-mirror unit study of the path conveyor
(into `build/path_units/`), and `make parasitics` the extracted capacitance
on the conveyor's inner nodes (into `build/parasitics/`).
A failed build step prints the project's own error line first (for a
description, the structure and its key), then the last lines of the tool's
log under `build/log/`.

## 2 Tools

The tools below are needed and are used where the machine has them.

| Tool | Version seen | Used for |
|---|---|---|
| Magic | 8.3.629 | drawing the leaf cells and tilings, GDS output |
| KLayout | 0.30.8 | the kit's npn13G2 PCell, the kit's DRC deck |
| Netgen | 1.5.321 | LVS, through `signoff` |
| ngspice | 45 | benches and study decks |
| `signoff` | 1.6c | the project's sign-off |
| tclsh | 8.6 | descriptions, plans, netlists, unit tests |
| Python with the klayout module | 3.11, klayout 0.30.12 | own layout checks (`PYTHON_EXE`, default `python3`) |
| IHP SG13G2 kit | 0.3.0, in `$PDK_ROOT/ihp-sg13g2` | PCells, Magic technology, DRC deck, models |

`signoff run signoff/qosc.toml` is the sign-off of this project. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is listed in `signoff/pending`, which is the state while the
oscillator is being built.

Every package that the specification names (the kit ihp-sg13g2 with npn13G2,
sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim, and its `.spiceinit`) is served
on this machine, so none is replaced.

## 3 Layout of the repository

| Folder | Contents |
|---|---|
| `lib/` | the Tcl package `felqo` (descriptions, plans, the leaves `leaf_hbt`, `leaf_mos`, `leaf_mim` and `leaf_rppd`, tiler, netlist writer, blocks), the conveyor expressions `ccii_model.tcl`, the PCell script and the build steps |
| `cells/` | hand-written schematics of the circuit cells: the conveyors `ccii` and `ccii_lz`, and the path conveyors `ccii_p` and `ccii_p_lz`; the block script `ccii.tcl`, which lays out `ccii` from the tilings `ccii_pbias`, `ccii_hbt` and `ccii_nbias` |
| `structures/` | one description for each matched structure |
| `benches/` | ngspice decks and their post scripts (`ccii_op` and `ccii_ac` for each conveyor cell around the shared bodies `ccii_op.inc` and `ccii_ac.inc`, `ccii_path`, `ccii_post.tcl`), the node capacitance script `node_caps.tcl`, the mirror unit study (`path_units.tcl`, `path_units_table.tcl`); `benches/study/` and `benches/matching/` hold decks that no block signs off |
| `checks/` | own checks: centroid, guard ring, LU.b, wide-metal spacing on the tilings; the conveyor pairs (`ccii` and `ccii_lz`, and `ccii_p` and `ccii_p_lz`, each alike outside the Z source) |
| `signoff/` | `qosc.toml`, the locked `qosc.limits.toml`, and `pending` |
| `tests/` | `run.tcl`, the test files, `cases/` (inputs written here), `fixtures/` (files taken from elsewhere), `faults/` (planted patches) and `misses` |
| `doc/` | the library datasheet, own checks, design review table, bench rules and run budget |

Nothing under `build/` is committed. The kit's npn13G2 core is generated there
by its own PCell at every build.

## 4 Documents

- `doc/library.rst`: leaf cells, tiler, the tilings with their areas, and blocks.
- `doc/checks.rst`: the own layout checks, their planted cases, the faults and the gradient bench.
- `doc/ccii.rst`: the conveyor datasheet: circuit, expressions, benches, rows, characterisation, layout and the extracted cell.
- `doc/design_review.rst`: the review findings and what covers each.
- `doc/bench_plan.rst`: rules fixed for the benches and the conveyor to come.
- `doc/run_budget.rst`: measured build and check times.
