Design review
=============

This page lists every way the library is known to fail as planned, with its
fix and the test or run that covers it. A case stays open, and has a row in
``signoff/pending``, until that test or run exists.

Findings of the first review
----------------------------

Findings R1 to R9 come from "Design review of the architecture", and each
fix is written into the plan ("multivolt-hardlib architecture"). The project
is at step 5 of the plan's Order of work. Step 1 took the row template, the
PCells, mvh_inv_x1 and mvh_tap through these checks of ``signoff run``:
``drc``, ``lvs``, ``pex``, ``lef``, ``abutment``, ``original`` and ``lock``.
Step 2 added the cell-edge margins, the characteriser, Liberty at tt and ss
and the Verilog models, through ``logic``, ``liberty``, ``arcs`` and
``rebuilt``. Step 3 adds the housekeeping block, routed by OpenROAD, through
``routed`` and the kit's precheck. The first half of step 4 adds the EF-LS
shifter mvh_lsefls_x1 with its sizing study, its level-shifter Liberty, its
place in the block and the planted fault efls_diode_removed, which the
``faults`` check catches. Its second part adds the stress, VDDL-sweep and
input-kick benches behind the rows rated_hv, convert_margin_efls and
input_kick_efls, which ``spec`` judges at tt and ss. Its third part redraws
the EF-LS with two diode drops and adds the static bench behind static_efls.
Step 5 starts with the DICE flip-flop mvh_dfrbp_dice_x1 as a schematic, with
its single-point rule, its generated sensitive pairs and a strike run on the
schematic. Its second part draws the flip-flop with every sensitive pair at
least 2.0 um apart, routes it inside with the project's track router, and
places it in the block between taps, through ``drc``, ``lvs``, ``pex``,
``lef``, ``abutment``, ``original`` and ``routed``. The last column gives the test or run that covers each finding, or the step of the Order of work that builds it and the
pending rows that stay open until then.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The DCVS input PMOS has its body in the row's VDD well, so at tt it
       passes 6.6 nA instead of 13 uA. The cell then never converts a
       falling input within a logic step.
     - MPI sits in an NWell island tied to VDDL inside the cell, kept
       1.8 um (NW.b1) from every VDD well. The sizing study simulates every
       body as drawn, and the cell is budgeted at about 15 sites.
     - The logic check and the convert_margin_dcvs row on mvh_lsdcvs_x1, and
       LVS with the island's body net. Step 6 builds them, and
       ``hardlib:logic``, ``hardlib:spec:convert_margin_dcvs`` and
       ``plan:cell:mvh_lsdcvs_x1`` stay pending until then.
   * - R2
     - high
     - With 30 ps ideal edges and no load, a sound inverter's output peaks
       at 3.86 V and dips to -0.45 V at tt, so the first rated_hv row failed
       healthy cells. The plan had also misread the process specification's
       3.3 V VGS limit, which is stated for longer gates.
     - The stress bench stays inside the stated operating range. Each 3.3 V
       input is driven by mvh_inv_x4 at its min_capacitance, each output
       carries its Liberty min_capacitance, and only the 1.2 V shifter
       inputs get 30 ps ramps. The limit stays 3.6 V, and the fast corner
       stays open.
     - The stress bench (``hardlib/qa/stress.py``) in the rated_hv row at tt
       and ss. It drives each 3.3 V input through mvh_inv_x1 until
       mvh_inv_x4 is drawn. On mvh_inv_x1 it measures 3.476 V at tt and
       3.170 V at ss, and ``tests/test_qa_stress_hand.py`` holds the
       overshoot within 0.8 to 1.25 of a hand calculation on the inverter
       chain. The two-drop mvh_lsefls_x1 passes the row at both corners
       (see U1).
   * - R3
     - high
     - One inverter drives the reset devices of both latches of the
       flip-flop, and a strike on its output flips both at 60 to 65 fC
       while every storage node survives 1000 fC. The first upset bench
       struck only X1 to X4 and would have reported 1000 fC.
     - The upset bench strikes every internal net, and qcrit_min is the
       least over all of them. Reset and clock each get two drivers placed
       apart, one for each node pair, and their outputs join the sensitive
       pairs of the spacing measurement.
     - The flip-flop's schematic gives clock and reset a driver a for x1
       and a driver b for x3 of each latch. ``tests/test_qa_dice.py`` runs
       the single-point rule of ``hardlib/qa/dice.py`` on it and fails a
       copy whose slave reset devices share one driver. The schematic
       strike run (doc/dice_sanity.md) struck every driver output and
       storage node with 200 fC at tt and ss, and none flipped the cell.
       The upset_dfrbp and upset_dlhq rows judge it on the extracted cells.
       Step 5 builds the upset bench, and ``hardlib:spec:qcrit_dfrbp``,
       ``hardlib:spec:qcrit_dlhq`` and ``plan:bench:upset`` stay pending
       until they run.
   * - R4
     - high
     - The first plan missed the 60 minute CI budget by a factor of 4 to 8.
       Constraint bisection on 5 by 5 tables needed about 6,000 runs and
       the upset bench about 1,200.
     - Constraint tables are 3 by 3 at most, each point found from one
       stepped transient and a short bisection. The upset bench starts at
       1000 fC and bisects only the nets that flip, the pair charge runs at
       tt only, and each fault has a narrow build target.
     - The stage times printed by CI, which replace the 2-core estimates in
       the budget table. Every Make stage prints its wall time, and the
       README's Build times section holds the 2-core and 6-core times of
       every stage built so far, with the block, the precheck, the four
       benches and the two fault entries, and a projection of characterisation for
       the thirteen cells of the plan. The DICE cells and the upset,
       spacing and pair-charge benches are not measured yet, so
       ``plan:ci:budget`` stays pending and every step adds to it.
   * - R5
     - high
     - The stock ORFS flow buffers every input port with mvh_buf_x2, and a
       3.3 V buffer on a 1.2 V input reads every high as low. The routed
       check compares the GDS with a database that already holds the
       buffers, so it passes.
     - The block's flow keeps the structural netlist with
       DONT_BUFFER_PORTS=1, GPL_TIMING_DRIVEN=0, no timing repair, and
       dont_touch on every instance and on the 1.2 V nets.
     - The project's flow in block/flow runs OpenROAD's own commands and
       has no buffering, repair or timing-driven step to turn off. Its
       placement step sets dont_touch on every instance and every signal
       net, which covers the 1.2 V nets when the shifters join.
       ``hardlib/block/netlist.py`` compares the routed DEF with
       block/housekeeping.v in every CI run (stage ``kept``) and fails on an
       added, removed or swapped instance or a rewired pin, leaving out only
       the taps that the placement adds. Its cases are in
       ``tests/test_block_netlist.py``.
   * - R6
     - medium
     - Nothing in the stock flow connects VDDL, because pdngen, the detailed
       router and the platform's PDN script handle only VDD, VSS and their
       own stripes. VDDL would be open in routed LVS or pass as a floating
       net in each instance.
     - The DCVS instances are abutted in one fixed row segment, so their
       straps join into one Metal3 wire. The block's PDN script adds a
       global connection for VDDL and a Metal4 stripe with Via3 onto that
       wire.
     - ``signoff routed`` and a block test that lists each VDDL pin with
       its net. Step 3 builds them, and ``plan:block:vddl_pins`` and
       ``hardlib:routed`` stay pending until then.
   * - R7
     - medium
     - The EF-LS pass transistor pushes the output's charge back into the
       1.2 V input net. With sg13g2_nand2_1 driving A and 100 fF on Y, the
       input bumps to 59% of VDDL at tt and its charge varies threefold
       across the load index.
     - The locked input_kick_efls row bounds the bump at 0.25 of VDDL, with
       sg13g2_buf_1 driving A and Y at its max_capacitance of at least
       20 fF. If the bare cell cannot meet this with a steady pin
       capacitance, Y is driven through an output buffer.
     - The first sizing study ran both forms. No bare candidate kept the
       charge of A within 1.35 between 5 fF and 40 fF on Y (its ratios were
       1.98 to 3.06), so mvh_lsefls_x1 drives Y through a buffer, and the
       two-drop study (doc/study_efls.md) keeps that form. The arcs check
       passes on the cell at tt and ss, and its Liberty states a
       max_capacitance of 86.4 fF. The input-kick bench
       (``hardlib/qa/input_kick.py``) judges the row on the extracted cell
       with sg13g2_buf_1 on VDDL driving A and 86.4 fF on Y. It measures
       0.047 at tt and 0.043 at ss, both on the falling edge, and
       ``tests/test_qa_input_kick.py`` holds the tt figure within 0.7 to 1.4
       of a charge-balance estimate (0.049).
   * - R8
     - medium
     - The planned Q = C·V/2 cross-check differed from a correct bench by
       2.6 times on an inverter node, because the restoring device supplies
       charge during the 50 ps tail. An inverter also stores no value, so a
       flip criterion never trips.
     - The cross-check uses a short pulse (tr 1 ps, tf 5 ps), a "node
       crosses VDD/2" criterion, and C from a small-signal run of the
       extracted node with its devices.
     - The upset measurement's own test. Step 5 builds it, and
       ``plan:check:qcrit_hand`` stays pending until then.
   * - R9
     - medium
     - The rebuilds of the faults were not budgeted. With a plain ``make``,
       the EF-LS diode fault re-characterises the whole library in about
       13,000 core-seconds.
     - Every Make stage has a target for one cell, so a fault rebuilds only
       the cell it touches. The budget table has a line for the faults.
     - The budget table from the CI stage times. Every Make stage has a
       per-cell target (for example ``make char CELL=mvh_inv_x1
       CORNER=ss``), and the library figures of a corner are rewritten only
       when they change, so a change to one cell recharacterises that cell
       alone unless it moves a library figure. The diode fault's build is
       ``make cell CELL=mvh_lsefls_x1``, which redraws and extracts that
       cell alone. ``plan:ci:budget`` stays pending and every step adds to
       it.

