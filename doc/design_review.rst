Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and got only the
requirements and the plan. Each failing case below was worked through by hand at the worst corner.
A second reading of the plan and the specification added cases R1 to R4. The plan carries every fix.
The last column names the test or run that covers the case, and says plainly where that test is not
built yet. Each such test is listed in ``signoff/pending`` until it runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Handover thresholds at F = 3 and 28 with one H taken at the tt ratio span at most one coarse
       step of fine delay, because the top cells are 2.5 times the mean. A lock point near a
       boundary toggles C every 12 to 40 updates and ``locked`` never asserts.
     - high
     - Fine over coarse designed to 1.6 nominal and 1.5 worst. Thresholds at F = 1 and 30. One H
       for each direction (see R1).
     - Model tests on a synthetic nonuniform table at ratio 1.5 and ``test_ramp_with_corner_tables``
       with the tt, ss and ff tables. The cocotb case ``tree_ramp``.
   * - 2
     - Tracking bandwidth quoted where slewing starts. A slewing bang-bang loop falls to -3 dB at
       0.287 S/A, so Ki = 16/128 gives 1.1 MHz at tt and up to 1.6 MHz at ss.
     - high
     - Two gain sets. Acquisition Ki = 16, Kp = 8. Tracking Ki = 3, Kp = 2.
     - ``model`` bench at every corner with the lock point on the largest cell (``tracking_bandwidth``
       row).
   * - 3
     - At ss the shortest delay is past the lock point, so the first decision is late and a search
       that stops at the first late after an early never leaves C = 0.
     - high
     - Step while late until the first early, then step while early and stop at the first late.
     - Model test of lock from reset with the shortest delay 0.05, 0.45, 0.55 and 0.95 T past a lock
       point on slow tables. The cocotb lock-from-reset case.
   * - 4
     - The 40 ps tree step scales with corner (27 ps at ff, 58 ps at ss) while the model would be
       given 40 ps, so model and transistors differ by about 33 %.
     - high
     - The ``agreement`` bench measures the step open-loop at its corner and gives that step to the
       model. Time to correct uses the skew of each update averaged over its eight mesh edges (see G5).
     - ``agreement`` bench at tt, ss and ff: its open-loop run measures the step, and its model run
       takes that step, the same tables, gains and preset.
   * - 5
     - Coarse and fine codes change on one clk100 edge, so one leaf period is about 1110 ps and the
       next 1390 ps.
     - medium
     - Each line registers its code with the clock at its own input.
     - Handover bench at 16 phases. Not built yet (see R2).
   * - 6
     - At ss the shortest delay exceeds T, the loop locks two periods out and ripple gives 58 to 79 ps
       peak to peak.
     - high
     - Shortest line and buffer delay cut so that every corner locks one period out. It is 326 ps
       at tt, 429 ps at ss and 248 ps at ff (``line`` bench, whole run of commit ``ce7d92f``,
       extracted fine line), above the 0.25 ns of the plan, and ``lock_multiple`` is 1 at every
       corner.
     - ``line`` prints ``lock_multiple`` at each corner. ``ripple`` bench at every corner
       (``ripple_jitter`` row).
   * - 7
     - Offsets taken at their worst corners add to 18 ps against the 15 ps static phase error.
     - high
     - Detector with matched leaf and mesh inputs, offset within 3 ps and sigma at most 1.2 ps.
     - ``detector`` bench at every corner with mismatch samples, and ``loop``.
   * - 8
     - ``lock_lost`` after 32 equal decisions trips on the 40 ps step, and ``locked`` after eight sign
       changes in 32 updates can come after update 60 at ff.
     - medium
     - ``lock_lost`` on one sign while the integral moves more than H cells, or F at an end with C at
       its limit for 32 updates. ``locked`` on four sign changes in 16 tracking updates with F within
       3. ``loop`` starts within two cells of lock.
     - Model test ``test_step_leaves_lock_lost_low``, the cocotb step case, and ``loop``.
   * - 9
     - Whole CI on paper took 40 to 65 minutes.
     - medium
     - Faults aim at short rows, sampled runs sweep only what their rows need.
     - One whole ``signoff run``, with each run's time in the README.
   * - R1
     - Handover calibration at start-up changes C by one and needs a fresh lock there. At about half of
       all lock points (for example C = 3 needing 100 ps of fine delay at tt) the neighbouring code
       needs fine delay outside the range, so H is missing or wrong. One H for both directions is
       off by 7 cells from the 1/(b + n) law.
     - high
     - No start-up measurement. H_up and H_down are register presets taken from the line tables at
       F = 30 and F = 1, and each is corrected from the code re-acquired after a real handover in
       its direction.
     - cocotb ramp case (handover, relock, H corrected) and the model's ramp test.
   * - R2
     - The coarse and fine registers are clocked by the same mesh edge at different places. New codes
       that arrive between the two can meet one edge with the new fine and the old coarse code, so a
       leaf period is 125 ps short. The arrival phase of the codes is not constrained against the
       mesh.
     - high
     - Still open. One load pulse for both registers, made from the divider state and delayed with
       the clock edge, is the planned fix.
     - Transistor handover bench at every corner. Not built yet, listed in ``signoff/pending``.
   * - R3
     - With dither, a bang-bang loop balances at the mean of the two codes beside the crossing, so
       the mean error reaches half a cell wherever the crossing lies. At F = 29 the cell is about 11
       ps at tt and 18 ps at ss, which breaks 15 ps with the detector's terms.
     - high
     - The fine line is graded so every usable cell is at most 14 ps at ss. Half a cell is budgeted.
     - ``line`` prints the largest fine step at each corner. A ``loop`` run with the crossing beside
       a code in the largest usable cell is not built yet.
   * - R4
     - ``early`` is retimed to the mesh and can change after any mesh edge, while the logic samples it
       on clk100, which lags the mesh by the divider delay. Bits of the accumulator can capture
       different values and F can jump from 16 to 31 or 0.
     - high
     - The detector holds its decision in a mesh-clocked flip-flop that loads once per update, at
       the mesh edge that ends divider state 6. ``early`` then changes about 6.9 mesh cycles after a
       clk100 rising edge, and the flow constrains it there (input delay 8.0 to 9.0 ns against clk).
       The held decision comes from the fifth mesh edge, whose leaf edge was launched with the codes
       that the lines registered at the third, so the codes must settle within 3 ns of clk100
       (output delay 7 ns). This adds the ``hold`` port to the detector and the divider.
     - ``divider`` bench prints the hold position. ``loop`` runs with the hold in place. The flow
       constrains the path (``flow/constraints.sdc``, input delay 8.0 to 9.0 ns on ``early``).

