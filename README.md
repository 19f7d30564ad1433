# multivolt-hardlib

multivolt-hardlib is a 3.3 V standard-cell library for IHP SG13G2 thick-oxide rows, made for a spacecraft housekeeping domain. It receives 1.2 V core signals through low-to-high level shifters and holds state in upset-hardened DICE latches and flip-flops. Every device is an sg13_hv_nmos or sg13_hv_pmos inside ThickGateOx, so a row of cells is one thick-oxide region.

Each cell is drawn from source on every build by the library's own PCells (Python on klayout.db). No layout is committed as GDS.

## Cells

These cells are built now. The areas are the figures `CELL.area_um2` of the `signoff run` in the CI runs listed under Build times.

| Cell | Function | Pins | Size (um) | Area (um2) |
|---|---|---|---|---|
| mvh_dfrbp_dice_x1 | DICE flip-flop, rising edge, active-low reset | D, CLK, RESET_B, Q, Q_N, VDD, VSS | 35.04 by 5.04 (73 sites) | 176.6 |
| mvh_inv_x1 | Y = !A | A, Y, VDD, VSS | 1.44 by 5.04 (3 sites) | 7.2576 |
| mvh_lsefls_x1 | Y = A, with A from 0 to VDDL and Y from 0 to VDD | A, Y, VDD, VSS | 12.00 by 5.04 (25 sites) | 60.48 |
| mvh_tap | NWell tie to VDD, substrate tie to VSS | VDD, VSS | 0.96 by 5.04 (2 sites) | 4.8384 |

cells/library.toml gives each cell's function, from which the characteriser finds the arcs and the Verilog writer builds the model. The flip-flop is drawn and placed but not characterised yet, so it has no Liberty or Verilog view and is not in cells/library.toml. mvh_tap is a physical cell. Its Liberty entry has its area and supply pins, is marked dont_use and dont_touch, and has no arc.

The cells are tapless. You place mvh_tap at most every 36 um in each row, centre to centre, with a tap on each side of every flip-flop. The ties of mvh_tap span the heights of the cells' Activ, so the farthest active area, in the middle of a flip-flop, lies 17.87 um from a tie, within the 20 um of the *SG13G2 Layout Rules* (section 7.2.2, LU.a and LU.b). No check measures that distance on a block yet (finding V2 of the design review).

## Level shifter

mvh_lsefls_x1 is the EF-LS shifter of the thesis *Voltage Scaling Interfaces for Multi-Voltage Digital Systems* (section 5.1), drawn with sg13_hv devices. It takes a 1.2 V core signal on A and drives Y from the 3.3 V supply. It has no VDDL pin, so it sits in any row and needs no second supply. Its devices carry the thesis's names, and cells/mvh_lsefls_x1.spice is its schematic.