A later repair changed one operator at a time in the tech, PCell and cell
code. Eight of its nine changes that passed every test before now fail a test
in ``tests/test_tech.py``, ``tests/test_pcells.py`` or ``tests/test_cells.py``.
The ninth (``pcells.py`` line 221 of the landed code) cannot change a drawing
and stands in ``signoff/pending``.

Cases of the second review
--------------------------

A second review was made by reading the plan and the specification, and
nothing was simulated. Each case below holds for the plan as written. None
could be simulated yet, because the parts it concerns are not built. The
cases are recorded as open, and each stays on the pending list until its part
is built and the case is run.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - medium
     - With X1 to X4 at 0, 1, 0, 1, one strike on the off PMOS drain of X1
       and the off NMOS drain of X2 leaves both nodes floating at wrong
       values and drives X3 and X4 into contention, which can flip the
       cell. The opposite state exposes X2 with X3 and X4 with X1, but the
       plan lists only X1 with X3 and X2 with X4, so such drains could sit
       about 0.62 um apart across the well edge while the 2.0 um spacing
       row passes.
     - The spacing measurement also takes the PMOS drain of each node with
       the NMOS drain of its successor (X4 wraps to X1) in both spacing
       rows. This is applied before the flip-flop is placed.
     - ``hardlib/qa/dice.py`` generates these pairs from the schematic in
       both latches, eight in the flip-flop, and ``tests/test_qa_dice.py``
       holds each one in a hand-written latch. The drawn flip-flop keeps
       them at least 5.137 um apart (m_x2's PMOS drain with m_x3's NMOS
       drain), by the assembler's own measurement of its drawn Activ
       regions, which fails the build under 2.0 um. The spacing measurement
       on the extracted layout judges them in the spacing_dfrbp and
       spacing_dlhq rows. Step 5 builds it, and ``review:S1`` stays pending
       until then.
   * - S2
     - medium
     - The upset bench does not set D. A strike on an internal clock net
       that reopens the gates writes back the same value, so the upset
       goes unseen.
     - After each state is stored, D is set to the opposite value before
       the strike, and the master is left to settle with CLK low. The latch
       is treated the same way with GATE low.
     - The schematic strike run sets D to the opposite value before each
       strike and fails a case whose master has not followed D by the
       strike with CLK low. The upset_dfrbp and upset_dlhq rows must do the
       same. Step 5 builds the upset bench, and ``review:S2`` stays pending
       until then.
   * - S3
     - medium
     - With one clock or reset driver for each node pair, a single strike
       can still write a latch. Data enter on two nodes of one pair, so
       both of their gates hang on one driver.
     - The two nodes of a same-value pair (X1 and X3, or X2 and X4) get
       separate clock and reset drivers, so no single driver can write or
       reset both.
     - The schematic rule test, ``tests/test_qa_dice.py``, fails any net
       with a drain in the cell that reaches the write, set or reset
       devices of two storage nodes of one latch, on hand-written latches
       and on the flip-flop. The schematic strike run struck each clock
       and reset driver output alone without a flip. The upset bench on
       every internal net of the extracted cell is still to come. Step 5
       builds it, and ``review:S3`` stays pending until then.
   * - S4
     - medium
     - min_capacitance has no lower bound tied to real use, and the block
       is not checked against it. rated_hv can then pass on a heavier load
       than a block presents on a short net or an unused Q_N.
     - min_capacitance is the smallest load you can connect, which is zero
       for an output that may stay open. The block fails on any output
       outside its Liberty capacitance limits.
     - The block's load check, ``hardlib/block/limits.py``, runs OpenSTA on
       the routed block with its OpenRCX parasitics at tt and ss in every CI
       run (stage ``limits``). It fails on any output load outside
       min_capacitance or max_capacitance and any input slew past
       max_transition, with its cases in ``tests/test_block_limits.py``. The
       stress bench loads each output with its Liberty min_capacitance and
       fails on an output without one.