Review of the first closed loop
-------------------------------

The first closed loop (schematic, every block on transistors, locked at tt and ff) was reviewed by
reading its netlists, benches, logic, model and tests, and by short runs of its own benches. A
reading of the changed plan added P1 to P5. Each row names the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At ss the race latch kept its last winner over about 17 ps, because its weak reset pmos left
       the winner's node at 1.55 V at the next mesh edge, so the loop never locked. The old
       detector bench started each decision from a clean latch and could not see it.
     - high
     - Each port passes a fast first inverter and a second inverter, and 1.5/0.15 reset pmos
       restore both latch nodes within the low phase. The small gate capacitor that once trimmed the
       mesh side is gone (see G8).
     - ``detector`` ramps the skew up and down in one run with the loop's own mesh and leaf edges
       and prints both switching points. Project rows ``detector_hysteresis`` (at most 1 ps) and
       ``detector_static_offset`` (within ±3 ps) at every corner. ``loop`` at ss.
   * - L2
     - A 40 ps step limit put line delays 25 ps off and scattered single edges by 9 ps, which read
       as negative fine steps and inflated jitter.
     - high
     - Every transient bench runs at the ``max_step`` parameter, 15 ps.
     - ``make converge`` reruns each bench at 7.5 ps and records the differences in
       ``doc/convergence.rst``. The line bench prints ``fine_step_min_ps``, held above zero by a
       project row.
   * - L3
     - Duty reached 56.2 % nominal and 60.4 % in samples at ss at the far corner, because the fine
       stages were not balanced at m = 34 and the buffer's threshold sat below mid-supply.
     - high
     - Each fine stage balanced at m = 0 and m = 34, and the buffer's first threshold moved to
       mid-supply.
     - The fine bench prints each stage's rise and fall distortion. ``line`` with 10 samples at
       every corner.
   * - L4
     - The handover kept no hysteresis at the measured fine-over-coarse ratio of 1.32.
     - high
     - Fine range widened toward 1.5 coarse steps, a dwell of 64 updates before a reverse handover,
       and a landing check that fires a handover only where the new F lands two codes inside the
       other threshold.
     - Model ``test_ramp_at_low_fine_over_coarse`` (1.33 and 1.2) and ``test_ramp_with_corner_tables``,
       cocotb ``test_tree_ramp``. Project row ``fine_over_coarse_design`` (at least 1.5 in every
       sample).
   * - L5
     - H was corrected from any handover, also one made while the tree was still moving.
     - high
     - H is corrected only from a handover made while ``locked`` was asserted, from a window with
       four sign changes, by at most 2 cells.
     - Model ``test_step_at_top_then_ramp`` and cocotb ``test_step_then_ramp`` (-40 and -150 ps at
       F = 29, then a ramp).
   * - L6
     - ``locked`` dropped and asserted again in steady tracking, and lock time was judged at one
       tree phase only.
     - medium
     - ``locked`` drops only after two failing windows, and a window also passes when no run of
       equal decisions reached 48 updates. Lock time is the worst of 16 tree phases.
     - Model ``test_lock_from_reset_at_every_tree_phase`` (every corner's tables and a table with a
       -3 ps cell), ``test_lock_point_inside_the_lowest_cell`` and
       ``test_locked_drops_only_after_two_failing_windows``. ``model`` bench.
   * - L7
     - Model and sweep tests could not catch a factor of 2 or a wrong worst pick.
     - high
     - Known answers and unequal values in both orders.
     - ``test_lock_time_known_answer``, ``test_bandwidth_at_the_slewing_limit``,
       ``test_largest_cell_point_takes_the_largest_cell``, ``test_detector_offset_moves_the_mean_skew``,
       ``test_worst_lock_time_takes_the_longest_phase``,
       ``test_largest_and_smallest_coarse_step_both_orders``,
       ``test_duty_known_answer_catches_a_swapped_edge``. Each mutation was applied once by hand and
       failed its test.
   * - L8
     - Logic power was reported at an assumed 10 % toggle rate.
     - medium
     - Power from the activity of a locked cocotb run.
     - Not built yet, listed in ``signoff/pending``.
   * - L9
     - Slow-corner slack was +0.004 ns.
     - medium
     - Fine enables held as their complement in reset flip-flops; the flow's repair asked for 0.5 ns
       of setup and 0.4 ns of hold margin; the Liberty choice stated in the logic document, with the
       ``liberty_corner`` bench showing each file more pessimistic than its specification corner.
     - ``flow`` slack, +0.307 ns slow and +0.398 ns fast, no violation, in the whole CI run of commit
       ``ce7d92f``.
   * - L10
     - Benches drove code pins and ``hold`` from bare sources, and kit cells carried no junction
       areas.
     - medium
     - Every IP pin is driven through a kit cell with an estimated drain and wire capacitor.
     - ``tests/test_linesweep.py`` builds the generated decks and fails on a bare source on an IP
       pin.
   * - L11
     - The whole CI took 5,955 s on 8 cores.
     - high
     - One code a period where only delay is read, per-pin code timing, lean sample decks, and the
       two-run loop.
     - One whole ``.ci/run``, each bench's CPU in the README.
   * - L12
     - With a range of exactly 1.35 ns a start just past a lock point set ``search_failed``.
     - low
     - At C = 15 the search tries acquisition before it fails.
     - Model ``test_range_of_1_35_ns_locks_at_the_last_coarse_code`` and cocotb ``test_range_limit``.
   * - P1
     - A 60-update settling run could never fail "holds lock" once ``locked`` drops only after two
       failing windows.
     - high
     - The settling run goes to update 120 and judges the traced window verdicts.
     - ``tests/test_agreement.py``: ``test_settling_windows_failing_while_locked_reads_high`` fails a
       run whose windows fail after update 45 while ``locked`` reads high. ``loop`` at every corner.
   * - P2
     - The budget table did not add up at a 15 ps step.
     - high
     - First one reference run started in lock inside ``loop``; now the ``loop`` and ``agreement``
       benches of G5 and G6, within the budget of the architecture's table.
     - Each run's CPU summed over one whole run, in the README.
   * - P3
     - A 1 ps rule on every figure would fail its own half-step check on absolute delays.
     - medium
     - Tolerances by figure class.
     - ``hibskew/converge.py`` with its class table, and ``tests/test_converge.py``.
   * - P4
     - Ten transistor updates with the dither on cannot show a correction.
     - medium
     - The reference run starts with the dither off, now with the fraction at 64 (see Q1).
     - ``test_reference_verdict`` fails a reference run whose code never reaches the leaf or whose
       edge count is wrong. ``agreement`` at every corner.
   * - P5
     - A 14 ps cell on the schematic grows to about 17.5 ps once extracted.
     - medium
     - The largest usable cell at about 11 ps at ss on the schematic; once drawn, the bases and cells
       re-sized on the extraction.
     - ``line`` prints ``fine_step_max_ps`` on the extracted fine line, judged by the project's
       ``largest_fine_cell`` row: 10.8 ps at ss in the whole CI run of commit ``ce7d92f``. The loop
       run beside the largest cell is not built yet (``phase_error_largest_cell`` in pending).