| Device | Size W/L (um) | Terminals | Role |
|---|---|---|---|
| MN1A, MN1B | 1.0/0.45 each | VDD to V1 to V, each gate on its drain | two diode drops that make the virtual supply V (the thesis's node A) while OUT is high |
| MP1 | 0.5/0.45 | VDD to V, gate on OUT | lifts V to VDD while OUT is low |
| MP2, MN2 | 1.0/0.45, 2.0/0.45 (two fingers) | V to B to VSS, gates on A | input inverter on the virtual supply |
| MP3 | 0.5/1.0 | VDD to OUT, gate on B | pulls OUT up when A is high |
| MN3 | 1.0/0.45 | A to OUT, gate on B | pass transistor that passes a low A to OUT |
| MP4, MN4 | 1.0/0.45, 1.0/0.45 | OUT to OUT_N | first buffer stage |
| MP5, MN5 | 2.0/0.45, 1.0/0.45 | OUT_N to Y | second buffer stage |
| MCB | 1.2/1.665 | gate on B, drain, source and body on VSS | gate capacitor that damps B on both edges of A |
| MCV | 2.0/4.0 | gate on V, drain, source and body on VDD | gate capacitor that holds V up while MP2 charges B |

With A high, OUT is high and MP1 is off, so V rests two thresholds under VDD and MP2 stays off. The cell then draws a static current of picoamperes, where a single drop left MP2 conducting. When A falls, MP2 charges B from V, MN3 pulls OUT down against MP3, and OUT turns MP1 on, which lifts V to VDD. MCV supplies the charge of B while V still rests low, because the diodes alone recharge V only slowly. A fast edge on A couples into B through MN2, MP2 and the channel of MN3, and MCB keeps every terminal pair within 3.6 V (finding U1 of the design review). The buffer keeps the load off the pass transistor. Without it, MN3 returns the charge of the load into the 1.2 V input net, and the charge drawn by A varies with the load by 2 to 3 times (finding R7).

The sizing study hardlib/study/sizing_efls.py ran 72 two-drop candidates at tt and ss on the schematic, and doc/study_efls.md is its report. It keeps the one-drop cell that was drawn before as the earlier design. You run it again with `make study`, which is not part of `make check` and took 465 s on eight workers in the run that the report names. In that run every candidate met the clauses of the study, and it chose the fastest mean delay at ss among those whose estimated area is no larger than the kit's sg13g2_LevelUp. The drawn cell takes 25 sites, the same as the estimate.

The Liberty marks the cell `is_level_shifter : true` and `level_shifter_type : LH`. Pin A has `level_shifter_data_pin`, `input_signal_level : VDDL` and `input_voltage_range (1.08, 1.32)`, and Y has `output_voltage_range (3, 3.3)`. The input range is the supply range of the kit's own sg13g2_io Liberty files. The output range ends at the tt supply of 3.3 V, because at a 3.6 V supply every signal cell of the library exceeds the 3.6 V rating on its transitions. tech/characterisation.toml holds both ranges. Characterisation drives A from 0 V to VDDL, the corner parameter `vddl`, and measures each delay from A at VDDL/2. Each edge starts from the DC operating point, so the falling edge starts with V two thresholds under VDD, as after a long hold with A high. After a shorter high, V has not settled down and the fall is faster, so the Liberty's falling delay is the cell's longest and must not be taken as a minimum delay in hold checks. The cell settles for 30 ns after each edge (`settle_ns` in tech/characterisation.toml). `signoff run` drives A in the same way, from the `levels` key of the cell in signoff/hardlib.toml, and holds each logic vector for 12 ns (`step_ns`), twice the slowest fall of the ss Liberty.

These figures come from the Liberty of the CI runs listed under Build times, at slew index 2 and load index 2 of each corner. The static current is the leakage power of each state divided by VDD.

| Figure | tt | ss |
|---|---|---|
| Input slew, load | 0.245 ns, 22.5 fF | 0.293 ns, 22.0 fF |
| Delay A to Y rising, falling, mean | 0.878 ns, 2.147 ns, 1.512 ns | 1.728 ns, 5.175 ns, 3.451 ns |
| Static current from VDD, A low | 0.62 pA | 67.9 pA |
| Static current from VDD, A high | 25.6 pA | 135.5 pA |
| Pin capacitance of A, rising and falling | 21.3 fF, 60.2 fF | 20.3 fF, 68.1 fF |
| min_capacitance, max_capacitance of Y | 5.87 fF, 86.4 fF | 5.62 fF, 86.4 fF |

The falling output is the slow edge. B rises from V through MP2, and MN3 then pulls OUT down against MP3 until OUT turns MP1 on and V reaches VDD. The pin capacitance of A on a falling edge holds the charge of OUT, which the pass transistor returns to the input net. It does not depend on the load on Y.

signoff does not simulate the study again, so tests/test_crosscheck.py runs the study's winner on its schematic with a straight ramp on A at slew index 2 and a load at load index 2, and compares its delays with the Liberty. It fails beyond 20% or when the falling delay is not the longer one. Run in the 6-core clone of commit 9aa56c0 after its CI run, the schematic gave 0.853 ns rising and 1.905 ns falling at tt (Liberty 0.878 ns and 2.147 ns) and 1.661 ns and 4.395 ns at ss (Liberty 1.728 ns and 5.175 ns). The schematic has none of the cell's 11.6 fF of extracted wiring (the figure `mvh_lsefls_x1.wiring_fF` of the same CI runs), which slows the fall most, because MP2 must charge it from V.

### Beside the kit's shifter

hardlib/study/levelup.py runs the extracted cell and the kit's sg13g2_LevelUp, from its SPICE netlist, on the same decks, and doc/levelup.md is its report with the method of each figure. A takes a straight ramp at slew index 2 of the cell's Liberty and Y carries load index 2, as in the table above. You run it with `python -m hardlib.study.levelup --report doc/levelup.md`, which is not part of `make check`. The figures below come from the run that the report names, which took 8 s on eight workers.

| Figure | mvh_lsefls_x1, tt | sg13g2_LevelUp, tt | mvh_lsefls_x1, ss | sg13g2_LevelUp, ss |
|---|---|---|---|---|
| Area (um2) | 60.48 | 64.94 | 60.48 | 64.94 |
| Delay rising, falling, mean (ns) | 0.878, 2.146, 1.512 | 0.657, 0.705, 0.681 | 1.728, 5.175, 3.451 | 1.481, 1.362, 1.421 |
| Energy per cycle (fJ) | 943.2 | 890.5, of which 21.5 from VDDL | 790.2 | 800.7, of which 15.9 from VDDL |
| Static current from VDD, A low and high (nA) | 0.000616, 0.0256 | 0.00119, 0.000575 | 0.0679, 0.136 | 0.0918, 0.0412 |
| Static current from VDDL, A low and high (nA) | no VDDL pin | 0.17, 0.154 | no VDDL pin | 0.713, 1.76 |
| Lowest working VDDL (V) | 0.910 | 0.929 | 0.892 | 0.933 |

The kit's cell is about twice as fast. It takes 7% more area, and the energy per cycle of the two cells lies within 6% of each other. It needs a VDDL pin, holds two thin-oxide devices on that supply, and at ss draws 1.76 nA from VDDL with A high, over the 1 nA that static_efls allows this library's shifters. The EF-LS converts down to a lower VDDL at both corners.

The planted fault efls_diode_removed (tests/faults/efls_diode_removed.patch) removes MN1A from a copy of the schematic and the assembler, which opens the diode chain. Its build, `make cell CELL=mvh_lsefls_x1`, redraws and extracts that cell alone. Two [[fault]] entries in signoff/hardlib.toml plant it, and each must turn a passing check into a failing one. The first expects the logic check to fail at tt, where the copy powers up with V low and Y high while A is low. At ss its operating point finds the working state, and MCV holds V up through each logic step, so logic passes there. The second expects the convert_margin_efls row to fail. In the fault runs of the CI runs listed under Build times, the VDDL sweep found no working VDDL at tt and printed `efls_min_vddl_v = failed`, and at ss the copy converted only from 1.032 V upwards, over the row's 0.97 V.

## DICE flip-flop

mvh_dfrbp_dice_x1 is a rising-edge D flip-flop with an active-low reset, with the pins of the kit's sg13g2_dfrbp_1. It holds its state in two Dual Interlocked Storage Cells, a master and a slave, so a strike on one storage node is restored by the other three. Its schematic is cells/mvh_dfrbp_dice_x1.spice, of 56 sg13_hv devices. It is drawn, clean in `signoff run`'s drc, lvs, pex, lef, abutment and original checks, and placed and routed in the block. It is not characterised yet, so it has no Liberty or Verilog view, and signoff/pending holds its logic, liberty and arcs.

| Pin | Direction | Function |
|---|---|---|
| D | input | data, taken at the rising edge of CLK |
| CLK | input | clock |
| RESET_B | input | asynchronous reset, active low, forces Q to 0 |
| Q | output | stored value |
| Q_N | output | inverse of Q |
| VDD, VSS | supply | 3.3 V and ground |

### Design

Each latch has four storage nodes, x1 to x4 (m_x1 to m_x4 in the master and s_x1 to s_x4 in the slave). Node x(i) has a PMOS pull-up gated by x(i-1) and an NMOS pull-down gated by x(i+1), with x4 wrapping to x1, so x1 and x3 hold one value and x2 and x4 the other. The pull-downs are 0.3/0.9 um and the pull-ups 0.5/0.45 um, so that a 1.0/0.45 um transmission gate can write each node at ss. At -40 C and 3.0 V the flip-flop fails to store a 0 with fast NMOS and slow PMOS devices, and at ss its write is then too slow for the housekeeping block's 10 ns clock.

| Group | Devices | Nets |
|---|---|---|
| Data gate | NAND of D and RESET_B | d_n, which is 1 while RESET_B is low |
| Master | storage nodes, a transmission gate from d_n into m_x1 and m_x3, open while CLK is low, and a PMOS that sets m_x1 and m_x3 to 1 in reset | m_x1 to m_x4 |
| Slave inputs | an inverter from m_x1 and one from m_x3 | s_d1, s_d3 |
| Slave | storage nodes, a transmission gate from s_d1 into s_x1 and from s_d3 into s_x3, open while CLK is high, and an NMOS that clears s_x1 and s_x3 in reset | s_x1 to s_x4 |
| Clock drivers | driver a (two inverters) for the gates on x1 of both latches, driver b for those on x3 | clk_a_n, clk_a, clk_b_n, clk_b |
| Reset drivers | driver a (two inverters) for the reset devices on x1 of both latches, driver b for those on x3 | rst_a, rst_a_n, rst_b, rst_b_n |
| Outputs | an inverter from s_x2 onto Q and one from s_x3 onto Q_N | Q, Q_N |

Data and reset act on x1 and x3 of each latch, and the other two nodes follow through the interlock. The slave's inputs are buffered from the master, so no transmission gate joins a master node to a slave node. The NAND keeps d_n at the reset value, so the master's transmission gates never fight its reset devices.

### Single-point rule and sensitive pairs

A strike on a net that drives the write or reset devices of two storage nodes of one latch disturbs both nodes at once, and the other two cannot restore them. No net with a drain in the cell may therefore reach the gates of the write, set or reset devices of more than one storage node of any one latch. One driver may serve the same node of the master and of the slave. Input pins are outside the rule, because they have no drain in the cell.

hardlib/qa/dice.py reads the schematic and finds each latch by its node names (PREFIX_x1 to PREFIX_x4). It fails when a latch lacks a node or a pull-up or pull-down of the interlock, or when the schematic holds a line it cannot read. A node's write, set and reset devices are those with a channel on the node, other than its pull-up and pull-down, and those in series behind them. A net reaches a node when it gates one of those devices or drives a net that does, so every stage of a driver reaches its node. A storage node of another latch that a write path joins directly also writes the node.

The sensitive pairs are generated from the same reading. A pair is two sets of drains that one particle track must not reach together.

| Kind | Pairs | Count in mvh_dfrbp_dice_x1 |
|---|---|---|
| Same value | x1 with x3 and x2 with x4, every drain of each | 4 |
| Successor | the PMOS drains of x(i) with the NMOS drains of x(i+1) | 8 |
| Writer | each net that reaches a node, with every drain that pairs with the node and with the nets that reach those nodes | 58 |

The counts are those that the command below printed on commit 9aa56c0. You print the rule's verdict, the writer nets and all 70 pairs with `$PYTHON -m hardlib.qa.dice mvh_dfrbp_dice_x1`, which exits 1 when the rule is broken. tests/test_qa_dice.py runs the rule on the cell and on hand-written latches in tests/cases, one of which shares a clock driver between x1 and x3 and must fail.

### Strike run on the schematic

hardlib/study/dice_sanity.py checks the schematic at tt and ss before it is drawn, and doc/dice_sanity.md is its report with the run that made it. You run it with `make dice-sanity`, which is not part of `make check` and took 79 s on eight workers in the run that the report names. It writes 0 and 1, resets while CLK runs and holds with CLK stopped high and low. It then strikes each storage node and each clock and reset driver output alone with 200 fC, in both stored states and both CLK phases, after D has been set to the opposite value (finding S2 of the design review). Finally it strikes clock driver a together with x3 of the latch that the driver opens, which must flip the cell (finding T1). The results below come from the run that the report names.

| Result | tt | ss |
|---|---|---|
| Function checks | 6 of 6 pass | 6 of 6 pass |
| Single-net strikes at 200 fC that flip the cell | 0 of 64 | 0 of 64 |
| Driver a with x3 at 200 fC each that flip the cell | 8 of 8 | 8 of 8 |

The schematic gives its devices no junction areas, so a struck node swings far past the rails, where an extracted netlist has drain junctions that clamp it. The strike run is a sanity check of the circuit, not the upset bench, which judges the qcrit_dfrbp row on the extracted cell.

### Layout

hardlib/layout/storage.py draws the flip-flop from the floorplan in the same file, and `make gds` prints the figures below with the drawing. Each band holds one line of device stacks, NMOS on the bottom of its band and PMOS on the top of its own. The B half (x3 of each latch and the drivers b) lies left of the data gate and the A half (x1 and the drivers a) right of it. x2's NMOS drain pairs with the A writers and its PMOS drain with the B writers, so x2's NMOS drain lies in the B half and its PMOS drain in the A half, and x4 the other way round.

No sensitive device is wider than 1.0 um, so every NMOS drain lies more than 2.0 um below every PMOS drain (2.2 um at the least), and only drains in one band need to lie apart along the row. The assembler measures every generated pair on its drawn Activ regions, edge to edge, and fails the build when one lies under the specification's 2.0 um. The spacing measurement on the extracted layout, which judges spacing_dfrbp, comes in a later part.

| Kind of pair | Least drawn distance (um) | Pair |
|---|---|---|
| Same value | 3.449 | m_x2 with m_x4 |
| Successor | 5.137 | m_x2's PMOS drain with m_x3's NMOS drain |
| Writer | 14.320 | m_x4's NMOS drain with rst_b |

Where a PMOS terminal lies straight over an NMOS terminal of its net, a Metal1 strap joins them. hardlib/layout/route.py routes the other connections. Each terminal reaches a horizontal Metal2 track through a vertical Metal1 stub and a Via1. Metal2 runs along the tracks and up the columns, and Metal3 along both, with a Via2 where they cross. The router takes every net as a tree, then routes again the nets that share a place, with a cost on each shared place that grows every round, until no place serves two nets. Three builds under different Python hash seeds gave the same geometry, by KLayout's layout comparison. Metal2 and Metal3 stay 0.48 um clear of the rails for the block's supply vias, and each pin is a Metal3 run across four columns, which the block reaches from Metal4. The Metal2 tracks lie on the block's Metal3 tracks.

| Figure | mvh_dfrbp_dice_x1 | sg13g2_dfrbp_1 | Area estimate |
|---|---|---|---|
| Size (um) | 35.04 by 5.04 (73 sites) | 13.92 by 3.78 | 34.08 by 5.04 (71 sites) |
| Area (um2) | 176.6 | 52.62 | 171.76 |
| Ratio to the kit cell | 3.36 | 1.00 | 3.26 |

The project's target is at most 2.5 times the kit cell. The NMOS line alone needs 71 sites, and the PMOS stacks that lie over their NMOS partners add two. Two lines of the narrow latch pull-downs in the NMOS band would shorten the cell, and no sensitive pair is drawn closer to meet the target.

### Area estimate

hardlib/study/dice_area.py places the schematic's devices in columns along the 5.04 um row, with every sensitive pair at least the specification's 2.0 um apart, and doc/dice_area.md is its report. You run it with `make dice-area`. The run that the report names estimates 71 sites (34.08 um), or 171.76 um2, which is 3.26 times the 52.62 um2 of sg13g2_dfrbp_1 and over the project's target of 2.5 times. No pair needs a gap beyond what the devices take, so the width comes from the 56 devices and not from the spacing.

## Row

The row template is tech/template.toml, and every PCell and assembler reads it. The rule values that the PCells use are in tech/rules.toml, each under its rule name and section of the *SG13G2 Layout Rules*. tech/layers.toml is generated from the kit's own layer map by `make layers`.

| Item | Value |
|---|---|
| Site | mvh_site, 0.48 um by 5.04 um, CLASS CORE, SYMMETRY Y |
| Rails | VSS at the bottom edge and VDD at the top edge, Metal1, 0.48 um wide, centred on the edge |
| Metal1 tracks | horizontal, every 0.42 um from the bottom edge |
| Metal2 tracks | vertical, every 0.48 um, through the middle of each site (0.24 um from the left edge) |
| NWell and pSD | from 2.10 um above the bottom edge to the top edge |
| DigiBnd, prBoundary | the whole cell box |
| ThickGateOx | the whole cell height |
| Side margin | every Activ at least 0.105 um (half of Act.b) from the left and right edges |
| Reach past the side edges | NWell 0.205 um, ThickGateOx 0.165 um, pSD 0.075 um |
| Gate length | 0.45 um for both device kinds |

Rows abut and flip on the shared rails. The rows do not abut sg13g2_stdcell, so the library has a site of its own.

NWell, pSD and ThickGateOx reach past a cell's side edges by what their enclosures of an Activ at the side margin need (NW.c1, pSD.c and TGO.a), so the layers of abutted cells merge. A row must therefore have no gap (finding T2 of the design review). A one-site gap would leave ThickGateOx 0.15 um apart (TGO.e asks for 0.86 um) and NWell 0.07 um apart (NW.b asks for 0.62 um). Each signal pin covers a Metal2 track with room for a Via1 and its enclosure.

## Tools

You need the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2), Python 3.11 with pip, GNU Make, ngspice 45, Icarus Verilog, OpenSTA (`sta`), Yosys, OpenROAD, KLayout, and the machine's `signoff` command. `signoff` is the library's sign-off: it runs the kit's DRC deck, Magic and Netgen for LVS and extraction, and ngspice. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## Build

