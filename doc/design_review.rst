Design review findings
======================

This table follows the fifteen findings of the plan's design review into
this repository, findings 16, 18 and 20 of its second review, and findings
26 to 29 of its fourth. For each one it gives the case that failed, its
severity, the change the plan made, and the test or run that now covers it.
A finding whose test is not written yet names its row in
``signoff/pending``. We last brought the table up to date with pdly4's line
stopped after the selected tap. By then the library held dly_hf1,
dly_hf2, pdly4 and fill_s, all characterised at the three corners, and the
routed soft block with all four. No tgff6, slice,
rxcap8, margin command, trim register or rxcap8 configuration exists yet, and
the characterisation has no setup or hold search, because no sequential cell
exists.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 7 8 27 33 25

   * - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - 1
     - high
     - If VDDQ rises before VDD, the PMOS sources of the delay cells
       forward-bias into their n-well, which can back-power VDD or latch up.
     - VDDQ may never lead VDD by more than 0.3 V. A power-up bench holds
       that lead and bounds the current into the well with a locked row.
       A separate VDDQ well was rejected because its spacing breaks abutment.
     - No test yet. Pending row ``plan:bench:powerup``.
   * - 2
     - high
     - Setup and hold searches on the whole extracted rxcap8 take far more
       CPU time than CI can give them.
     - Searches run on one extracted slice, eight copies to a transient,
       seeded from the Liberty value. One transient of the block adds each
       bit's offsets. A direct search on the whole block checks the method
       once.
     - No test yet. Pending rows ``plan:command:margin`` and
       ``plan:bench:margin``.
   * - 3
     - high
     - A budget set for an 8-core machine overruns on a 2-core CI machine.
     - The budget is counted in CPU-minutes, 100 at most for all of CI.
       Every stage is measured and the figures are kept current.
     - Covered. The CI stage table in the README gives each stage's measured
       CPU and wall time.
   * - 4
     - high
     - With data that never changes before CLK, hold cannot fail, so margin
       always picks the shortest hold-fix cell and dly_hf4 is never used.
     - D may now change from 0.20 ns before to 0.60 ns after CLK. The
       hold-fix targets are set so that dly_hf1 leaves hold open at fast
       code 00, dly_hf2 closes it, and dly_hf4 breaks setup at slow code 11.
     - No test yet. Pending rows ``plan:command:margin``,
       ``plan:bench:margin`` and ``plan:bench:capture``, and the fault row
       ``plan:fault:worst_hold_max``.
   * - 5
     - high
     - Offsets between the mux inputs of pdly4 push a clean step ratio outside
       its limits, so the select swap fault cannot turn a pass into a fail.
     - The mux is symmetric, with a one-hot decode, identical pass stages,
       one shared output stage and identical wiring. The line input is
       buffered. The S0 step is at least 20 ps at every corner.
     - Covered. pdly4 has one transmission gate per tap, each selected by
       its own decode, one shared output stage, a dummy load on tap 3, and
       tiles that start a whole number of pitches apart so that every tap's
       wire is the same. ``tests/test_pdly4_generator.py`` refuses a
       schematic whose legs, tap drivers or stage inputs differ, or whose
       leg is wired to another tap. The trim bench of
       ``signoff/indels.toml`` judges the extracted cell at every corner, and
       in the CI run of commit b1f4bcd the ratio lay between 1.997 and 2.013
       and the S0 step was 68.9 ps at least (``doc/trim_study.md``). The
       fault ``pdly4_select_swap`` turns that pass into a fail of
       ``spec:pdly4_step_ratio``.
   * - 6
     - medium
     - At an FO4 load the output stage sets the peak supply current, so the
       quiet-supply row judges output width and the bump row cannot fail.
     - Each delay cell drives the load it sees in the slice and must beat the
       lower peak of the two kit chains that bracket its delay by 30%. The
       per-cell bump is reported only. With all bits toggling, no trimmed
       delay may shift by more than half an S0 step.
     - The benches ``noise_dly_hf1`` and ``noise_dly_hf2`` of
       ``signoff/indels.toml`` load each cell with 2.5 fF and judge the spec
       rows at every corner. ``tests/test_bench_crosschecks.py`` holds the
       peak and the bump to a second simulation and to Ohm's law. The block
       part waits in pending row ``plan:bench:block_noise``.
   * - 7
     - medium
     - A cell whose delay has no kit chain close to it fails the quiet-supply
       row for a reason that has nothing to do with current.
     - The closeness rule is dropped for the bracketing pair of finding 6.
       pdly4 is measured at code 11.
     - The noise benches pick the bracketing pair from nine kit chains at
       each corner. ``tests/test_benches.py`` tests the choice. noise_pdly4
       measures pdly4 at every code, and each code's delay has its own
       bracketing pair.
   * - 8
     - medium
     - An SDC without its maximum input delay leaves OpenSTA with no setup
       path and a clean exit, so the agreement row compares hold alone and
       passes.
     - The margin bench prints the period, uncertainty, input delays,
       transition and the endpoints each tool judged, and locked rows bind
       them. A missing or infinite slack fails.
     - No test yet. Pending rows ``plan:command:margin``,
       ``plan:bench:margin`` and ``plan:config:rxcap8``.
   * - 9
     - medium
     - A search whose bracket misses the 5% push-out point settles on the
       bracket end and writes a setup or hold near 0 ps.
     - Both ends are simulated first and must pass and fail. The bracket
       widens a bounded number of times, after which the run fails and
       writes no value.
     - No test yet. Pending row ``plan:command:char_constraints``.
   * - 10
     - medium
     - The ORFS grid joins only VDD and VSS and rxcap8's rails are loose
       pieces, so rxcap8 floats in rxfront and its routed LVS fails.
     - ``indels tile`` joins every supply and brings VDD, VSS and VDDQ out as
       Metal5 straps. rxfront has its own grid script with a macro grid, a
       VDDQ net and a VDDQ pin.
     - No test yet. Pending rows ``plan:block:rxcap8`` and
       ``plan:block:rxfront``.
   * - 11
     - medium
     - A CI order that signs off the soft block before tgff6 exists cannot
       run, because the routed check needs every row cell of the
       configuration.
     - The soft block is generated from the cells that exist. CI signs off
       the library first and stops on failure, then rxcap8.
     - Partly covered. ``python3 -m indels_sim soft`` chains the logic cells
       of ``signoff/indels.toml`` and the flow inserts the fillers, so
       ``flow/soft`` takes whatever row cells exist, and
       ``tests/test_soft.py`` fails when a cell is dropped. The rxcap8
       configuration is not written. Pending row ``plan:config:rxcap8``.
   * - 12
     - low
     - A fault that shortens a gate by a percentage lands off the 5 nm grid,
       and a fault patched into the schematic changes both views so LVS stays
       clean.
     - Only the generator changes, drawing one gate short by the smallest
       whole number of 5 nm steps above 1% of its L. That is 10 nm on one
       stage-2 gate of dly_hf2 (L = 0.50 µm).
     - Covered. The ``[[fault]]`` entry for
       ``tests/faults/hold_fix_short_l.patch`` in the library configuration
       expects ``lvs:dly_hf2`` to fail. The schematic is left untouched.
   * - 13
     - low
     - The thesis prints rounded sizing values that its own equations do not
       give, so a tight test against the print fails correct code.
     - The solver is tested tightly against the equations' solution
       (x = 3.77, f = 2.12, Cin2 = 2.12 Cmin) and within 5% against the
       printed values.
     - No test yet. Pending rows ``plan:command:size`` and
       ``plan:cell:tgff6``.
   * - 14
     - low
     - A fixed race-immunity limit sits below the clock uncertainty and far
       under what the kit flip-flop achieves.
     - tgff6's R must be at least half of sg13g2_dfrbp_1's R in the same
       bench, at every corner.
     - No test yet. Pending rows ``plan:cell:tgff6``, ``plan:bench:flop``
       and ``plan:bench:fo4``.
   * - 15
     - low
     - Pending rows for unbuilt parts name signoff items that do not fail,
       and signoff fails such rows.
     - Unbuilt parts go under keys starting with ``plan:``, which signoff
       leaves to us. Rows under a configuration's name stand only for items
       that fail.
     - Covered. ``signoff/pending`` lists every unbuilt part under ``plan:``
       and every failing signoff item under ``indels:``, and ``make test``
       prints it.