Cases of the third review
-------------------------

A third review came when the block moved ahead of the EF-LS shifter and the
flip-flop. It read the requirements and the changed plan and ran short
ngspice checks on a schematic DICE latch. Its cases T1 to T3 are written into
the plan. T2's covering tests are built, and T1 and T3 are covered in part.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - high
     - A driver that opens the write gate of X1 acts as X1. With the latch
       holding 1 and D at 0, a strike on clock driver a and X3 together
       flipped it at 30 fC at tt, while each alone survived 1000 fC. The
       pair table paired the drivers only with each other.
     - Every net that writes, sets or resets a storage node inherits that
       node's pairs. The pair list is generated from the schematic and
       feeds both the spacing measurement and the pair charge.
     - ``hardlib/qa/dice.py`` generates the pair list, and
       ``tests/test_qa_dice.py`` keeps driver a with x3 in it, for a
       hand-written latch and for the flip-flop. In the schematic strike
       run, clk_a or clk_a_n struck with x3 at 200 fC each flipped the cell
       in all 16 cases, while neither net alone flipped it. The drawn
       flip-flop keeps every writer pair at least 14.320 um apart (m_x4's
       NMOS drain with rst_b) and every same-value pair at least 3.449 um
       apart (m_x2 with m_x4), by the assembler's measurement of its drawn
       Activ regions. The spacing rows on the list and the pair-charge
       bench are still to come. Step 5 builds them, and ``review:T1`` stays
       pending until then.
   * - T2
     - medium
     - A one-site gap in a row leaves ThickGateOx 0.15 um and NWell 0.07 um
       apart (TGO.e 0.86, NW.b 0.62), and a well cut off from its tap
       breaks LU.a.
     - Until the central cells have routed, the block's cells are abutted
       in rows by the project's placement script, with mvh_tap at each row
       end and at most every 30 um. Fill cells and OpenROAD's placer come
       at step 6.
     - ``hardlib/block/rows.py`` refuses rows of unequal width, a row that
       does not start and end with mvh_tap, and taps more than 30 um apart,
       with its cases in ``tests/test_block_rows.py``. The abutted block
       passes ``signoff routed`` and the kit's precheck, where only the
       global density rules stay open (see Housekeeping block below).
   * - T3
     - medium
     - A 50 ps transient step missed a 30 fC flip, and the upset, pair and
       fault runs did not fit their budget lines.
     - The upset step is at most 10 ps. Each pair is struck only in the
       state and phase where both drains collect charge, at tt, in a bench
       of its own. Measured 2-core stage times replace the estimates.
     - The upset bench and the budget table. Step 5 builds the bench, and
       ``review:T3`` and ``plan:ci:budget`` stay pending until then.