You set up a fresh machine with two commands:

```
make          # draw every cell, write its LEF, extract it, characterise it, write Liberty and Verilog
make check    # the same and the housekeeping block, then the tests, the block's checks and signoff run signoff/hardlib.toml
```

`make` first installs the Python packages of requirements.txt into the interpreter it runs, and prints `stage packages: SECONDS s`. That interpreter is `$PYTHON_EXE` when it is set and `python3` otherwise, and you choose another one with `make PYTHON=/path/to/python`. Make records the interpreter in build/requirements.stamp and installs the packages again when requirements.txt changes or when you give another PYTHON. If your system's python3 refuses pip installs, you create a virtual environment and give its interpreter as PYTHON.

Every step has a target for one cell, and characterisation also for one corner, so you can rebuild a single cell:

```
make gds CELL=mvh_inv_x1
make lef CELL=mvh_inv_x1
make extract CELL=mvh_inv_x1
make char CELL=mvh_inv_x1 CORNER=ss
make verilog CELL=mvh_inv_x1
make cell CELL=mvh_inv_x1            # gds, lef and extract of one cell
```

CELL, CORNER and BENCH take names from the Makefile's lists CELLS, CORNERS and BENCHES, and unset they mean every one. The char and verilog stages take only the cells of the list MODELLED, which leaves out the flip-flop until its characterisation. A name that is not on its list, or an empty value, stops make before any rule runs, with a message that gives the names that exist.