Findings of the second review
-----------------------------

The second review of the plan, held before pdly4 and tgff6, added findings 16
to 20. We track the three that touch pdly4 here. Findings 17 and 19 come with
tgff6's characterisation and sizing.

.. list-table::
   :header-rows: 1
   :widths: 7 8 27 33 25

   * - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - 16
     - high
     - pdly4 had only an upper bound. Hold at fast code 00 needs pdly4 and
       dly_hf2 together to reach 0.27 ns, and the extracted dly_hf2 gives
       208 ps there, so pdly4 must give 62 ps, which a 60 ps step at typ
       with a short buffer and mux does not.
     - pdly4 at code 00 takes at least 80 ps at fast, and at code 11 at most
       0.75 ns at slow, on both edges. The input buffer, not the step, takes
       up a shortfall.
     - Covered for the cell. Our rows ``pdly4_hold_end`` and
       ``pdly4_setup_end`` hold the trim bench's ``delay_min_ps`` to at
       least 80 ps and ``delay_max_ps`` to at most 750 ps at every corner.
       In the CI run of commit b1f4bcd code 00 at fast took 179.8 ps, and
       code 11 at slow 1095.4 ps, which misses the setup end (finding 26
       below and ``doc/trim_study.md``). The margin bench, which checks the
       whole path,
       waits in pending row ``plan:bench:margin``.
   * - 18
     - medium
     - A select-swap patch that edits the schematic and the generator, with a
       fault entry that does not rebuild, leaves the copy's layout unlike its
       schematic, so extraction fails and the trim row errors rather than
       fails.
     - The fault entry rebuilds the patched views in the copy, and
       ``fails = "spec:pdly4_step_ratio"`` runs that row alone. No lvs test.
     - Covered. The ``[[fault]]`` entry ``pdly4_select_swap`` builds with
       ``make cells`` in the copy. The patch trades S0 and S1 on every
       decode gate and trades their tracks in the generator, so only the
       two pin labels move. The patch follows the redrawn generator, and in
       the CI run of commit b1f4bcd the row failed with ratios of 0.4969 to
       0.5008.
   * - 20
     - low
     - pdly4 joining the library before its Liberty makes signoff's liberty
       check fail at every corner.
     - Until pdly4's Liberty lands, liberty and arcs for pdly4 stand in
       pending, and logic passes on the Verilog model.
     - Covered. pdly4's Liberty has an arc for each code, and liberty, arcs
       and logic pass for it at every corner. ``make lib`` writes its
       Verilog model, and the rebuilt check names every model again.