Cases of the fourth review
--------------------------

A fourth review came when the plan added the locked rows static_dcvs,
static_puri and static_efls (at most 1 nA from the supplies in either steady
input state) and the EF-LS was to be redrawn with two diode drops. It read
the requirements and the changed plan and ran short schematic decks with an
ideal 30 ps ramp on A and every edge started from its DC state.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - U1
     - high
     - On a rising A of 30 ps, B peaked at 3.89 V across MN2 and MN3 with
       one or two drops, and a series resistance on MN2's gate did not
       help. Only about 10 fF on B and 2 fF on V brought it under 3.6 V. The
       stress bench drove 1.2 V inputs only at the corner's VDDL, although
       the Liberty states inputs up to 1.32 V.
     - The rising edge is a stated target of the redraw, cured by
       capacitance on B and V. The stress bench drives each 1.2 V input at
       the corner's VDDL and at 1.32 V.
     - The stress bench drives both swings (``hardlib/qa/stress.py``, with
       its cases in ``tests/test_qa_stress.py``). The two-drop study
       (doc/study_efls.md) puts 2 um2 of gate on B (MCB) and 8 um2 on V
       (MCV). On the extracted cell the bench measures 3.520 V at tt,
       across the drain and source of MN2 as A rises to 1.32 V and B
       overshoots VDD, and 3.233 V at ss, between the drain and the body
       of MP2 as A falls, so rated_hv passes.
   * - U2
     - high
     - With two 1 um diodes, V rests at 2.03 V (tt) and 1.82 V (ss) after a
       long hold with A high, and the falling delay from that state was
       21 ns at tt and 74 ns at ss. The one-drop study's finding that no
       two-drop candidate converts at ss came from its 20 ns window.
     - The diode width is sized against the falling delay from the DC
       state. Characterisation starts every falling edge of a shifter from
       the DC state with A high, and the cell's step_ns for the logic check
       is set above that fall at ss.
     - The two-drop study takes every fall from the DC state with A high.
       The characteriser starts every edge from the DC operating point
       (``hardlib/char/bench.py``, with a slowly settling test cell in
       ``tests/test_char_bench.py``), and signoff's arcs check agrees with
       it at tt and ss. The slowest fall in the ss Liberty is 5.63 ns, and
       the cell's logic step and the VDDL sweep's step are 12 ns.
   * - U3
     - medium
     - V takes microseconds to settle, so a current read 20 ns after A
       rises was 1.24 to 4.26 nA at ss where the DC operating point gave
       0.073 nA.
     - The static bench reads each state from a DC operating point.
     - The static bench (``hardlib/qa/static.py``) reads a DC operating
       point and fails when ngspice falls back to a transient. It measures
       0.026 nA at tt and 0.136 nA at ss, both with A high, and
       ``tests/test_qa_static.py`` compares each state with the Liberty's
       leakage of the same state.
   * - U4
     - medium
     - A series resistance of 10 to 30 kOhm needs the kit's rhigh, longer
       than the cell. The stress bench had no rating for it, and signoff's
       LVS does not compare resistor values.
     - A resistor, if used, gets its rating in the stress bench, its area
       in the study and a project test of its extracted value.
     - The stress bench fails on a device model it has no rating for (case
       ``unrated.spice`` in ``tests/test_qa_stress.py``). The redraw cures
       the edges with gate capacitance and uses no resistor, so no resistor
       value test is needed.
   * - U5
     - low
     - The efls_diode_removed patch deletes the single MN1, which a
       two-drop cell lacks.
     - The patch is regenerated with the redraw and opens the diode chain.
     - The patch removes MN1A from the schematic and the assembler, which
       leaves V1 open. Two fault entries plant it, and the faults check
       catches both. At tt the operating point with A low settles with V low
       and Y high, so the logic check fails, and the VDDL sweep finds no
       working VDDL and prints ``efls_min_vddl_v = failed``. At ss the
       operating point finds the working state and MCV holds V up through
       each 12 ns logic step, so logic passes there, but the sweep gives
       1.03242 V against the 0.97 V of convert_margin_efls. The second entry
       names that row. These figures come from the fault runs in the two CI
       runs of commit 9aa56c0 that the README's Build times name.