The gds stage reads each cell's schematic with hardlib/schematic.py before it draws the cell. The flip-flop takes about 30 s to draw, most of it in the router, and the other cells less than a second. The reader accepts one subcircuit named after the cell, X instances of sg13_hv_nmos or sg13_hv_pmos with four nets and numbers for w, l and ng, and one `*.PININFO` line that gives every port a direction. It refuses any other line and names the file and the line.

| Output | Written by |
|---|---|
| build/gds/NAME.gds | hardlib/layout/cells.py |
| build/lef/NAME.lef, build/lef/mvh_site.lef | hardlib/views/lef.py |
| build/extracted/NAME.spice | `signoff extract` |
| build/char/CORNER/NAME.pins.json, library.json, NAME.json and build/char/NAME.limits.json | hardlib/char |
| build/lib/mvh_tt.lib, build/lib/mvh_ss.lib | hardlib/views/liberty.py |
| build/verilog/NAME.v | hardlib/views/verilog.py |
| build/signoff/hardlib/report.json | `signoff run` |

The committed views in lef/, lib/ and verilog/ must equal the built ones, which `signoff run` checks. After a change to a layout or to characterisation, run `make views` and commit the three folders.

Each Make stage prints its wall time as `stage NAME: SECONDS s`. CI runs `bash .ci/run`, which installs make and bc when they are missing, runs `make check` and prints signoff/pending. The Python packages come from the first step of `make`.

Each report under doc/ and the precheck report name the commit of the run that wrote them, with the files that differed from it. Outside a git checkout, as in a release archive, a report says that the tree is not a git checkout and is still written.

## Characterisation

The characteriser simulates the netlist that `signoff extract` writes, with the kit's cornerMOShv, cornerRES and cornerCAP sections of each corner in signoff/hardlib.limits.toml. tech/characterisation.toml holds its settings.

| Corner | MOS | RES, CAP | VDD | VDDL | Temperature | Liberty |
|---|---|---|---|---|---|---|
| tt | mos_tt | typ | 3.3 V | 1.2 V | 25 C | lib/mvh_tt.lib |
| ss | mos_ss | wcs | 3.0 V | 1.08 V | 125 C | lib/mvh_ss.lib |

The library is characterised and checked at 25 C and 125 C only.

| Item | Value |
|---|---|
| Delay | input at 50% of its swing to output at 50% of its swing |
| Slew | 10% to 90% of the swing |
| Input edge | a straight ramp from rail to rail, lasting the slew divided by 0.8. A shifter input swings from 0 V to VDDL, as cells/library.toml gives it (`supply`) |
| Edge start | the DC operating point with the input at its level before the edge, 0.1 ns before the ramp |
| Load | a capacitor from the output to VSS |
| max_transition | 1.2 ns, as the kit's 3.3 V IO library states with the same thresholds |
| Tables | 5 input slews by 5 loads for cell_rise, cell_fall, rise_transition, fall_transition, rise_power and fall_power |
| Slew index | geometric from the library's fastest output edge to max_transition |
| Load index | geometric from min_capacitance to max_capacitance |
| min_capacitance | the least input pin capacitance of the library at that corner, the least load you can connect |
| max_capacitance | the load at which the output slew, driven at max_transition, reaches max_transition at ss, taking the smaller of the rising and falling output |
| Fastest output edge | the output slew that reproduces itself through the library's fastest arc at min_capacitance, from a 10 ps start in 5 steps |
| Pin capacitance | charge drawn from the input source over the swing, at a 50 ps edge |
| Internal energy | VDD times the charge drawn from VDD over each output edge, less the load's C V2 on the rising edge |
| Leakage | power from the supplies in each input state, at a DC operating point |

Every edge starts from the DC operating point, so a node that settles slowly, such as the virtual supply of a level shifter, is where a long hold leaves it. A deck holds two instances of the cell for each case, one whose input rises and one whose input falls, and both ramps start 0.1 ns into the run. The run lasts the ramp and a settling time of 5 times max_transition (40 times in the max_capacitance sweep). Each output must rest at its function's level in the operating point and end the run within 2% of its swing from its new rail. An output that settles later fails the run with "the window is too short". You then give that cell a settling time of its own in tech/characterisation.toml, and each of its runs settles for the longer of that time and its own.

```toml
[cell.NAME]
settle_ns = 100
```

Each simulation is a deck in a folder of its own under build/char/CORNER/NAME/. The run pool starts one ngspice process with one thread for each core that the build may use, so `taskset -c 0,1` gives two workers. A transient that has not ended after 200,000 accepted time points is stopped by ngspice's `stop after` and fails. A run that exits with an error, logs an ngspice error, or leaves a result file with a line the parser does not know stops the build with the name of its deck.