Review of pdly4's circuit, floor plan and device layer
------------------------------------------------------

pdly4's layout issue asked for one reviewer with no part in the work, given
the plan and the issue, before the cell was drawn. The reviewer took the
first drawing: a three-inverter input buffer, single devices throughout and a
tile pitch of 12 sites. It simulated the schematic and the netlist of
``signoff extract`` at the three corners, measured the wire of every net in the
extraction and compared the tiles layer by layer in the GDS. The layout and
schematic changed while it worked, and it did not review the second version.

.. list-table::
   :header-rows: 1
   :widths: 5 8 42 45

   * - Case
     - Severity
     - What the reviewer found
     - What we did, and what covers it
   * - 1
     - high
     - The extracted first drawing missed the setup end. Code 11 at slow took
       948.9 and 985.9 ps against 750 ps, and the S0 step was 84 ps at typ.
       Wire the schematic leaves out added 191 ps to the mux alone, and y
       carried 9.73 fF.
     - We made tap 0's driver the input buffer and doubled the line's
       inverters and the output stage. The trim bench now judges it at every
       corner. Code 11 at slow takes 676.6 and 708.2 ps and the S0 step is
       68.4 ps at typ (``doc/trim_study.md``). y still carries 10.5 fF.
   * - 2
     - high
     - The device layer could not make a device stronger. An NMOS draws only
       at 300 nm and a PMOS up to 500 nm, fingers are refused, and the tile
       pitch was a constant.
     - Parallel devices written apart in the schematic now double every
       inverter of the line. The pitch follows the longest tile.
       ``tests/test_pdly4_generator.py`` builds the widths at their limits
       and refuses them 5 nm past, and builds a line of longer gates. Since
       the redraw, the layer draws each device at its schematic width, up to
       1145 nm for an NMOS finger and 1730 nm for a PMOS finger, with
       fingers. ``tests/core_tests.cpp`` draws a two-finger inverter and an
       inverter at both widest fingers, and refuses a finger 5 nm past each
       limit and a finger count that does not divide the width. In the CI
       run of commit ce09dd3 pdly4's output stage had two fingers a side, and
       lvs passed on it. It has since gone back to single devices.
   * - 3
     - high
     - A clocked inverter cannot be drawn. Where a stack's inner node has no
       contact in either row, two gates stand Gat.b apart, and a gate contact
       on one overhangs the other's poly.
     - Covered. Two gates with no contact between them now stand as far
       apart as their poly, gate-contact pads, contacts and Metal1 need.
       ``tests/core_tests.cpp`` draws a clocked inverter, a tristate leg, a
       keeper and a stack of three through the layer's own spacing check, and
       the case of ``miss:stick_clocked_inverter`` passes, so that row is
       gone. The four cells, written to GDS once by a scratch program from
       the layer of commit a315316, were clean in the kit's KLayout DRC deck
       without its density checks. The layer has changed since, and the kit's
       LVS was not run on them.
   * - 4
     - medium
     - The dummy load's output sat two columns from X and coupled to it, so
       code 10 came 4.8 ps early at typ.
     - The output stage moved to the first tile, far from the dummy load.
       The trim study measures the per-tap offsets, all late, at most
       5.2 ps for code 10 and 27.9 ps for code 11 on slow's falling edge.
   * - 5
     - low
     - The tiles are equal only up to the pass leg. Legs 1 and 2 hold an
       extra inverter, and their wires on the track beside the taps added
       up to 0.3 fF to t1 and t2. A decode of unequal sizes drew without a
       word.
     - Still true of the second drawing, whose taps carry 3.59, 3.65, 3.70
       and 3.37 fF. The generator now refuses unequal decodes, and
       ``tests/test_pdly4_generator.py`` has the case.
   * - 6
     - low
     - Three refusals named no file, line or device, among them a tile that
       overran the pitch, and input pins were searched only to the left.
     - The pitch now follows the tiles, and input pins take the nearest free
       track on either side. A spacing clash still names the two nets and
       the place rather than a line of the schematic.
   * - 7
     - low
     - The schematic did not say which supply the decode uses, or why. With
       VDDQ 0.3 V above VDD, one cell drew 1.35 µA from VDDQ at typ through
       PMOS that VDD-level inputs leave partly on, and 15 nA into VDD at slow.
     - ``doc/pdly4.md`` states the choice, VDDQ because the plan keeps every
       source of a delay cell on VDDQ, and its cost. The power-up bench,
       pending row ``plan:bench:powerup``, will count the current.