Cases of the fifth review
-------------------------

A fifth review came when the drawn flip-flop needed taps more than 30 um
apart. One reviewer read the plan, the locked specification, the list of
reference documents, the latch-up rules of the *SG13G2 Layout Rules*
(section 7.2.2) and the kit's DRC decks, and ran nothing. It also read a
public copy of OpenROAD's tapcell source. The change it judged was a tap
pitch of 36 um for a flip-flop drawn with one line of devices in each band.

The review advised a taller row for a flip-flop over 70 sites, and 36 um
only with V2, V4 and V5 in place. The drawn flip-flop is 73 sites, and the
project took 36 um against that advice, because a tap on each side of the
flip-flop then lies exactly 36.00 um from the next and a taller row would
redraw and recharacterise every cell. V2 and V4 stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - high
     - The width of 31 um was a lower bound from the device count alone. A
       flip-flop of 74 sites or more with a tap beside it exceeds 36 um,
       and the new pitch fails as 30 um did.
     - Place the flip-flop first and set the pitch from its drawn width.
     - The drawn flip-flop is 73 sites (35.04 um), so the tap centres on
       either side lie 36.00 um apart. ``hardlib/block/rows.py`` refuses
       taps further apart than the template's pitch, with its cases in
       ``tests/test_block_rows.py``.
   * - V2
     - high
     - Nothing checks latch-up on the block. The precheck mode of the
       kit's deck skips LU.b, and LU.a is only in the kit's extra deck,
       which the kit calls untested.
     - Run LU.b in full mode and LU.a from the extra deck on the merged
       block, with a planted block that lacks one tap.
     - Not built. ``review:V2`` stays pending.
   * - V3
     - medium
     - LU.a and LU.b measure to the edge of the tie's Activ, not to the tap's
       centre, and the vertical offset from the tie adds to the distance.
     - State the limit as the distance to mvh_tap's drawn tie.
     - The template states it so. The ties of mvh_tap span the heights of
       the flip-flop's NMOS and PMOS Activ, so the farthest active area of
       the flip-flop lies 17.87 um along the row from the nearest tie's
       Activ, by the drawn widths. V2's run would measure it.
   * - V4
     - high
     - The VDDL island of the DCVS shifter cuts the row's NWell, and the
       pieces between islands may have no tie within reach.
     - A tap at both ends of the DCVS segment, and that segment kept out of
       rows without a row above.
     - Step 6 draws the DCVS. ``review:V4`` stays pending.
   * - V5
     - medium
     - OpenROAD's tapcell places inner-row taps at twice its distance,
       staggered, and skips rows whose orientation the tap's symmetry
       does not allow.
     - Set tapcell's distance to half the pitch and give mvh_tap the
       symmetry X Y.
     - The block places its taps with the project's row script, not
       tapcell, and mvh_tap's LEF has SYMMETRY X Y. The placer-driven
       block of step 6 must set the distance, as ``plan:block:placer``
       says.
   * - V6
     - medium
     - The plan still says 30 um in its Row template and Block sections.
     - One value, in the template, that the row script reads.
     - tech/template.toml holds 36 um with its reason, and
       ``hardlib/block/rows.py`` reads it. The plan is read-only to the
       project, so ``review:V6`` stays pending.
   * - V7
     - medium
     - The plan settles the row height at the first layouts of the EF-LS
       and the flip-flop, and this change fixes 5.04 um without saying so.
     - Record the row height with the change.
     - The row height stays 5.04 um, settled by this change, and
       ``plan:row:height`` is removed.
   * - V8
     - low
     - The target of 2.5 times sg13g2_dfrbp_1 is in neither the plan nor the
       locked limits.
     - None; keep every sensitive pair 2.0 um apart.
     - The drawn flip-flop is 3.36 times the kit cell, reported under
       ``plan:area:mvh_dfrbp_dice_x1``.