The library figures of a corner (min_capacitance, the fastest edge and the slew index) depend on every cell, so build/char/CORNER/library.json is rewritten only when they change. A change to one cell then recharacterises only that cell, unless it moves one of those figures.

The Verilog models use one Liberty entry for every delay: corner tt, slew index 2 and load index 0 (the middle input slew into the least load). Each specify path names its entry in a comment. With `USE_POWER_PINS` defined, each model also has VDD and VSS ports.

These figures of mvh_inv_x1 come from the characterisation in the CI runs listed under Build times. The delays are the table entries at slew index 2 and load index 2.

| Figure | tt | ss |
|---|---|---|
| Pin capacitance of A | 5.87 fF | 5.62 fF |
| min_capacitance of Y | 5.87 fF | 5.62 fF |
| max_capacitance of Y | 77.5 fF | 77.5 fF |
| Fastest output edge | 50.0 ps | 71.6 ps |
| Delay A to Y rising, falling | 168.3 ps, 131.4 ps | 233.2 ps, 184.9 ps |
| Leakage, mean of both states | 0.55 pW | 66.6 pW |

The rising output limits max_capacitance (77.5 fF, against 117.4 fF for the falling output).

tests/test_crosscheck.py compares the figures that `signoff run` does not simulate again with a second simulation or with the tables. It drives max_capacitance in a deck of its own at ss and measures the rising slew against max_transition, and it checks that the fastest edge starts the slew index and that each Verilog delay is the Liberty entry it names.

## Specification benches

`signoff run` judges each row of the locked specification (signoff/hardlib.limits.toml) at tt and ss. A row's figure comes from a bench of the project, which signoff runs once for each corner as the command of a `[[bench]]` entry in signoff/hardlib.toml. The bench includes the model and corner lines that signoff writes (`$SIGNOFF_HEADER`) and the extracted netlists of its cells (`$SIGNOFF_NETLIST`), runs ngspice through the characteriser's run pool, prints its progress, and prints each figure as `name = number`. A missing input, a failed run or a result it cannot read stops the bench with exit code 1, which fails the row. The benches are in hardlib/qa, and benches/ holds the settings of each.

| Row | Figure | Bench | Cells |
|---|---|---|---|
| rated_hv | stress.max_hv_v | hardlib/qa/stress.py | every cell of cells/library.toml |
| convert_margin_efls | vddl_sweep.efls_min_vddl_v | hardlib/qa/vddl_sweep.py | mvh_lsefls_x1 |
| input_kick_efls | input_kick.efls_ratio | hardlib/qa/input_kick.py | mvh_lsefls_x1 |
| static_efls | static.efls_max_na | hardlib/qa/static.py | mvh_lsefls_x1 |

You run the benches outside signoff with `make benches`, or one bench at one corner with `make benches BENCH=stress CORNER=tt`. They then read the kit's models and build/extracted, and write their decks to build/qa.

### Stress

The stress bench applies every input transition of every cell, so each input rises and falls in every state of the other inputs. A 3.3 V input is driven by mvh_inv_x1, the strongest driver until mvh_inv_x4 is drawn. The driver's own input is a straight ramp at the library's fastest edge, the first point of the slew index. A 1.2 V input takes an ideal 30 ps ramp from 0 V to the corner's VDDL, and again to 1.32 V, the top of the `input_voltage_range` of its Liberty pin. Each output carries its Liberty min_capacitance, the least load you can connect. Each edge is followed for 20 ns at a step of at most 2 ps, and every output must end it within 2% of VDD of its rail.

The bench takes each device's terminal nets from the extracted netlist and records the greatest voltage across any pair of its four terminals over the whole run. It names the device by its extracted name and the schematic device it matches, such as X1 (XMN3). It fails on a device model other than sg13_hv_nmos and sg13_hv_pmos (a kit resistor included), on a Liberty output without min_capacitance, and on a cell of cells/library.toml that is missing from its netlist. A new cell therefore joins the bench by its name in the bench's cell list in signoff/hardlib.toml.

### VDDL sweep

The sweep finds the lowest VDDL at which a shifter converts, by the rule of signoff's logic check: Y ends each edge within 10% of VDD of its rail. Each point is one deck with two instances. In one, A rises from a DC operating point with A low, and in the other A falls from a DC operating point with A high. Y must hold the old rail just before the edge and reach the new one 12 ns after it (`step_ns` in benches/vddl_sweep.toml), the step that signoff's logic check takes for the cell. A test holds the two equal. A is driven by a straight ramp at the cell's first slew index, as in the logic check, and Y carries the Liberty max_capacitance. The search bisects 8 times between 0.5 V and the corner's VDDL and reports the lowest VDDL that converted, within 2.7 mV of the edge. A cell that does not convert at the corner's VDDL has no working VDDL, so the bench prints its figure as `failed`, which signoff counts as a failed row. Any other error, such as a run that stops, still ends the bench with exit code 1. A shifter joins the sweep with a `[cell.NAME]` table in benches/vddl_sweep.toml and its name in the bench's cell list.

### Input kick

The input-kick bench drives A through the kit's sg13g2_buf_1 powered from VDDL, whose own input takes a 30 ps ramp, and loads Y with the Liberty max_capacitance. One instance rises from its DC state with A low and one falls from its DC state with A high, and each is followed for 20 ns. The kick of an edge is the greatest distance of A from its new rail after A has first come within 10% of VDDL of that rail and turned back, as a share of VDDL. The figure is the greater of the two edges. The sizing study uses the same measurement.

### Static

The static bench runs a DC operating point (`.op`) of each shifter of benches/static.toml with two instances, one with A held at 0 V and one with A held at the corner's VDDL. Every other input is held at the level, 0 or 1, that the cell's `held` table gives, and every output is open. The bench does not use a transient, because the virtual supply of a two-drop shifter takes microseconds to settle. An operating point that ngspice finds only by its fallback, the end of a 10 us transient, fails the bench.

The bench prints the current that each supply port draws in each state, and the current of each input's source, which it does not count. The figure is the greatest over both states of the currents from VDD and, on a cell with a VDDL port, from VDDL, in nA. A supply that returns current is printed with its sign and counts as zero, so a return into VDDL cannot hide a draw from VDD. A state whose supplies together return more than 1 pA, ngspice's default current tolerance, fails the bench. The DCVS and Puri shifters join the bench with a `[cell.NAME]` table each and their names in the bench's cell list.

The static row's figures are in the table under Figures. Each state of the figure there is the leakage of the same state in the Liberty, divided by VDD, as the cross-check below compares.

### Figures

These figures come from the `signoff run` of both CI runs listed under Build times, which gave the same figures.

| Row | tt | ss | Limit |
|---|---|---|---|
| rated_hv | 3.520 V, X6 (XMN2) drain to source, A rising to 1.32 V | 3.233 V, X5 (XMP2) drain to body, A falling from 1.32 V | at most 3.6 V |
| convert_margin_efls | 0.910 V | 0.892 V | at most 0.97 V |
| input_kick_efls | 0.047, on the falling edge | 0.043, on the falling edge | at most 0.25 |
| static_efls | 0.0256 nA, A high | 0.136 nA, A high | at most 1 nA |