The reviewer also found sound, by its own runs: equal stages, tap contacts,
pass legs and jumpers in all four tiles of the first drawing; equal drain and
source areas on every leg in the extraction; no disturbance of y or X by an
off leg at any corner; select lines that hold within 20 mV when driven by
sg13g2_inv_1; every PMOS source on VDDQ and every n-well on VDD in the
extraction; and a parallel pair and a keeper drawn clean in the kit's decks.

Findings of the fourth review
-----------------------------

The plan's fourth review was held after pdly4's first layout missed its
quiet-supply row. It added findings 26 to 29, and the plan changed pdly4's
paragraph, the device layer and the characterisation budget after them.

.. list-table::
   :header-rows: 1
   :widths: 7 8 27 33 25

   * - Finding
     - Severity
     - Failing case
     - Fix in the plan
     - Covered by
   * - 26
     - high
     - Compact wiring alone would not cut the peak, because the width of the
       line's PMOS sets it. With doubled devices and the tap wire at 0.4
       times, the cut was still -13.9%.
     - The line, tap 0's driver, the dummy load and the output stage use one
       0.30 µm NMOS and one 0.50 µm PMOS a side, and a compact floor plan
       wins back the step and the setup end.
     - Covered for the peak, open for the setup end. The line stops after
       the selected tap, and the tap drivers' PMOS are 0.32 µm. In the CI
       run of commit b1f4bcd ``pdly4_quiet_supply`` passed at every code and
       corner with 35.8% to 57.6%. At 60 sites each tap carries 2.46 to
       2.51 fF of wiring and y 9.03 fF, and code 11 at slow took 1095.4 ps
       on its longer edge, so ``pdly4_setup_end`` is missed and stands in
       ``signoff/pending`` (``doc/pdly4.md`` gives the trials).
   * - 27
     - high
     - Where sg13g2_dlygate4sd3_1 alone brackets the code-11 delay, the
       reference peak drops by about 30%, and a cell just above that window
       fails once its delay moves a little.
     - The code-11 delay is placed with the bracketing chains in view,
       ``doc/pdly4.md`` names them at each corner, and the row must also hold
       with the code-11 delay moved 5% either way.
     - Covered. ``python3 -m indels_sim study`` gives ``peak_cut_pct`` with
       the code-11 delay moved 5% either way, worked from the same chains'
       figures by ``benches.moved_cuts``, which ``tests/test_benches.py``
       tests just inside and just past a chain in both orders. In the CI run
       of commit b1f4bcd all six moved cuts held, with 48.8% to 50.0%
       (``doc/trim_study.md``). Every code peaks at most 0.65 times sd3's
       peak, so a code in a window where sd3 alone brackets it still
       holds.
   * - 28
     - medium
     - A two-level tree mux puts the step ratio near 2.4, because at code 10
       tap 0 drives the unselected first-level branch.
     - The mux stays one-hot, with one shared decode or selects inside
       tristate legs.
     - Covered. Each leg is one transmission gate with its own static
       decode, and the trim bench judges ``pdly4_step_ratio`` at every
       corner. In the CI run of commit b1f4bcd the ratio lay between
       1.997 and 2.013.
   * - 29
     - medium
     - pdly4's Liberty by code and tgff6's searches would not fit the
       25 CPU-minutes that the characterisation stage had.
     - The stage has 35 CPU-minutes and sign-off 28. pdly4's and tgff6's
       Liberty and the flop bench have lines of their own in the README's
       stage table, and the runs of one cell and corner share ngspice
       processes before any table is made coarser.
     - Covered for pdly4. The README's stage table gives pdly4's Liberty a
       line of its own for each corner, measured on a clean clone of commit
       c5b0bed. The whole stage took 7.2 CPU-minutes on 8 cores, so its
       runs still start one ngspice process each. tgff6 and the flop bench
       are not built, and their lines wait for them.