Cell edges
----------

From step 2 an Activ area keeps half of Act.b (0.105 um) from the side
edges of a cell. NWell, pSD and ThickGateOx reach past the side edges by what
their enclosures of such an Activ need (0.205 um, 0.075 um and 0.165 um), so
abutted cells merge them. mvh_inv_x1 is three sites wide (7.2576 um2 in the
``signoff run`` of that change). mvh_tap keeps two sites. Drawn on one site
with 0.03 um of pSD around its substrate tie, it failed Cnt.g2 in ``signoff
run`` (a cut 0.08 um inside pSD, where 0.09 um is needed). Growing that pSD to
0.04 um would leave 0.175 um to a neighbour's N+Activ, where pSD.d needs
0.18 um, so the tie takes a second site.
The Metal2 tracks of the template run through the middle of each site
(offset 0.24 um), so a pin of one site holds a Via1 on its track.

Housekeeping block
------------------

Step 3 routes the block with the two cells that exist. Two hazards of the
tools showed up on the way, and the flow works round both without changing a
rule or the design.

* OpenROAD's ``extract_parasitics`` rewrites the routed wires and drops the
  small Metal2 patches that the detailed router adds for M2.d (minimum area
  0.144 um2). A database written after extraction gave 18 M2.d errors in
  ``signoff routed``. The final step therefore writes the DEF, the netlist
  and the database before it extracts the parasitics.