At tt the greatest terminal voltage comes as A rises to 1.32 V in 30 ps. The edge couples through MN2, MP2 and the channel of MN3 into B, which rises past VDD while MN2's source sits on VSS, and MCB holds the rise to 0.22 V. At ss it comes as A falls. MN2 turns off before MP2's channel forms, and that channel's charge comes from B, which dips under VSS while MP2's body sits on VDD. mvh_inv_x1 reaches 3.476 V at tt and 3.170 V at ss, where its input overshoots VDD as the driver's output starts to fall.

The falling edge of A sets the input kick. B rises, MN3 turns on, and OUT returns its charge into A.

### Cross-checks

signoff does not simulate these figures again, so each is compared once with a hand calculation or a second simulation. Every row comes from a run of its test with `pytest -s` in the 6-core clone of commit 9aa56c0 after its CI run.

| Figure | Bench | Second method | Test, and what fails it |
|---|---|---|---|
| Overshoot of the driven input of mvh_inv_x1 over VDD | 0.176 V at tt, 0.170 V at ss | 0.192 V and 0.184 V by hand. The driver's PMOS holds its output at VDD through its on-resistance (2.49 kOhm at tt) while the rising input couples C_gd dV/dt into it (1.88 fF of 7.49 fF on the node). The node charges with the time constant of that resistance and the node's capacitance until the input reaches the driver's switching threshold | tests/test_qa_stress_hand.py, outside 0.8 to 1.25 of the hand result, or an overshoot below 0 V or on the wrong edge |
| Lowest working VDDL at ss | 0.892 V | a deck of the test's own converts at that VDDL and fails 20 mV under it | tests/test_qa_vddl_sweep.py |
| Input kick at tt | 0.047 | 0.049 from a charge balance at OUT's steepest fall: the current that OUT, MP3 and the rising B and V push into A, against the sink current of sg13g2_buf_1 (967 Ohm) | tests/test_qa_input_kick.py, outside 0.7 to 1.4 of the estimate |
| Static current of mvh_lsefls_x1 in each state, tt and ss | 0.000616 nA and 0.0256 nA at tt, 0.0679 nA and 0.136 nA at ss, with A low and high | the Liberty's leakage_power of the same state over VDD, which agreed to 5 digits | tests/test_qa_static.py, outside 0.8 to 1.25 of the Liberty's value of the same state |

The characteriser's leakage comes from a DC operating point of a deck that hardlib/char writes, so the static row checks the bench's deck and its reading of the currents, not the simulator. A swap of A low and A high fails because each state is compared with its own Liberty state, as long as the two states differ by more than a factor of 1.56. They differ by 41 times at tt and 2.0 times at ss.

The charge balance of the input kick takes the slopes of OUT, OUT_N, B and V and the current of MP3 from a finer transient of the same circuit, so it is independent of the waveform of A but not of the simulation.
## Housekeeping block

The housekeeping block is a real routed block that uses every row cell of the library, so `signoff run` can judge the cells placed, abutted and routed (its `routed` check). Every later cell joins it in the change that draws the cell.

### Design

block/housekeeping.v is a structural netlist of 40 instances. Each of the eight 1.2 V inputs passes an EF-LS level shifter (mvh_lsefls_x1), is stored in a DICE flip-flop (mvh_dfrbp_dice_x1) with a shared clock and reset, and leaves through a two-inverter output stage. A later step replaces the output pairs with inverters and buffers, so the instances carry those names now. Each flip-flop's Q_N stays open, as its Liberty will allow (finding S4 of the design review). A mode stage and three readback inverters give nets with two, three and four sinks. block/housekeeping.sdc clocks the flip-flops from the port clk with a 10 ns period and times the other ports against it.

| Port | Direction | Width | Drives or is driven by |
|---|---|---|---|
| clk | input | 1 | CLK of u_store_0 to u_store_7 |
| reset_b | input | 1 | RESET_B of u_store_0 to u_store_7 |
| din | input | 8 | u_shift_0 to u_shift_7 |
| dout | output | 8 | u_buffer_0 to u_buffer_7 |
| mode | output | 1 | u_mode_drive, from the mode stage u_mode on the shifted din[7] |
| status | output | 3 | u_status_0 to u_status_2, also from u_mode |
| echo | output | 3 | u_echo_0 to u_echo_2, from the stored bits 0 and 1 |

| Instances | Master | Count |
|---|---|---|
| netlist, u_shift_0 to u_shift_7 | mvh_lsefls_x1 | 8 |
| netlist, u_store_0 to u_store_7 | mvh_dfrbp_dice_x1 | 8 |
| netlist, every other instance | mvh_inv_x1 | 24 |
| added by the row placement | mvh_tap | 20 |

### Rows

block/rows.toml lists each row from left to right, with mvh_tap at each end and on each side of every flip-flop. hardlib/block/rows.py checks the rows and writes their placement for OpenROAD. It refuses rows of unequal width, because the shorter row would leave a gap, a row that does not start and end with a tap, and taps further apart (centre to centre) than the template's pitch of 36 um. Every netlist instance must be placed exactly once. Rows alternate between R0 and MX from the bottom, so neighbouring rows share a rail.

| Item | Value |
|---|---|
| Rows | 2, each of 448 sites (215.04 um) |
| Row content | 4 groups of one mvh_lsefls_x1, one mvh_dfrbp_dice_x1 between two mvh_tap and 2 mvh_inv_x1, 4 more mvh_inv_x1 after the second and fourth groups, and 10 mvh_tap |
| Tap spacing | at most 36.00 um between tap centres, on either side of a flip-flop |
| Core | 215.04 um by 10.08 um, 2167.60 um2 |
| Die | 224.64 um by 30.24 um |
| Utilisation | 100% of the core with the taps, 95.54% without them |

### Flow

`make block` runs OpenROAD with its own Tcl commands, one script per step in block/flow, each reading the database of the step before it. The scripts read block/platform, which holds the technology settings in the layout of OpenROAD-flow-scripts' platforms. The kit's technology LEF, layer map and OpenRCX rules are read in place from `$PDK_ROOT`. The Metal1 and Metal2 tracks and the site come from tech/template.toml, and the upper tracks from the kit's technology LEF.

| Step | Script | What it does |
|---|---|---|
| 1 | 1_floorplan.tcl | reads the netlist and the SDC, makes the core exactly the rows, makes the tracks |
| 2 | 2_place.tcl | places every instance and tap where the rows file says, fixed, connects the supplies, sets dont_touch on every instance and signal net, places the pins |
| 3 | 3_pdn.tcl | follows the Metal1 rails and joins them with Metal4 straps, which are the VDD and VSS pins |
| 4 | 4_route.tcl | routes on Metal2 to Metal4 and fails on any violation left by the detailed router, then checks antennas |
| 5 | 5_final.tcl | writes the DEF, the netlist and the database, then extracts parasitics at tt (nom rules) and ss (max rules) |

