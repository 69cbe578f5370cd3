Design review
=============

ratehalfclock is a 3.3 V thick-oxide standard-cell library for SKY130, drawn
only with g5v0d10v5 devices, together with the study that picks the dual-edge
flip-flop and clock gate to ship. The table below lists the faults found in
the plan of that library and says how each one is handled. DR1 to DR13 come
from the first review, which read the plan for normal operation, for limits,
errors and mode changes, and for budgets. DR14 to DR18 come from a second
review, and DR19 to DR25 from a third, which worked cases through the plans of
the sequential cells, the gate, the checker and the proof. DR26 to DR32 come
from a fourth, which read the plan again after its second ring of cells, its
budgets and its next release changed. Like the first, these reviews worked on
the plan alone. Nothing was simulated for them, and
the numbers in their failing cases are worked examples. Severity is S for
serious and m for minor.

.. list-table::
   :header-rows: 1
   :widths: 5 4 33 26 18 14

   * - id
     - sev
     - failing case
     - fix
     - covering test or run
     - status
   * - DR1
     - S
     - A .mag file with only rectangles and labels gives a LEF of CLASS
       BLOCK with no SITE. Implants and hvi grow from diffusion and leave
       gaps between neighbours (a 0.05 um nsdm gap against 0.38 um,
       n/psdm.1, and a 0.48 um hvi gap across rhc_fill_1 against 0.7 um,
       hvi.2). Two more were found while drawing the first cells. A 1-site
       filler between two nmos cells leaves an hvntm gap under 0.7 um
       (hvntm.2). Magic grows the hvi of a small MV substrate tap to 0.84 um
       each way, which with the tap low in the cell reached 0.075 um below it
       and left a 0.12 um hvi notch between abutting tap cells (hvi.2a).
     - mag.py writes FIXED_BBOX, LEFclass, LEFsite, LEFsymmetry and
       MASKHINTS_HVI, MASKHINTS_HVNTM (over the nmos band), MASKHINTS_NSDM
       and MASKHINTS_PSDM across the whole cell, all from the template. The
       template places the substrate tap high enough that its grown hvi
       stays inside the cell.
     - signoff ``lef`` on every cell and ``abutment`` on every pair of cells
       in every flip. DRC of the routed block with fill between logic cells.
     - Covered. The routed block has fill between its logic cells and
       passes DRC in ``routed``.
   * - DR2
     - S
     - Timing-driven global placement in ORFS calls remove_buffers. The
       clock rhc_buf_4 and the data buffer pairs of the hand netlist
       vanish, and ``routed`` passes only by luck.
     - dont_touch on every netlist instance in PRE_GLOBAL_PLACE_TCL. The
       build fails when 6_final.odb lacks a row cell.
     - Block build test: the masters in 6_final.odb equal the row cells of
       ``[library]``.
     - Covered: ``make block`` sets dont_touch on every netlist instance but
       the registers in PRE_GLOBAL_PLACE_TCL (the clock tree builder must
       reconnect their clock pins) and fails when 6_final.odb lacks a row
       cell (ratehalfclock/block/masters.py, with its own tests). The
       floorplan's dead-logic removal runs before that, so every netlist
       output reaches a port.
   * - DR3
     - S
     - A single OpenSTA dump carries the clock slews of mode F only. In mode
       C GCLK rises through the other arc, which moves T_cq, T_su and wire
       latency by about 7.5 ps for a 50 ps slew difference, well past the
       2 ps agreement.
     - Two dumps (every gate in F, every gate in C) with clock arrival, slew
       and effective Q load per register. A domain depends only on its own
       gate's mode.
     - A Liberty file in tests/cases whose gate arcs differ by 100 ps in
       rise_transition. The checker must agree with OpenSTA's C/C run
       within 2 ps.
     - Covered: the dumps carry early and late clock latency and slew per
       register and edge, and a test of ``tests/test_proof.py`` runs the
       dumps, the reference and the checker on the routed block with
       tests/cases/proof/slow_rise/rhc__tt_025C_3v30.lib, in which GCLK
       rises 100 ps slower in mode C. The checker agrees with the C/C run
       within 2 ps on all 19 pairs. OpenSTA merges the two arcs' slews at
       the GCLK pin whatever the mode, so the F and C dumps of the block
       differ by less than 0.1 ps in clock slew.
   * - DR4
     - S
     - CI never characterises the extraction that sign-off uses. A re-sized
       DETFF keeps stale setup and hold tables, and sign-off does not
       re-simulate the constraints of a cell with clocked_on_also. Inner
       nets of any other extraction have no stable names for the benches to
       probe.
     - CI runs ``signoff extract`` and characterises that netlist.
       ``[[rebuilt]]`` compares lib/ and lef/ with build/.
     - The ``rebuilt`` item of ``signoff run`` in CI. No planted fault is
       aimed at it, because such a fault would test sign-off's own check.
     - Covered: CI extracts with ``signoff extract``, characterises that
       netlist, including rhc_detff_1's setup and hold, and ``rebuilt``
       holds lib/, lef/, the models' specify blocks and the datasheet equal
       to the rebuilt ones.
   * - DR5
     - S
     - Characterisation as first planned is 36 constraint tables of 49
       points with 25 runs each, or 88,200 transients over both corners. At
       0.4 s each that is about 74 min on 8 cores, over the 60 min that CI
       is allowed.
     - Constraint tables of 3 x 3 and delay tables of 5 x 5. Bisection to
       0.5 ps starts from the neighbouring point's bracket and takes at most
       16 steps. One ngspice process per cell, corner and table.
     - The characteriser prints its run count per cell and corner, and
       .ci/run prints stage times. Characterisation stays under 12 min on
       8 cores.
     - Covered for the cells drawn so far. Constraint tables are 3 x 3 and
       the bisection stops at 0.5 ps or 16 probes. The characteriser prints
       its runs per cell and corner (1076 for rhc_detff_1 at each corner),
       and .ci/run prints the stage times.
   * - DR6
     - S
     - The first glitch vector cannot see a forced-low gate. The bad GCLK
       falls while D still equals Q, and after un-gating both copies capture
       on the same edge, which counts as 0 captures.
     - D differs from Q just before gating and toggles at every CLK edge
       while gated. Any GCLK crossing of VDD/2 while gated counts.
     - The forced-low patch gives at least one capture when gated high. The
       clean cell gives 0 in both CLK phases.
     - Covered for rhc_detcg_1: ``benches/glitch_detcg.sp`` gives 0 at both
       corners in sign-off, and the planted ``gate_forced_low`` fails
       spec:detcg_glitch. The counter's tests count the captures of a
       forced-low waveform gated high. rhc_detcgw_1 is not built yet.
   * - DR7
     - S
     - EN setup and hold of the gates were judged by clock-to-GCLK push-out.
       When EN falls in time GCLK has no edge at all, every passing probe
       fails its measurement, and the bisection returns the end of its
       bracket.
     - EN rising is judged by push-out of the next GCLK edge, and EN
       falling by GCLK staying within 10 % of its held level through the
       next two CLK edges. A bracket whose ends agree fails. DR18 corrects
       the hold half of this rule.
     - Unit cases with known pass and fail points, and a bracket with both
       ends passing that must raise an error.
     - Covered: the gate's EN probes judge push-out where GCLK must toggle
       and the largest excursion where it must hold, and
       ``tests/test_char_gate.py`` finds a pass and a fail point for each
       of the four combinations of EN's direction and required value on the
       schematic. A bracket whose ends both pass raises an error there.
   * - DR8
     - S
     - Neither gate has a reset. signoff ``logic`` starts from an unknown
       state, the Verilog toggle stays X, and the characteriser cannot tell
       Δ_RR from Δ_RF.
     - One power-up state, given as signoff ``start`` on the storage node,
       as ``initial`` in the Verilog model and as ``.ic`` in the project's
       benches.
     - ``signoff run --only logic`` on both gates. A characteriser test of
       the direction of GCLK after the first CLK rise.
     - Covered for rhc_detcg_1: ``start = {store_hi = "0"}`` in
       signoff/rhc.toml, ``initial IQ = 1'b0`` in its Verilog model and
       ``.ic v(xdut.store_hi)=0`` in every bench, all from one start entry
       of the cell table, a convention of simulation: the cell's power-up
       level is not defined. Sign-off's ``logic`` passes the cell, and the
       characteriser's test finds GCLK rising at the first CLK rise and
       fails the other start state. rhc_detcgw_1 is not built yet.
   * - DR9
     - S
     - With the first gain rule (more slack on every path at 40 % duty), a
       cross-gate pair in modes F and C has d(E1, E4) = W minus the Δ
       spread, which is exactly the tightest run's bound. Its gain can be 0,
       and the test fails on a correct checker. Without the spread the
       tightest run is optimistic on such pairs.
     - The tightest run charges the Δ spread as setup uncertainty. The
       checker's slack is never below it on any pair and is above it at the
       50 % and 90 % points of the slack histogram. Same-gate pairs must
       gain.
     - A checker unit case with the seed's Δ (182, 114, 142 and 72 ps) at
       40 % duty gives a cross-gate gain of 0 and a same-gate gain of 40 ps.
     - Covered: the seed's case is a unit test of the checker, and the
       tightest run of ``make proof`` charges the Δ spread and the clock
       tree's duty distortion (116.5 ps at tt, 166.5 ps at ss) as
       uncertainty. Without the distortion every pair's reference slack lay
       16 to 96 ps below the tightest run's at 50 % and 60 % duty. With it
       no pair's gain is negative at 40, 50 or 60 % at either corner.
   * - DR10
     - m
     - The planned second check of setup (pass at the table value plus
       10 ps, fail at minus 10 ps) repeats the bisection's own criterion
       and may not separate pass from fail.
     - A fixed 2 ps sweep of clock-to-Q against data offset. The 10 %
       crossing is interpolated and must match the table within one step.
     - A copy of the table with one edge's setup swapped for the other's
       fails the check.
     - Covered for rhc_detff_1: ``make constraints`` sweeps in 2 ps steps at
       the middle point of each table, and its tests fail on Liberty copies
       with the two edges' setup swapped, a table removed, or the
       falling-edge setup labelled rising. The planted fault
       ``setup_edge_relabel`` fails it in sign-off.
   * - DR11
     - m
     - A third corner (ff) and RC extraction add half again to
       characterisation and to every sign-off run, and a corner added later
       would change a locked file.
     - Only tt_025C_3v30 and ss_100C_3v00 are locked, and extraction is C
       only. The sweep from -40 C to 125 C belongs to the next release.
     - ``signoff validate`` shows two corners, and the study report lists
       the corners actually run.
     - Covered: ``signoff validate`` reads the two corners, and the study
       report and the proof report list the corners they ran.
   * - DR12
     - m
     - The flow SDC cannot carry generated clocks on the gate outputs,
       because the clock tree builder crashes on a clock at a register's own
       output.
     - The flow SDC defines CLK only and the GCLK nets are driven by the
       netlist's buffers. Generated clocks appear only in the OpenSTA
       reference runs.
     - The ORFS run of the block completes, and the OpenSTA reference reads
       the same odb.
     - Covered: the flow SDC defines CLK alone, on its port, the
       clock tree builder builds the tree of the enable registers and the
       gates' CLK pins, and each GCLK net is driven by the netlist's own
       rhc_buf_4. A flow run with a generated clock on each gate output
       (mode F) finished on the same netlist, and the builder built a tree
       under each GCLK buffer there without a crash. The OpenSTA reference
       runs of ``make proof`` put generated clocks on the GCLK pins, and
       they read the same routed block.
   * - DR13
     - m
     - Without an endcap, the n-well rules at row ends (diff/tap.17 and
       .19) show up only in the routed block.
     - rhc_tap_1 is also the endcap. Its taps sit 0.33 um inside its sides,
       so the n-well encloses the well tap where the cell ends a row.
     - signoff ``drc`` on rhc_tap_1 alone, whose sides stand for row ends,
       and ``abutment``. DRC of the routed block.
     - Covered: rhc_tap_1 ends every row of the routed block, whose DRC
       passes in ``routed``.
   * - DR14
     - S
     - Hold of rhc_detffp_1 is judged by clock-to-Q push-out, which misses
       data racing through the open pulsed latch. Take a pulse open from
       0.3 ns to 1.1 ns after the CLK edge, a latch D-to-Q of 0.4 ns, Q = 0
       and D = 1. If D falls at 0.6 ns, Q still rises on time at 0.7 ns and
       the search accepts a 0.6 ns hold. Q then falls at 1.0 ns and the
       latch closes on 0.
     - Judge hold by the captured value as well as by push-out.
     - A unit case built on this example, where push-out passes and the
       probe must still fail.
     - Covered by the probe rule: every setup and hold probe, in the
       characteriser and in ``make constraints``, also needs Q to keep the
       captured value within 10 % of its rail until the next CLK edge, and a
       unit case with Q rising on time and then falling must fail.
       rhc_detffp_1, where the race is widest, will use the same probe.
   * - DR15
     - S
     - The clock energy bench charges a whole rhc_buf_4 to one flip-flop,
       although the buffer's own energy is spent once per CLK cycle for all
       the cells it drives. This biases the ranking against the baseline.
       With 0.6 pJ per cycle in the buffer, 0.5 pJ in the DETFF's clock load
       and 0.2 pJ in the DFF's, one cell per buffer gives 0.55 pJ per bit
       for the DETFF and 0.8 for the DFF. With 16 cells on the buffer the
       figures are 0.27 and 0.24, and the DFF wins.
     - Share one buffer among 16 copies of the cell under test.
     - The ranking computed from the example's figures puts the DFF first.
     - Covered: ``make study`` runs 16 copies of each flip-flop on one
       rhc_buf_4 and divides by the copies and the bits, for rhc_detff_1 and
       rhc_dff_1 alike. Its test orders two cells the same way in either
       order.
   * - DR16
     - S
     - The glitch rows count only events while gated, so a wait gate that
       does not wait passes. A plain latch in place of rhc_detcgw_1 lets
       GCLK fall as soon as it is un-gated in the middle of a CLK = 0 phase.
     - Keep judging GCLK after un-gating.
     - A plain-latch variant of rhc_detcgw_1 must fail glitch_detcgw, and
       the clean gates must still give 0.
     - Covered for rhc_detcg_1: its counter judges GCLK through two CLK
       cycles after each un-gating and counts every stray crossing and every
       missing or extra GCLK edge, which its tests show on hand-made
       waveforms. A plain latch simulated in place of the gate on the same
       bench counts at least one. rhc_detcgw_1 and its plain-latch variant
       are not built yet.
   * - DR17
     - S
     - The pulse margin does not name the CLK edge or the data sense, so a
       failing pulse can pass. With a 0.90 ns pulse after CLK rise and
       0.70 ns after CLK fall, and a least width of 0.55 ns for D = 1 and
       0.60 ns for D = 0, the bench for CLK rise and D = 1 reports 1.64.
       Writing 0 on CLK fall gives 1.17, below the 1.25 limit.
     - Take the worst of every CLK edge and D sense.
     - A unit case with the example's widths reports 1.17 and fails.
     - Not built yet (pulse margin bench and rhc_detffp_1). width_ratio
       must be the least of four ratios, each CLK edge's generated pulse
       over the least width for each D sense, and the test pulse must carry
       the generated pulse's slews.
   * - DR18
     - S
     - DR7 picks the criterion for EN from the direction in which EN moves.
       For hold, the tested CLK edge must act on EN's value before the move,
       so the rule judges the wrong outcome and a GCLK runt at that edge can
       pass.
     - Pick the criterion from what the tested CLK edge must do.
     - Unit cases of a runt at an edge that must hold GCLK, and of a late
       toggle at an edge that must toggle it. Both must fail.
     - Covered: the criterion follows EN's required value at the tested CLK
       edge, push-out of that edge's toggle where it is 1 and GCLK within
       10 % of its held level where it is 0. The unit cases fail a runt to
       40 % at an edge that must hold and a late toggle at an edge that must
       toggle.

   * - DR19
     - S
     - The planted ``mux_select_cut`` fault ties the mux select to a rail
       and leaves a latch open while CLK is high. With D changing in the
       middle of each phase and Q compared 2 ns after each edge, the latch
       shows the right value at every sample, so the count is 0 and the
       fault escapes. Sampled just before the next edge it gives 4 errors
       in 16 bits.
     - An error is a Q that is wrong at the capturing edge plus the largest
       T_cq or just before the next capturing edge, and every Q crossing
       outside the window from an edge to that edge plus T_cq. The same
       rule holds for the DFF's bench.
     - ``mux_select_cut`` fails spec:detff_workload, and the bench's counter
       counts errors on a latch's waveform.
     - Covered: both workload benches count by this rule, the counter's tests
       count 16 errors on a latch's waveform, and the planted
       ``mux_select_cut`` fails spec:detff_workload at both corners in
       sign-off. In the DFF's bench D changes in the middle of the CLK-high
       phase, because in the middle of the bit it moves with the CLK fall,
       where a latch open while CLK is high showed 0 errors.
   * - DR20
     - S
     - EN of the DET gate reaches its latch through the xor's non-inverting
       branch while GCLK is low and through the inverting one while it is
       high, about 70 ps apart at tt and 110 ps at ss by hand estimate.
       Probes that all start from the power-up state never measure the mode
       C setup, so a table of 250 ps stands where 360 ps is needed.
     - Every EN probe runs from both internal states and the larger value
       is kept. The constraint check probes both as well.
     - A gate copy with an extra inverter pair in one xor branch must move
       its EN table.
     - Covered: every EN table is searched from GCLK low and from GCLK high
       and keeps the larger value, and ``make constraints`` sweeps both. On a
       schematic copy with an extra inverter pair before the pmos of one xor
       leg, the EN setup moves by 31 ps from GCLK high, so the kept table
       moves. The same copy moves the table from GCLK low by 15 ps as well,
       where the test expected under 5 ps, and that case stays in as a
       listed miss.
   * - DR21
     - S
     - The 2 ps constraint check has no output edge to measure for the
       gate's must-hold constraints (setup with EN falling, hold with EN
       rising), so it cannot run, or it skips 4 of the 8 tables at each
       corner.
     - For a must-hold constraint the check finds the offset where GCLK's
       largest excursion from its held level reaches 10 % of VDD.
     - A Liberty copy with a must-hold value swapped for a must-toggle one
       fails the check.
     - Covered: ``make constraints`` finds a must-hold crossing where
       GCLK's largest excursion reaches 10 % of VDD, from both internal
       states, and all 16 of the gate's tables agree at both corners. Its
       test fails a Liberty copy whose must-hold value is swapped for a
       must-toggle one.
   * - DR22
     - S
     - With additive edge delays (190, 160, 170 and 140 ps, spread 50 ps),
       the same-gate bound at 40 % duty is W minus 50 ps, equal to the
       tightest run's, and the data DETFF's asymmetry lines up with it. The
       gain is 0, so a rule that same-gate pairs must gain fails a correct
       checker, while at 60 % the gain is 80 ps.
     - The test predicts each pair's gain from the Liberty figures at 40 %
       and 60 %, matches it within 2 ps, never lets it fall below -2 ps, and
       needs a gain above 2 ps on same-gate pairs at one duty other than
       50 %. Hold is compared with a hold view.
     - Checker unit cases with additive and non-additive edge delays, and
       ``make proof`` at 40 % and 60 %.
     - Covered: ``tests/test_proof.py`` holds every predicted gain within
       2 ps of the measured one, and no measured gain below -2 ps, at 40, 50
       and 60 % duty at both corners, and needs a same-gate gain above 2 ps
       at 40 % or 60 %. The block's tightest run charges the duty
       distortion, so no gain is 0 there. The checker's unit cases with the
       example's Δ read them as RR 190, RF 160, FR 170 and FF 140 with equal
       flip-flop figures on both edges, which gain 0 at 40 % and 40 ps at
       60 %, not the 80 ps of the failing case, which needs the flip-flop's
       edges to differ as well.
   * - DR23
     - m
     - A hand check within a factor of 1.5 passes a clock energy halved by a
       bug when the short-circuit energy puts the clean ratio near 1.4.
     - A window of 1.4, with the short-circuit energy in the hand figure, or
       the sum of C V^2 over the extracted clock nodes.
     - The study's clock energy cross-check.
     - Covered: ``make study`` compares each cell's clock energy per bit with
       the sum of C V^2 over the nets that switch (wiring from the extracted
       netlist plus gate and junction capacitance) within 1.4, and the test
       fails a ratio just past 1.4 either way.
   * - DR24
     - m
     - A must-hold EN probe judged through the tested edge and the next one
       fails at every offset when EN rises after the edge, because GCLK
       rightly toggles at the next edge. The bracket ends agree and the
       search stops.
     - The held level is judged from the tested edge until just before the
       next CLK edge.
     - An EN hold unit case with EN rising after the edge.
     - Covered: a must-hold probe judges GCLK from the tested edge until just
       before the next CLK edge, and the unit case with EN rising after the
       edge passes while GCLK toggles at the next edge.
   * - DR25
     - m
     - The OpenSTA dumps carry no D pin slew, but the constraint tables are
       indexed by data slew, so the checker cannot reproduce OpenSTA's T_su
       within 2 ps.
     - The dumps give the D pin's slew for each sense and launching edge.
     - Agreement of the proof within 2 ps.
     - Covered: the dumps give the D pin's slew for each Q and D transition,
       largest and least, and the checker looks T_su and T_hd up at those
       slews. It agrees with OpenSTA within 0.02 ps on all 19 pairs at both
       corners and three duties.
   * - DR26
     - S
     - The wait gate as first planned changes its state ``on`` only at a CLK
       edge. Take T = 20 ns with GCLK held low, CLK falling at 0 and EN
       rising at 0.5 ns. Nothing changes before the CLK rise at 10 ns. If
       the gate passes that rise, GCLK is late by the storage's
       clock-to-output, which neither the Δ_RR arc nor the checker sees. If
       it waits, GCLK first rises at 30 ns, a latency of 1.48 T, and a
       counter that expects a GCLK edge at every CLK edge with EN at 1 counts
       two missing edges.
     - ``on`` follows EN through a latch that is open while CLK equals GCLK.
       The next CLK edge then passes with its Δ, and the un-gating latency is
       at most one period. EN has setup and hold against each CLK edge. The
       glitch counter expects a GCLK edge only where ``on`` was 1 before the
       CLK edge.
     - glitch_detcgw at both corners, and the study's un-gating latency of
       the wait gate within one period.
     - Open: waits for rhc_detcgw_1 and its glitch_detcgw bench, which are
       not built yet.
   * - DR27
     - S
     - The wait gate's EN tables are searched from both internal states, as
       rhc_detcg_1's are. From GCLK high with CLK low, GCLK holds at the next
       CLK rise whatever EN does, so every must-toggle probe fails and every
       must-hold probe passes. The bracket ends agree and characterisation
       stops.
     - Each table is searched from the state in which EN decides the tested
       edge (GCLK at CLK's level before that edge). From the other state one
       probe at each EN level checks that GCLK holds.
     - A characteriser unit case for each state, and the constraint check on
       rhc_detcgw_1.
     - Open: waits for rhc_detcgw_1 and its characterisation, which are not
       built yet.
   * - DR28
     - S
     - The characterisation budget is 20 min on two cores. One ngspice
       session per cell, corner and table, at about 10 s of model loading
       each, is 62 sessions per corner today (about 1,250 core-seconds) and
       about 1,950 core-seconds with the second ring, which is 16 min before
       any transient runs. Halving the probes and the transient length still
       leaves about 31 min of characterisation and 66 min of CI.
     - One session per cell and corner (or per worker), with alterparam
       choosing the stimulus. Model loads are counted in the budget.
     - .ci/run on two cores, with its stage table in the README.
     - Covered: each worker keeps one ngspice session for each cell and corner
       while jobs of it are left, and the settled runs are shared between
       tables, so the char stage of the two-core CI run of commit 6620328
       loaded the models 32 times (62 a corner before) and took 1077 s
       against the budget's 1500 s.
   * - DR29
     - S
     - The temperature sweep, written as ``at`` on the workload, glitch and
       pulse-margin rows, edits the locked limits file, which the project
       includes unchanged and ``lock`` compares. The pulse margin is locked
       to the slow corner alone, not to both.
     - The project's own rows under new names (detff_workload_temp and the
       like) carry ``at`` with the same limits, and the locked rows stay as
       they are. The pulse margin stays at ss_100C_3v00.
     - The project's spec rows in sign-off at every temperature, and
       ``lock`` passes.
     - Open: waits for the temperature sweep of the next release, which is
       not built yet.
   * - DR30
     - S
     - Scan insertion cannot use rhc_sdetff_1. OpenROAD skips dont_use cells,
       and with the cell taken off the list it sees a DETFF without
       clocked_on_also as rhc_dff_1, so it would replace the enable
       registers.
     - The scan chain is written into the block's structural netlist, and
       every dual-edge cell stays in DONT_USE_CELLS.
     - The routed block with the chain, and the synthesis mapping test.
     - Open: waits for rhc_sdetff_1 and the block's scan chain, which belong
       to the next release and are not built yet.
   * - DR31
     - m
     - The plan said that the odd chain and CLK differ for t_p after each
       edge, but they are equal then, which is when the xnor is high. A
       planted short chain with one inverter removed is even, so P idles
       high and the latch is transparent. The measured width is then about
       T/2 - t_p, pulse_margin passes, and the fault escapes.
     - The parity is stated the right way round, and the planted fault
       removes stages in pairs.
     - ``pulse_chain_short`` fails spec:pulse_margin at ss_100C_3v00.
     - Open: waits for rhc_detffp_1, its pulse-margin bench and the
       ``pulse_chain_short`` fault, which are not built yet.
   * - DR32
     - m
     - Two budget lines are full before the second ring. The constraint
       check takes about 60 s on eight cores, which is 240 s on two.
       Sign-off takes its job count from the cores it may use, so its 246 s
       can grow up to four times under taskset.
     - Both lines are set from a run pinned to two cores, and any shortfall
       is taken from characterisation.
     - The stage table of the two-core CI run.
     - Covered: the constraint check took 167 s and sign-off 396 s in
       the two-core CI run of commit 6620328 (budget 240 s and 600 s), and
       the whole run 2233 s against the specification's 3600 s.

A row is covered when its covering check exists today and passes in CI, in
``signoff run signoff/rhc.toml``, ``make constraints``, ``make study``,
``make block``, ``make proof`` or ``make test``. At present these judge the tap, tie, fill,
inverter and buffer cells, rhc_detff_1, rhc_dff_1, rhc_detcg_1 and the routed
block with its two gated domains. Every other row is not built yet, or open,
and names the part it waits for. For DR14 to DR18 the status also gives the
rule that part must follow when it is built. A row moves to covered when the
missing part lands together with its covering test.