* The kit's filler.py fills only inside a seal ring. The precheck places the
  merged block in the kit's seal ring (sealring.py), whose size follows the
  block, before it fills. With the flip-flops the tile is 344.64 um and the
  ring's hole, 271.8 um on a side on Metal1, is 62% of it, so the global
  density rules of Activ and Metal1 to Metal5 (AFil.g, M1.j to M5.j) cannot
  pass, while those of GatPoly and the top metals now do. Each failing rule
  stands in ``signoff/pending`` with its figure, and doc/precheck.md gives
  the run.

EF-LS level shifter
-------------------

The first drawn EF-LS used one diode drop. Its sizing study and the stress
bench found two limits of that circuit on thick-oxide devices. With one drop
MP2 still conducts with A high, so the cell drew 191 nA from VDD at tt. A
30 ps edge on A coupled into B, which reached 3.832 V between the gate and
the body of MN3 at tt.

The redraw follows the fourth review. Two diode drops turn MP2 off with A
high. MCB damps B on both edges of A, and MCV holds V up while MP2 charges B
from the DC state with A high. The two-drop study (doc/study_efls.md)
chose the sizing, and the one-drop winner is in its report as the earlier
design.

The planted fault efls_diode_removed (tests/faults/efls_diode_removed.patch)
removes MN1A from the schematic and the assembler of a copy. The diode chain
is then open and V is fed only through MP1. The logic check fails at tt, and
the convert_margin_efls row fails at both corners, as U5 describes.

DICE flip-flop
--------------

The flip-flop exists as a schematic of 56 devices, with data and reset on x1
and x3 of each latch. A node written through one transmission gate must
overcome its own pull-down or pull-up. With 0.5/0.45 um pull-downs, a first
transient of the schematic, which the project does not keep, did not write a
1 at tt, so the pull-downs are 0.3/0.9 um against 0.5/0.45 um pull-ups. The schematic strike run then
wrote and held both values at tt and ss.

Input pins are outside the single-point rule, because a strike on the
driver of CLK or RESET_B lies in the block and not in the cell. Each clock
and reset device inside the cell hangs on an internal driver of its own node.

The area estimate places the 56 devices in nine columns along the row and
gives 71 sites, 3.26 times sg13g2_dfrbp_1, against the project's target of
2.5 times. No pair needs a gap of its own, so the width follows from the
device count.

The drawn flip-flop is 73 sites (35.04 by 5.04 um, 176.6 um2), 3.36 times
sg13g2_dfrbp_1. Each band holds one line of devices. The B half (x3 and
its drivers) lies left of the data gate and the A half (x1 and its
drivers) right of it, and the even nodes change halves between the bands,
because x2's NMOS drain pairs with the A writers and its PMOS drain with
the B writers. Every NMOS drain lies more than 2.0 um below every PMOS
drain, because no sensitive device is wider than 1.0 um, so only drains
in the same band need to lie apart along the row. A track router
(``hardlib/layout/route.py``) joins the nets over Metal2 and Metal3 and
leaves the pins on Metal3, where the block reaches them from Metal4.
A flip-flop with a tap on each side needs taps 36 um apart, which the
fifth review judged.

Adding a finding
----------------

To add a finding, you add a row to the table here with the test or run that
covers it. You also add a row to ``signoff/pending``, which stays until that
test or run exists.