The flow keeps the structural netlist (finding R5 of the design review). It has no port buffering, no timing-driven placement, no timing repair and no buffer removal. The final step extracts parasitics last, because `extract_parasitics` rewrites the wires and drops the router's Metal2 area patches.

block/flow/gds.py streams the DEF with the kit's layer map and reads the cells' GDS built in the same run into it. The kit's layer map writes pin shapes on the pin datatype (2) and their labels on the text datatype (25) that the kit's decks read, so no datatype needs copying. You open the routed block with `klayout build/block/block.gds`, or look at build/block/block.png, which block/flow/picture.py draws with the kit's layer colours.

| Output | Contents |
|---|---|
| build/block/5_final.odb, .def, .v | routed database, DEF and netlist |
| build/block/5_final.tt.spef, .ss.spef | parasitics of each corner |
| build/block/5_final.gds | the routing alone, with empty cells |
| build/block/block.gds | the routing merged with the cells' GDS, which `signoff run` checks |
| build/block/block.png | picture of block.gds |
| build/block/precheck.md | the kit's precheck report |

### Checks

`make check` runs three checks of the project on the routed block after the tests, then `signoff run`.

| Stage | Check | Fails on |
|---|---|---|
| kept | `python -m hardlib.block.netlist` | an instance added, removed or given another master, or a pin whose net joins other pins, in build/block/5_final.odb against block/housekeeping.v. Nets are compared by the pins they join, so a net that routing renames still passes. Taps that the placement adds are left out |
| limits | `python -m hardlib.block.limits`, at tt and ss | an output load outside its Liberty min_capacitance or max_capacitance, or a slew past max_transition at an output pin, an instance input or an output port, by OpenSTA with the routed parasitics |
| precheck | `python -m hardlib.block.precheck` | an error of the kit's run_drc.py in precheck mode with antenna rules, after the kit's filler, unless its rule stands in signoff/pending |

Each check reads its inputs with a reader of the field and judges what that reader gives.

| Check | Input | Reader |
|---|---|---|
| kept | structural Verilog | Yosys (`read_verilog`, written as its JSON netlist), with every Yosys warning an error |
| kept | routed design | OpenROAD's database, read in OpenROAD's Python by hardlib/block/connections.py. With `--def FILE --lef FILE` the check reads a DEF through the same database instead |
| limits | Liberty | the project's reader in hardlib/views/liberty.py, as for the Verilog writer and the benches |
| limits | netlist, SDC, SPEF | Yosys for the netlist's instances, and OpenSTA for the rest |
| precheck | GDS, DRC results | KLayout for the GDS, Python's XML reader for KLayout's report database, and the density lines of the kit's run log |

The project keeps its own Liberty reader. The liberty-parser package (0.0.29) reads the project's Liberty and the kit's, but it reads the kit's wire load names 0_1k and 0_5k in `wire_load_from_area (0, 635, 0_1k)` and the next line as the numbers 1.0k and 5.0k, and it accepts an attribute without its `;` and a comment left open at the end of the file, which the project's reader refuses. The project's reader takes an expression as a value, such as `vil : 0.3 * VDD;`, and a bus range as a group name, such as `pin (A[1:0])`.

The kept check refuses a netlist that it cannot compare pin by pin: pins connected by position, a pin tied to a constant, a gate or operator between instances, and a module of the same file used as an instance. A Verilog assign joins its two nets, as it does in OpenROAD. OpenROAD's DEF reader accepts a few files that are not legal DEF, such as a section count that differs from its entries, and the rows `miss:netlist:*` of signoff/pending name them.

The limits check judges each slew as the worse of rise and fall. An output port has no Liberty pin, so the check judges its slew against the library's default_max_transition. OpenSTA's dmp_ceff_elmore delay calculator gives each load pin a slower slew than its driver by the Elmore delay of the wire. A cell with a `housekeeping:limits:CELL` row in signoff/pending (`TOP:limits:CELL` for a design TOP) has no Liberty yet, so the check leaves open its pins and every pin on their nets, and prints them. Such a row fails the check when the netlist has no instance of its cell. An open input of an instance that the check judges takes its own max_transition, so the slews that follow from it are upper bounds. An output whose min_capacitance is zero may stay open.

The limits check exits 2 when it cannot decide a limit. That happens when an input port has no set_input_transition or set_driving_cell, when a SPEF net does not reach all its loads or has no wire capacitance, or when the delay calculator falls back to the driver's slew. If an input port stops the check, you add a set_input_transition or set_driving_cell for it to the SDC.

The kit's filler fills only inside a seal ring, so the precheck places the block in the middle of the kit's seal ring (sealring.py) of 1 mm on a side, fills it and runs the DRC on that tile. The filled tile carries the global densities of every layer. doc/precheck.md is the report of the run named in its text. A rule with errors fails the precheck unless it stands in signoff/pending as `housekeeping:precheck:RULE`, and such a row whose rule has no error left fails it too, so you remove the row. The precheck prints each DRC table of the kit as it completes.

### Figures

These figures come from the 2-core CI run on commit f1c567c listed under Build times. The limits check leaves open the 52 pins on the nets of the flip-flops, which have no Liberty yet, and judges the other 44. It sets the 12 inputs of judged instances that the flip-flops drive to their max_transition of 1.2 ns, so the greatest slews below are upper bounds.

| Figure | tt | ss |
|---|---|---|
| Violations left by the detailed router | 0 | |
| Routed wire, vias | 1295 um (268 um on Metal2, 934 um on Metal3, 93 um on Metal4), 173 vias | |
| Least output load | 5.99 fF at u_drive_3/Y (min_capacitance 5.87 fF) | 5.76 fF (min_capacitance 5.62 fF) |
| Greatest output load | 43.46 fF at u_mode/Y | 44.93 fF |
| Greatest output slew | 0.606 ns at u_mode/Y | 0.825 ns |
| Greatest load slew | 0.606 ns at u_mode_drive/A | 0.825 ns |
| signoff routed | LVS (600 devices) and DRC clean, 6 of 6 items | |
| Precheck | 788 rules on the 1 mm tile with no error, 0 from the 31 antenna rules | |
| Least global density margin | Metal4 38.90% and Metal3 38.95% against the least 35% | |

tests/test_crosscheck.py adds the extracted capacitance of the net mode_n and four Liberty pin capacitances by hand and compares the sum with the load that the limits check reads from OpenSTA, at both corners.

tests/test_block_limits.py works out by hand the slew at u_second/A behind a wire of 20 kOhm and 0.02 pF (tests/cases/block_limits/resistive.spef): ln 9 times the Elmore delay R (C + Cpin), plus the driver's Liberty transition at the SDC's 0.2 ns input slew and the whole net load. OpenSTA must lie within 30% of it at each edge and corner. Run with `pytest -s` on commit f1c567c, OpenSTA gave 0.94 (rise) and 0.95 (fall) times the hand figure at tt, and 0.93 and 0.95 at ss.

## Build times