Review of the compact pdly4 before drawing
------------------------------------------

The issue that redrew pdly4 asked for one reviewer, given only the plan and
the issue, to work concrete cases through the proposed circuit and floor
plan before any drawing. The proposal kept the one-hot transmission-gate
mux, made every inverter of the line single, and merged each pass leg into
its stage's run. The reviewer estimated the compact cell from the extraction
of commit 3cfd2eb with the second device of each pair removed and the
wiring of the taps scaled to 0.30 to 0.40 times, y to 0.55 and the middle
nodes to 0.7, in single-thread ngspice decks with the benches' models,
edges, load and feed. Its decks were not committed.

.. list-table::
   :header-rows: 1
   :widths: 5 8 42 45

   * - Case
     - Severity
     - What the reviewer found
     - What held, and what we did
   * - 1
     - high
     - With the line at 0.13 µm, code 11 at fast took 242 to 255 ps. Moved
       5% shorter it fell into the window where sd3 alone brackets it
       (203.2 to 241.9 ps at fast), where the cut was 22%. A line of
       0.14 µm passed everywhere. Without the move the cut was 41 to 43% at
       every corner.
     - The peak held as estimated. The drawn cell came out slower than the
       estimate, so its code-11 delay sits far above that window, and every
       gate went back to 0.13 µm. The tap drivers' PMOS are now 0.32 µm, so
       every code peaks at most 0.65 times sd3's peak and holds inside such
       a window too.
   * - 2
     - high
     - The hold end held (114.7 ps at fast code 00) and the setup end held
       (679.4 ps at slow code 11) for taps of about 1.3 fF and y of about
       5.3 fF.
     - The hold end held with more room. The setup end did not. The drawn
       taps carry 2.46 to 2.51 fF and y 9.03 fF, and at the current that the
       quiet-supply row allows, copies of the extraction with 40% less of
       that wiring still took 904.2 ps. ``pdly4_setup_end`` stands in
       ``signoff/pending``.
   * - 3
     - medium
     - The ratio stayed between 2.005 and 2.047 and the smallest S0 step was
       41.4 ps, so the one-hot mux keeps the trim.
     - Held. See finding 28 above.
   * - 4
     - medium
     - No node of y's legs floats, and no unselected leg conducts. Each tap
       couples to y, and the taps after the selected one help y along, so
       code 11 came 3.5 to 11.0 ps late.
     - Held. With y's jumper one Metal2 track from each tap's, the code-11
       offset on the falling edge reached 30.1 ps at slow. The device layer
       now keeps a free track beside a jumper that climbs to the top tracks,
       and in the CI run of commit b1f4bcd code 11 came 12.2 ps late on the
       falling edge and 7.6 ps early on the rising one at slow. What parts
       the two edges is not shown (``miss:pdly4_tap_offsets``).
   * - 5
     - medium
     - The area row is missed on the proposal's own count, at least 34
       sites against 33. Equal tap lengths do not give equal tap loads,
       since each tap crosses a different decode. Each joined column needs a
       Metal2 jumper, which the proposal's estimate left out.
     - All three held. pdly4 is 60 sites, and ``miss:pdly4_area`` gives its
       area and what sets it. The taps carry 2.46 to 2.51 fF of wiring.

