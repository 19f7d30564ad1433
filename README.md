# multivolt-hardlib

multivolt-hardlib is a 3.3 V standard-cell library for IHP SG13G2 thick-oxide rows, made for a spacecraft housekeeping domain. It receives 1.2 V core signals through low-to-high level shifters and holds state in upset-hardened DICE latches and flip-flops. Every device is an sg13_hv_nmos or sg13_hv_pmos inside ThickGateOx, so a row of cells is one thick-oxide region.

Each cell is drawn from source on every build by the library's own PCells (Python on klayout.db). No layout is committed as GDS.

## Cells

These cells are built now. The areas are the figures `mvh_inv_x1.area_um2` and `mvh_tap.area_um2` of the `signoff run` in the CI runs listed under Build times.

| Cell | Function | Pins | Size (um) | Area (um2) |
|---|---|---|---|---|
| mvh_inv_x1 | Y = !A | A, Y, VDD, VSS | 1.92 by 5.04 | 9.6768 |
| mvh_tap | NWell tie to VDD, substrate tie to VSS | VDD, VSS | 0.96 by 5.04 | 4.8384 |

The cells are tapless. You place mvh_tap every 30 um in each row, which keeps every active area within the 20 um of the *SG13G2 Layout Rules* (section 7.2.2, LU.a and LU.b).

## Row

The row template is tech/template.toml, and every PCell and assembler reads it. The rule values that the PCells use are in tech/rules.toml, each under its rule name and section of the *SG13G2 Layout Rules*. tech/layers.toml is generated from the kit's own layer map by `make layers`.

| Item | Value |
|---|---|
| Site | mvh_site, 0.48 um by 5.04 um, CLASS CORE, SYMMETRY Y |
| Rails | VSS at the bottom edge and VDD at the top edge, Metal1, 0.48 um wide, centred on the edge |
| Metal1 tracks | horizontal, every 0.42 um from the bottom edge |
| Metal2 tracks | vertical, every 0.48 um from the left edge |
| NWell and pSD | from 2.10 um above the bottom edge to the top edge |
| ThickGateOx, DigiBnd, prBoundary | the whole cell box |
| Gate length | 0.45 um for both device kinds |

Rows abut and flip on the shared rails. The rows do not abut sg13g2_stdcell, so the library has a site of its own.

## Tools

You need the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), Python 3.11 with the packages in requirements.txt, GNU Make, and the machine's `signoff` command. `signoff` is the library's sign-off: it runs the kit's DRC deck, Magic and Netgen for LVS and extraction, and ngspice. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## Build

You set up a fresh machine with two commands:

```
make          # draw every cell, write its LEF and extract its netlist
make check    # the same, then the tests and signoff run signoff/hardlib.toml
```

Every step has a target for one cell, so you can rebuild a single cell:

```
make gds CELL=mvh_inv_x1
make lef CELL=mvh_inv_x1
make extract CELL=mvh_inv_x1
```

| Output | Written by |
|---|---|
| build/gds/NAME.gds | hardlib/layout/cells.py |
| build/lef/NAME.lef, build/lef/mvh_site.lef | hardlib/views/lef.py |
| build/extracted/NAME.spice | `signoff extract` |
| build/signoff/hardlib/report.json | `signoff run` |

The committed LEF files in lef/ must equal the built ones, which `signoff run` checks. After a change to a layout, run `make views` and commit lef/.

Each Make stage prints its wall time as `stage NAME: SECONDS s`. CI runs `bash .ci/run`, which installs the Python packages, runs `make check` and prints signoff/pending.

## Build times

Each Make stage prints its wall time. The figures below come from two runs of `bash .ci/run` on clean clones of the tree just before this table was added, one on the 8-core development machine and one limited to two of its cores with `taskset -c 0,1`. The stages that later steps add (characterisation, benches and study, block, faults) are not built yet.

| Stage | 8 cores (s) | 2 cores (s) |
|---|---|---|
| gds | 0.7 | 0.6 |
| lef | 1.0 | 0.8 |
| extract | 3.0 | 3.0 |
| test | 1.2 | 1.2 |
| signoff | 12.0 | 23.6 |
| whole .ci/run | 19.2 | 30.4 |

## Open items

signoff/pending lists every figure that is not met yet and every cell, bench, study, block step and fault of the plan that is not built yet, each with its reason. No release is cut while it holds a row. The project's review table is doc/design_review.rst.

## Source tree

| Folder | Contents |
|---|---|
| tech/ | row template, rule table, layer table |
| cells/ | one hand-written schematic per cell |
| hardlib/layout/ | PCells and cell assemblers |
| hardlib/views/ | LEF writer |
| lef/ | committed LEF abstracts |
| signoff/ | sign-off configuration, the locked specification, the pending list |
| tests/ | pytest tests and their inputs |
| doc/ | review table |