Each Make stage prints its wall time. The figures below come from two runs of `bash .ci/run` on clean clones of commit f1c567c with an empty HOME, side by side on the 8-core development machine. One was limited to two cores with `taskset -c 0,1` and the other to the remaining six with `taskset -c 2-7`. Both exited 0 and ended with `SIGNOFF OPEN`, and both gave the same figures with 1236 tests passed and 6 expected failures. The whole run is the time from the clone to the last line of output. `signoff run` includes the four benches of the specification at both corners and the two fault runs of efls_diode_removed. The sizing study (`make study`), the comparison with sg13g2_LevelUp and the DICE flip-flop's strike run and area estimate are not part of CI.

| Stage | 6 cores (s) | 2 cores (s) |
|---|---|---|
| packages | 1.4 | 1.2 |
| gds | 26.5 | 29.7 |
| lef | 1.7 | 1.9 |
| extract | 7.5 | 8.6 |
| char | 73.9 | 93.1 |
| lib | 1.1 | 1.1 |
| verilog | 1.7 | 1.4 |
| block | 48.2 | 54.4 |
| test | 252.4 | 245.4 |
| kept | 1.2 | 0.8 |
| limits | 1.5 | 1.2 |
| precheck | 60.9 | 155.5 |
| signoff | 57.4 | 108.1 |
| whole .ci/run | 535 | 702 |

Each bench alone, run as `python -m hardlib.qa.BENCH --corner CORNER` with `taskset -c 0,1` in the 2-core clone of 9aa56c0 after its CI run, took the times below. The stress bench runs one deck for each cell in parallel, and the VDDL sweep runs its two end points in parallel and then its eight bisection steps one at a time. The static bench runs one operating point.

| Bench | tt (s) | ss (s) |
|---|---|---|
| stress | 10.6 | 8.2 |
| vddl_sweep | 7.5 | 6.4 |
| input_kick | 1.7 | 2.0 |
| static | 0.8 | 0.6 |

The tests of the sizing study, of the comparison with sg13g2_LevelUp and of the DICE strike run each run their decks once, and the characteriser's tests start every edge from the DC state. The tests of the cell assemblers draw the flip-flop twice, once with the template and once with moved well edges, and the router takes most of that time. pytest runs one test at a time, so the test stage takes about as long on six cores as on two. The gds stage is the flip-flop's router, and the block stage is mostly OpenROAD's detailed router, which needs more iterations around the flip-flops' pins.

The precheck is the kit's run_drc.py split over the cores it may use (`--mp`), with its density and antenna tables, on the fixed tile of 1 mm. It took 155.5 s on two cores, against 145.1 s for the tile of 344.64 um in the runs of 1d31a2b. The kept check starts Yosys and OpenROAD once each, which takes about a second.

In the two runs on commit df8cc0d, characterisation of the two cells took about 11 s on two cores. One combinational arc at one corner is 5 ngspice runs of 5 instances each, which took 2.2 s to 2.3 s of ngspice in those runs. The phases that run once per cell and corner took 0.2 s (pins), 1.2 s to 1.3 s (library figures) and 2.4 s (max_capacitance at ss).

The thirteen cells of the plan are projected from these costs. A deck of five 48-device inverter chains (about the size of the DICE flip-flop) took 19.3 s in one ngspice run, against 0.45 s for the deck of five inverters. Both figures were recorded with commit 0fe7327, and the decks were not kept. The projection scales the cost of a run between these two by the cell's device count (about 24 devices for the latch). It takes 5 runs for each delay arc, 54 runs of one instance for each 3 by 3 constraint table (one stepped transient and five bisection steps for each point), and both corners. The lines for the physical cells and the per-cell phases are estimates, not scaled runs.

| Cells | Delay arcs | Constraint tables | ngspice (s) |
|---|---|---|---|
| mvh_inv_x1, mvh_inv_x4, mvh_buf_x2 | 3 | 0 | 20 |
| mvh_lsdcvs_x1, mvh_lspuri_x1, mvh_lsefls_x1 | 3 | 0 | 30 |
| mvh_dlhq_dice_x1 | 2 | 2 | 780 |
| mvh_dfrbp_dice_x1 | 4 | 4 | 2,490 |
| mvh_tap, mvh_tiehi, mvh_tielo, mvh_fill1, mvh_fill2 | 0 | 0 | 10 |
| pins, library figures and max_capacitance of every cell | | | 300 |
| total | 12 | 6 | about 3,600 |

That is about 30 minutes on two cores, over the 25 minutes that the plan allows for characterisation. The projection predates the two-drop EF-LS, whose 30 ns settling time makes the shifters' line low. It also scales the ngspice times of those earlier runs, and the char stage of the same three cells with the same code took 38.9 s on two cores on 9aa56c0, 80.6 s on 73ddd70 and 105.1 s on 1d31a2b, so the projection is uncertain by a factor of two either way. The constraint tables of the flip-flop carry most of it, so the first levers are fewer bisection steps and a 2 by 2 or 3 by 2 constraint grid where the arcs check still passes.

## Open items

signoff/pending lists every figure that is not met yet and every cell, bench, study, block step and fault of the plan that is not built yet, each with its reason. No release is cut while it holds a row. A row that starts with `miss:` names a test case of the project's own checks that fails today. The test stays in as a strict expected failure of pytest, so it fails the tests when the case starts to pass and the row must go. The project's review table is doc/design_review.rst.

## Source tree

| Folder | Contents |
|---|---|
| tech/ | row template, rule table, layer table, characterisation settings |
| benches/ | settings of the specification's benches |
| cells/ | one hand-written schematic per cell, and library.toml with each cell's function |
| hardlib/layout/ | PCells, cell assemblers, the DICE floorplan and the router for the wires inside a cell |
| hardlib/char/ | bench writer, ngspice run pool, measurements and characterisation phases |
| hardlib/views/ | LEF, Liberty and Verilog writers, with the jinja2 templates in templates/ |
| hardlib/qa/ | the specification's benches, their signoff environment, a SPICE netlist reader, and the DICE single-point rule and pair list |
| hardlib/study/ | the EF-LS sizing study, the comparison with the kit's sg13g2_LevelUp, and the DICE flip-flop's strike run and area estimate |
| hardlib/logic.py | reader of Liberty functions, shared by the characteriser and the view writers |
| hardlib/schematic.py | reader of the cells' schematics, which the layout assemblers use |
| hardlib/source.py | the commit and changed files of the tree, which every report names |
| lef/, lib/, verilog/ | committed LEF abstracts, Liberty files and Verilog models |
| signoff/ | sign-off configuration, the locked specification, the pending list |
| hardlib/block/ | row placement, netlist-kept check, load and slew check, precheck driver |
| block/ | housekeeping netlist, SDC, rows file, flow scripts in flow/ and the platform in platform/ |
| tests/ | pytest tests, and their inputs in tests/cases/ |
| doc/ | review table, precheck report, the study's report, the comparison with sg13g2_LevelUp, and the DICE flip-flop's strike run and area estimate |