Review of the corners and the drawn line
-----------------------------------------

The loop with the drawn fine line was reviewed by reading every block, bench, the logic, the model,
the configuration and the documents, and by short decks of the project's own blocks at ss and tt.
Each row names the test or run that covers it, or says that it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - A coarse select register past the turn is never clocked and keeps its power-up state. After C
       steps from 11 to 12 at ss with registers 13 to 15 at 1, the coarse output stays high for 2.13
       ns and one pulse is lost.
     - high
     - Every select register has a clear, driven by the logic's ``line_clear`` through a kit buffer:
       two nmos devices pull the master's feedback node and ``q`` low, so a register reads 0 from the
       release in either clock phase. A first clear in the forward path wrote the master to the state
       that reads 1, and a second one with gates in both feedback paths cost the loop's ff run its
       CPU limit (see the design failures).
     - The ``line`` sweep, whose coarse code steps up from 0 to 15, starts every run from random
       power-up levels of the select latches (seeded by the run's seed) and counts the edges across
       every code change, with the rows ``code_change_edges`` (nominal) and
       ``code_change_edges_design`` (10 samples) at tt, ss and ff. The logic's reset test checks
       ``line_clear`` (row ``logic_line_clear``). The handover bench is not built yet
       (``handover_bench``).
   * - G2
     - The select registers' output inverters settle 0.75 ns after their capturing edge at ss, after
       the next rising edge, so (0, 34) to (1, 0) makes a 0.54 V runt at the coarse output.
     - high
     - The output inverters are n 0.84/p 1.68 for ``q`` and n 1.26/p 2.52 for ``qb``, with the clear
       beside the path. At ss (coarse bench deck, nominal, schematic) ``qb`` crosses mid-supply 398
       to 411 ps after its capturing edge in cells 1 to 6 and reaches 10 % by 458 ps, against 680 ps
       or more to the next rising edge at the cell's input. The head cell reaches 10 % at 480 ps
       against 599 ps.
     - The ``line`` sweep carries (0, 34) to (1, 0) and (C, 0) to (C + 1, 0) for every C, in the
       nominal runs and 10 mismatch samples at tt, ss and ff, judged by the ``code_change_*`` rows.
   * - G3
     - No bench measures the pulse that carries a code change. A coarse step down at ss gives a 1111
       ps period and a 485 ps high phase at the buffer.
     - high
     - The line sweep prints the edge count against the mesh periods and the shortest period, high and
       low phase across every code change (``hibskew/pulses.py``), upward in every run and sample and
       downward (every coarse code from 14 to 0 at m = 34) in the nominal runs. Rows of the project's
       own: no edge lost or added, no high or low phase under 35 % of the period. The handover bench
       is not built yet.
     - ``line`` at tt, ss and ff, nominal and 10 samples, in CI, and ``tests/test_pulses.py`` and
       ``tests/test_linesweep.py`` on synthetic edges. The handover bench at 16 phases is listed in
       ``signoff/pending`` (``handover_bench``).
   * - G4
     - The fine enables land while the falling edge after their strobe crosses the line, so the dither
       changes one pulse's width every update.
     - medium
     - Revised in K4 below. An enable that lands while an edge crosses a stage gives that edge a
       delay between the two codes' delays, because every cell of a stage shares its input, so the
       strobe needs no quiet window. Five strobe designs after the falling edge failed on the drawn
       line (see "Fine strobes that moved the enables late or not at all" in the design failures),
       and the strobe stays after the rising edge. Line samples keep two periods a fine code.
     - The pulse rows of the ``loop`` run at tt, ss and ff (``loop_edges``, ``loop_pulse_duty_low``
       and ``loop_pulse_duty_high``) and the duty row at settled codes (``duty_cycle``).
   * - G5
     - ``model_agreement`` read 0 % at every corner, because the time to correct was counted in whole
       updates and the start code and gains were chosen from the model. A model one update off still
       passed.
     - high
     - An ``agreement`` bench of its own: the preset (the sweep's lock code, fraction 64, dither off,
       Ki = 63 and Kp = 32 at every corner) is loaded at the update of the tree step, both times to
       correct are interpolated between update means, and the run lasts twice the model's time.
     - ``agreement`` at tt, ss and ff in CI. ``tests/test_alignment.py`` runs the loop's Verilog top
       in Icarus on scripted decisions against the model, and two deliberate misalignments in
       ``tests/cases/alignment/`` (the model's first update one update early, the step one update
       late) each make it fail.
   * - G6
     - The lock and phase-error rows came from the settling run, whose line is behavioural, and the
       whole-transistor record judged no lock window after lock.
     - high
     - The ``loop`` bench is the specification's run: a sweep near the lock codes, then every block on
       transistors with the extracted fine line from the predicted lock point with the dither on, to
       update 76. ``locked`` by update 44 with two windows judged after it. The settling run moves to
       its own ``settling`` bench, outside CI.
     - ``loop`` at tt, ss and ff in CI. ``tests/test_closedloop.py`` passes a trace that locks at
       update 32 and fails one with a failing window after lock, one that locks after update 44 and
       one with a single window after lock.
   * - G7
     - H was still corrected from a handover in a step's slew, because a window passes on a run of up
       to 48 equal decisions, so H_up moved by 2 cells after a −40 ps step.
     - medium
     - A handover counts for H only if the decisions changed sign within the 8 updates before it.
     - Model ``test_handover_in_step_slew_leaves_h`` and cocotb ``handover_in_step_slew`` (lock at C =
       6, F = 29 with I at 3770 or more, −40 ps step, H_up unchanged), each failing on the earlier
       logic.
   * - G8
     - The detector's offset held only for the stand-in's own leaf edge (−5.3 ps at ss with 10 fF more
       on the leaf), and its bench's mesh was not the loop's.
     - medium
     - Identical, untrimmed input stages on mesh and leaf, with a first threshold that balances the
       inverter's lag at ss against its overcorrection at ff (three designs are recorded in the design
       failures). The ramp runs on the loop's mesh node.
     - ``detector`` ramp at every corner with the leaf loaded by 0, 10 and 20 fF more (rows
       ``detector_static_offset`` and ``detector_hysteresis`` at each load).
   * - G9
     - signoff started the line's runs before the loop's, because the locked file listed the line's
       rows first, and the CI took 52 minutes against 50.
     - medium
     - The locked file lists the loop's and the agreement's rows first.
     - ``make runtimes`` on the whole run, in the README.
   * - G10
     - Documents contradicted the design: the shortest delay, the crossings at ss cold, rows said to
       be pending that were not, tests said not to be built that were, figures without their run, DRC
       claims without the rules that are not run, and machine paths in the build files.
     - low
     - Each document refreshed from one whole run, every figure naming its run and its netlist, the
       skipped antenna and density rules written down, and the paths taken from the environment.
     - Reading.