The reviewer also noted that the quiet-supply row judged code 11 only. At
codes 00 to 10 the output stage switched while the line still ran, and the
estimated cell drew 43 to 49% more peak current there than at code 11.
noise_pdly4 now judges every code, and the line stops after the selected
tap.

Trim register from the second review
------------------------------------

Case 1 of the issue "Cases from a second review of the plan" finds that the
plan, section Placement and routing, calls the trim register only a 16-bit
shift register with parallel outputs. Its clock, its hold condition and its
bit order are left open. The case was worked on paper and nothing was
simulated. It holds for the plan as written.

- If the register shifts on CLK with no enable, the trim codes move on every
  sample.
- If the register interleaves the two bits of each slice while the user sends
  all of S1 and then all of S0, the codes land on the wrong slices. A user who
  wants slice 7 alone at code 11 sends ones in bits 15 and 7. An interleaved
  register loads them as S1[7] and S1[3], so slices 7 and 3 both get code 10.

We adopt the rule below. The register is not built yet, and its pending row is
``plan:register:trim``.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Rule
   * - TRIM_DIN
     - input
     - Serial trim data.
   * - TRIM_CLK
     - input
     - The register's own shift clock, separate from CLK.
   * - TRIM_EN
     - input
     - Shift enable. It is low, the idle state, whenever CLK samples, so the
       outputs hold still while the block samples.
   * - S1[7:0], S0[7:0]
     - output
     - Trim code of each slice, driven to rxcap8.

The first bit sent ends in S1[7] and the last in S0[0]. The user sends
S1[7:0] MSB first, then S0[7:0] MSB first. The two bits of a slice are not
interleaved.

The test to come loads unequal codes through rxfront, for example slice 7 at
11, slice 3 at 01 and every other slice at 00, and checks S1 and S0 of every
slice.