A reading of the changed plan added Q1 to Q5.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Q1
     - The agreement run at the acquisition gains with the fraction at 127 needs 24 to 33 updates for
       half the step, so a run of 15 updates finds no time to correct.
     - high
     - One gain pair for every corner, Ki = 63 and Kp = 32, which moves a cell every two updates (Ki =
       40 and Kp = 20 moved one every 3.2), the fraction at 64, and a run of twice the model's time to
       correct.
     - Model on the tt, ss and ff tables: the 40 ps step is corrected in 9.5, 8.9 and 10.7 updates.
       ``agreement`` at tt, ss and ff.
   * - Q2
     - A handover gives an edge in flight the old coarse and the new fine code at 12 of 16 arrival
       phases, so one period moves by a whole coarse step.
     - high
     - The new codes travel with the edge. Not built yet.
     - The handover bench. Not built yet, listed in ``signoff/pending`` (``handover_bench``).
   * - Q3
     - Lock asserts at update 24 at the earliest, so a 60-update run judges two windows after lock
       only if lock comes by update 28.
     - high
     - The run goes on to update 76, lock by update 44 with two windows judged after it. The traced
       rows show lock at update 23 at the earliest, one update before the count of the plan.
     - ``tests/test_closedloop.py`` (a trace that locks at update 32 passes, one that locks at 46
       fails).
   * - Q4
     - A line sample that reads duty at every code cannot cost 2 CPU-minutes, and the CI would pass
       420 CPU-minutes.
     - high
     - Samples carry only the upward code changes. One period a fine code read the duty up to 1.01
       points off at ss, so samples keep two periods (G4 as revised), 3.7 to 5.0 CPU-minutes at the
       12 ps step limit in the whole run of ``7a91e66`` against the 6 of the budget.
     - ``make runtimes`` on the whole run of ``7a91e66``: 344 CPU-minutes and 48
       minutes for the whole run (470 CPU-minutes and 66 minutes in the run of ``287be26``).
   * - Q5
     - The MASH-1-1 output can step by three cells in one update, so a 20 ps rule on dither steps
       cannot hold.
     - medium
     - A dither step moves a period by the delay of its own code step. Not built yet.
     - The handover bench's dither case at ss. Not built yet (``handover_bench``).

Review of the code changes and the signed-off figures
-----------------------------------------------------

The loop after the select clear and the pulse rows was reviewed by reading every block, bench, the
logic, the co-simulation top, the model and the documents, by runs of the RTL in Icarus and of the
model, and by a check outside the project that drove the coarse line, fine line and clock buffer
(schematic) through a handover at 16 arrival phases at tt. A reading of the changed plan added M1 to
M5.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - A handover moves a period or a phase by a whole coarse step (up to 105 ps at tt, 163 ps at ss
       and 73 ps at ff in the check outside the project), because an edge in flight takes the old
       coarse and the new fine code.
     - high
     - Three designs were measured and none meets 20 ps (see "Designs tried" in "Code changes"): the
       codes registered at their own points (kept), the codes travelling with the edge through a
       parity chain and a gated strobe after every edge, and a release phase chosen for each C. The
       handover rows stand in ``signoff/pending`` with their best figures, and the README gives the
       worst period change at a handover and how often tracking hands over under a 1 ps/us drift.
     - ``handover`` at tt, ss and ff in CI, with rows ``handover_period_move`` to
       ``handover_low_phase``: 114.8, 148.1 and 89.7 ps at tt, ss and ff (signoff sim before the
       whole run). The timing table in "Code changes" (``code_timing`` bench).
   * - K2
     - A restart, a preset load or a reset jumps the codes in one update, and from the ff lock code
       (6, 18) one phase loses about 620 ps of a 625 ps half period.
     - high
     - Restart and preset load walk the codes by fine moves of at most eight cells and handovers, in
       the RTL and the model bit for bit. The register table says that a reset must hold the tile.
     - cocotb ``restart_walk`` and ``preset_walk``, ``tests/test_walk.py``. The nominal ``line`` runs at
       tt, ss and ff walk from (15, 30) to (0, 1) and from (6, 18) to (6, 2): no edge lost and every
       phase at least 35 % at tt and ss (signoff sim before the whole run). The ss mismatch samples
       walk from (6, 18) to (0, 1); their shortest low phase is the pending
       ``code_change_low_phase_design``.
   * - K3
     - The loop run started on its own lock point and asserted ``locked`` at update 23, and a trace
       whose decisions stop changing after update 8 still passed.
     - high
     - The run starts one fine cell below the lock point that its sweep predicts (M1). The bench asks
       every window after lock for at least four sign changes and a mean leaf skew within 15 ps, and
       the run halts at the first window judged from update 61 on, the last that update 76 allows.
     - ``tests/test_closedloop.py``: traces stuck from update 8 and from update 30 fail, decisions
       changing every 4 updates pass and every 5 fail, a window skew of 16 ps fails. ``loop`` at tt,
       ss and ff in CI (run of ``7a91e66``): locked from updates 39, 23 and 31. At ss the dither's
       swing of −1 to +2 cells crosses the lock point from the first update, so the first windows
       pass and lock comes at the earliest update the logic allows.
   * - K4
     - The loop's pulse check gated nothing and netted lost against added pulses, so one pulse
       removed and a 60 ps glitch added read 0.
     - high
     - Every launching period is matched to at most one output edge, and lost and added edges are
       counted apart. Rows ``loop_edges``, ``loop_pulse_duty_low`` and ``loop_pulse_duty_high`` at
       every corner.
     - ``tests/test_pulses.py``: one pulse lost and one added read 2 in four placements, a 30 % pulse
       reads 30 %. The rows in ``signoff run``.
   * - K5
     - Every code output may arrive 0 to 3 ns after ``clk100``, while every bench lands the pins at
       one chosen moment.
     - medium
     - The flow constrains every code output and ``coarse_odd`` to change no earlier than 0.1 ns and
       settle by 3 ns after clk100 and reports the window (0.807 to 0.967 ns fast, 2.179 to 2.686 ns
       slow), so the codes land at one phase of the mesh at each corner.
     - ``flow`` prints the window; the ``handover`` bench and the line sweep land the pins inside it
       after the divider's clk100, and the handover bench also at 16 phases.
   * - K6
     - ``detector_static_offset`` read −2.97 ps at ss at the 15 ps step limit and −3.026 ps at 7.5
       ps, against ±3 ps.
     - high
     - Input stages re-balanced for margin at every corner and leaf load (see the detector entries
       in the design failures).
     - ``detector`` at tt, ss and ff with 0, 10 and 20 fF, and ``make converge-corners`` at ss and
       ff at 15 and 7.5 ps (``doc/convergence_corners.rst``).
   * - K7
     - ``model_agreement`` jumped by a whole update on sub-ps table differences (12.87 % at ff where
       the run before read 0.52 %).
     - medium
     - See M2. The tree step is 40 ± 2 ps at every corner.
     - ``tests/test_agreement.py`` sweeps the step in 0.05 ps increments; ``agreement`` at tt, ss and
       ff.
   * - K8
     - The sweep's pulse rows miss most of the changes that the loop makes, and the samples carry
       upward changes only.
     - medium
     - The nominal sweep makes the search's climb and end, handovers both ways, dither steps of up to
       three cells both ways and two restart walks at the logic's release timing. The ss samples
       carry the restart walk from (6, 18); the README says which changes the samples carry.
     - ``line`` at tt, ss and ff and its samples in CI.
   * - K9
     - The stretch phase-error row read the loop's mean alone, while the specification's figure adds
       three detector sigmas.
     - medium
     - The README gives the specification's figure (the loop's mean plus three detector sigmas)
       against both 15 ps and 8 ps and says which is met.
     - Reading.
   * - K10
     - The line sweep's probe fell back to nominal delays when it saw no edge, so a broken line ran on
       made-up pin timing.
     - medium
     - The probe fails the bench with a clear message.
     - ``test_probe_without_a_forward_edge_fails`` in ``tests/test_linesweep.py``. The
       ``coarse_select_reversed`` fault now stops the model bench, which signoff does not count as a
       catch, so it is listed in ``signoff/pending`` and ``coarse_select_swapped`` moves
       ``lock_time`` in its place (see the design failures).
   * - K11
     - The logic's ``line_clear`` was never simulated with the line.
     - low
     - The loop deck drives the clear from the co-simulated logic through a kit buffer, with the
       select latches at seeded power-up levels, and the reset is held 2.5 ns (see "Line clear that
       never reached the select registers" in the design failures).
     - ``tests/test_cosim_wiring.py`` checks the clear pin; ``loop`` at tt, ss and ff.
   * - K12
     - The pending list left out measured budget misses and cited stale runs.
     - low
     - Each row refreshed from one whole run, every budget miss listed, the header true.
     - Reading against the whole run that the README names.
   * - K13
     - On a slower host the loop's ff run was stopped by the bench's 60-minute limit at update 75.
     - medium
     - The loop bench's limit is 85 minutes and the run halts once its last window is judged. The
       agreement bench's limit is 60 minutes, against 27.8 minutes of wall time at ff in the whole
       CI run of ``79e12a7``.
     - The whole clean-clone CI runs of ``287be26`` and ``7a91e66``: loop runs of 36.2 to 38.8 and
       22.9 to 24.8 minutes of wall time, in the README.
   * - M1
     - From two cells below the lock point many start fractions lock after update 44, and a dithered
       start can fall into a period-6 limit cycle with 2 or 3 sign changes a window that never
       reaches tracking.
     - high
     - The run starts one cell below. An acquisition window also passes a bounded limit cycle (two
       or more sign changes with the integral within one cell).
     - ``test_trapped_start_cycles_under_the_four_change_rule``, ``test_trapped_start_reaches_tracking``
       and ``test_acquisition_window_verdict`` in ``tests/test_model.py``, and the cocotb cases
       ``test_trapped_start`` and ``test_acquisition_window``. ``loop`` at tt, ss and ff.
   * - M2
     - A crossing taken on update means or single edges jumps by a whole code plateau.
     - high
     - The crossing is interpolated between the centres of successive code plateaus, each at the
       skew averaged over its own hold, in both runs.
     - The 0.05 ps sweep test in ``tests/test_agreement.py``.
   * - M3
     - At an even C the first edge through the new turn is a rising edge while the new fine code
       reaches the falling edge before it, so no release phase serves.
     - high
     - Confirmed by the timing table in "Code changes" (every even C is unsafe at every arrival
       phase) and by the handover bench at 16 phases. The design that made the codes travel with the
       edge missed on its parity chain's timing and its latches' settling (design failures,
       "Handovers that move the period by a coarse step").
     - ``handover`` at tt, ss and ff, listed with its figures.
   * - M4
     - The CPU table summed to about 504 CPU-minutes against the stated 420 to 450.
     - medium
     - The CI's wall time is budgeted at 75 minutes, shown by a whole run.
     - ``make runtimes`` on the whole run of ``7a91e66``: 48 minutes. The whole run of ``7823423``
       took 122 minutes on a slower host (README), listed as ``ci_wall_time``.
   * - M5
     - A restart walk of bare coarse steps down at the fine centre cuts a phase by a coarse step.
     - medium
     - The walk goes down through fine steps and handovers and never makes a bare coarse step, so the
       bare downward steps of the sweep are a change the logic no longer makes.
     - The restart walks in ``line`` at tt, ss and ff, and the walk from (6, 18) in the ss samples.
   * - M6
     - A netlist check found the update block reading the integral bounds before computing them, so
       with dither off the RTL never locked at tree delays where its netlist did.
     - high
     - Bounds assigned after computing.
     - ``logic_netlist_match`` in ``logic``.
   * - M7
     - The documents read as if the duty at ss cold with mismatch failed only with an unwired mesh
       driver; it fails the 56 % limit on the benches' own mesh node too.
     - medium
     - Documents corrected.
     - ``duty_ss_cold`` in ``signoff/pending``.
