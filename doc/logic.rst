Deskew logic
============

``hibskew_logic`` (``rtl/hibskew_logic.sv``) closes the deskew loop. It takes the bang-bang
decision ``early`` from the detector once per 100 MHz clock, searches the coarse line, runs a
12-bit proportional-integral filter on the fine line with MASH-1-1 dither, and hands over between
coarse codes. ``hibskew.logic.HibskewLogic`` is its cycle model and agrees with the RTL to the bit
on every edge. One clock edge is one update.

Ports
-----

================================ ===== ===== ==================================================
Port                             Dir   Width Meaning
================================ ===== ===== ==================================================
``clk``                          in    1     100 MHz from the divider
``rst_n``                        in    1     Reset, active low, asynchronous assertion
``early``                        in    1     1 when the leaf was already high at the mesh edge
``coarse_sel``                   out   16    Thermometer of C on bits 0 to 14, bit 15 always 0
``fine_en``                      out   35    Thermometer of n = 34 − m enabled cells
``coarse_odd``                   out   1     Parity of the coarse code register C, one update
                                             ahead of ``coarse_sel``
``line_clear``                   out   1     Clear of the coarse line's select registers
``locked``                       out   1     Lock detected in tracking
``lock_lost``                    out   1     Sticky loss of lock
``search_failed``                out   1     Coarse search ran off the end of the line
``reg_addr``                     in    3     Register address
``reg_wdata``                    in    16    Write data
``reg_write``                    in    1     Write on this clock edge
``reg_rdata``                    out   16    Combinational read of ``reg_addr``
================================ ===== ===== ==================================================

A larger coarse code C (0 to 15) or fine code m (−1 to 34) gives a longer delay. Every register
resets asynchronously. The release passes a two-flop synchroniser, so the logic makes its first
update on the third rising edge after ``rst_n`` rises. ``line_clear`` is the inverted output of
the synchroniser's second flip-flop. It rises as soon as ``rst_n`` falls and falls on the second
rising edge after ``rst_n`` rises.

``coarse_sel``, ``fine_en`` and ``coarse_odd`` change inside a window after the rising edge of
``clk`` that the flow constrains (from 0.1 ns to 3 ns, see Synthesis). ``coarse_odd`` is 0 from
reset and is registered from C as it is written at edge k+1, while ``coarse_sel`` shows that C at
edge k+2. At every edge, ``coarse_odd`` therefore equals the parity of the coarse code that
``coarse_sel`` shows one update later, and while a coarse change is pending it differs from the
parity on the line for exactly one update. The fine line compares it with the coarse line's own
parity to hold its enable latches until the edge that captures the new coarse code.

Pipeline
--------

A decision takes two edges to reach the pins:

* At edge k, ``early`` is sampled into ``early_q``.
* At edge k+1, the sequencer, integral I, accumulator A, coarse code C and status update from
  ``early_q``, with e = +1 for early and −1 for late.
* At edge k+2, ``coarse_sel``, ``fine_en`` and the modulator update from the A, C and state
  written at edge k+1. ``coarse_odd`` took the parity of that C at edge k+1.

I and A are 12-bit and saturate at 0 and 4095. A normal update sets I to I + e·Ki and A to
I + e·(Ki + Kp), both from the I before the update. This gives exactly the A of a second
saturating step of e·Kp from the new I, and it keeps the two additions side by side. The top five
bits of A are F and the low seven bits are the fraction that feeds the modulator. The fine code is
m = F + 1 + d, where d (−1 to +2) is the modulator output, so m stays within 0 to 34. With the
dither off, d is 0 and the modulator state is held at zero.

Status takes one update more than the codes. The lock window, the run check and the end check read
the registered I, A and C, and the window verdict passes a register before it reaches ``locked``.
No status or H path therefore starts at the I and A being written. Take edge j as the 16th update
of a lock window:

======== ==================================================================================
Edge     Update
======== ==================================================================================
j        The window is judged on F as it was before each of its 16 updates, that is on the A
         written at edges j−16 to j−1. The verdict is stored in ``window_locked``.
j+1      ``locked`` takes the verdict. When it rises, a pending H is corrected from the
         remembered integral and the I written at edge j.
======== ==================================================================================

The run check and the end check also act one update late. At edge j+1 the run check judges the
update made at edge j. It compares the I written at edge j with the run start, against the H
register (as it stands after edge j) for the direction of the decision used at edge j. An update in
TRACK counts toward the end limit when C and F, as they were before the update, sit at either end
of the range.

The pipeline adds these internal registers. A bench can trace ``window_done`` and
``window_locked`` hierarchically to see every failing window, also while ``locked`` holds.

===================== =============================================================================
Register              Content
===================== =============================================================================
``window_done``       Set for one update after the last update of a lock window
``window_locked``     Verdict of the last lock window
``window_missed``     The last verdict failed while ``locked`` stayed asserted
``window_dithered``   The last lock window passed with at least 4 sign changes
``run_check``         The previous update was in TRACK with neither a handover nor a sign change
``handover_previous`` The previous update was a handover
===================== =============================================================================

States
------

========= ============================================================================
State     Behaviour
========= ============================================================================
SEARCH    Fine code m = 1, dither off. Each coarse code costs 7 updates: 4 to wait and 3
          decisions, judged by majority. Phase 1 steps C up while late. The first early
          majority starts phase 2 with a step up. Phase 2 steps up while early and, at the
          first late majority, sets C one lower, I = A = 2048 (F = 16) and goes to ACQUIRE.
          An early majority in phase 2 at C = 15 starts a trial acquisition at C = 15 with
          F = 16, because the lock point can still lie within that code's fine range.
          The search holds m = 1, the lowest code that the accumulator reaches on average,
          so that a lock point in the lowest cell at C = 0 reads late and the search goes
          on to the lock point one period further.
ACQUIRE   Gains Ki_acq and Kp_acq. Windows of 8 updates. A window moves the loop to
          TRACK, with the tracking gains from the next update, when it holds at least 4
          sign changes, or at least 2 with I within one cell (a span of at most 128 over
          the I before each of its updates).
TRACK     Gains Ki_trk and Kp_trk, lock detection and loss-of-lock checks.
FAILED    A step up was due at C = 15 in phase 1, or the trial acquisition at C = 15 saw
          an early decision with F = 31. ``search_failed`` is set and the codes are held
          until a restart or reset.
========= ============================================================================

The second condition passes a bounded limit cycle. From a preset at F = 17 with the fraction at
88, a late first decision and the lock point at m = 20.07, the dithered loop settles into a cycle
of period 6 (m = 20, 20, 20, 21, 21, 21, with the modulator state repeating), which gives only 2
or 3 sign changes in every window, so with the 4-change rule alone it never leaves ACQUIRE. Note
that at Ki_acq = 16 the I before 8 updates spans at most 112, so the span condition only fails
across a handover or with Ki_acq of 19 or more. ``integral_min`` and ``integral_max`` take I at
the first update of each window and follow its lowest and highest value, so they need no clear
of their own.

In ACQUIRE and TRACK a handover is checked before the normal update, with F as it was before the
update. When F ≥ 30, the leaf is early and C < 15, C steps up and I drops by H_up·128. When F ≤ 1,
the leaf is late and C > 0, C steps down and I rises by H_down·128. On a handover A is set to the
new I with no proportional term. At C = 0 and 15 the blocked direction runs the normal update.

Two conditions hold a handover back, and while one does, the normal update runs:

* A handover opposite to the last one waits until 64 updates have passed since that one.
* The new F must land at least 2 codes inside the other threshold (F − H_up ≥ 2 upwards,
  F + H_down ≤ 29 downwards), unless F already sits at its end (31 upwards, 0 downwards). On
  1/(b + n) cells with a fine range of about 1.2 coarse steps, part of every step is held only
  by the lower code at F = 30 or 31, and a handover there would land below the downward
  threshold and return.

A handover counts for the H correction only when ``locked`` is asserted, the last window passed and
the decisions changed sign within the 8 updates before it. The count of updates since the last sign
change (``run_length``) must be below 8 at the handover's update, so the handover's own decision is
not included. Such a handover remembers the integral before the step. At the end of the next window
that passes with at least 4 sign changes, the step is measured from the I written at the last
update of that window, rounded half up to whole cells and clamped to 1 to 31. H_up or H_down then
moves towards this estimate by at most 2 cells. Every other handover leaves both H registers alone.
The sign-change condition is needed because ``locked`` stays asserted through the slew after a tree
step, where a window still passes on a run of up to 48 equal decisions. In the model on the tt, ss
and ff tables (``test_handover_in_step_slew_leaves_h``), a loop locked at C = 6 and F = 29 with I
at 3775 hands over 23 updates after a −40 ps tree step, in one run of early decisions, and H_up
must keep its preset. H_up and H_down start from their register presets (23 and 22 cells). The
presets were set on the tables of an earlier line, whose fine range was 1.37 to 1.58 of its largest
coarse step. The line as built spans about 1.95 of its largest coarse step over 34 cells
(``fine_over_coarse`` in the README's results), about 17 cells a step, so a preset can be several
cells off the present line. Until H has adapted, the first handovers at a corner move the leaf by
several cells and can drop ``locked``. You can load presets for other tables through register 3.

``locked`` is judged over non-overlapping windows of 16 tracking updates. A window passes when F
spans at most 3 codes and either it holds at least 4 sign changes or no run of equal decisions
in it has lasted 48 updates. The second condition keeps the verdict in steady dithered tracking
while the lock point crosses the delay of one code, also beside a very small or negative cell,
because the dither can then sit on one code for tens of updates at the tracking gains. A slew
after a real error of more than a cell or two runs longer and fails its windows.
``locked`` is asserted one update after a window that passes, and deasserted one update after the
second failing window in a row. ``lock_lost`` is asserted in TRACK when a run of equal
decisions moves I by more than H·128 from the start of the run (H_up for early, H_down for late),
or when C and F sit at either end of the range (C = 15 and F = 31, or C = 0 and F = 0) for 32
updates in a row. Both checks act one update late, as described under Pipeline. ``lock_lost`` stays
asserted until reset, a restart or a clear-status write.

Registers
---------

Unused bits read 0. A write takes effect at the edge where ``reg_write`` is 1, and the update at
that edge still uses the old register values.

==== ================= ========================================================================
Addr Name              Fields (reset value)
==== ================= ========================================================================
0    control           [0] dither_enable (1), [1] preset_mode (0), [2] restart (pulse, reads
                       0, walks the codes to the search start or, with [1], to the preset),
                       [3] clear_status (pulse, reads 0)
1    acquisition gains [5:0] Ki_acq (16), [11:6] Kp_acq (8)
2    tracking gains    [5:0] Ki_trk (3), [11:6] Kp_trk (2)
3    handover          [4:0] H_up (23), [9:5] H_down (22)
4    preset            [3:0] preset C (0), [8:4] preset F (16), [15:9] preset fraction (0)
5    fine override     [5:0] n (0), [6] enable (0)
6    status            [0] locked, [1] lock_lost, [2] search_failed, [4:3] state (0 SEARCH,
                       1 ACQUIRE, 2 TRACK, 3 FAILED), [8:5] C, [13:9] F, [14] walking
                       (read-only)
7    code              [5:0] m as driven, two's complement, [12:6] fraction (read-only)
==== ================= ========================================================================

A reset clears every code at once, so the leaf jumps and is not a clean clock until the search is
done. You must therefore hold the tile in reset, or keep its leaf from the logic it clocks, until
``locked`` rises. A restart or a preset load never jumps. It walks the codes from those on the pins
to its target, as described below, and only then starts the state.

A restart clears the status, the pending handover, every window and the modulator. With
``preset_mode`` set in the same write, the loop starts in ACQUIRE at the preset C, F and
fraction (I = A = F·128 + fraction) once the walk reaches (preset C, preset F). Otherwise it
walks to the search start (C = 0, F = 0, so m = 1) and starts a new search there. With the dither
off and the fraction at 127, the fine code sits at m = F + 1, one LSB below the next code, so one
early decision moves it to F + 2. A clear-status write clears
``lock_lost`` and ``search_failed`` only, so a failed search stays in FAILED until a restart.

Restart walk
------------

The walk starts from the codes that the restart edge puts on the pins, C and F = m − 1 (m from −1
to 34, so F may lie outside 0 to 31 at the start). Each update then makes one move:

* Below the target coarse code, F rises by at most 8 to 30, and at F ≥ 30 the walk hands over to
  (C + 1, F − H_up), with F kept at 0 or above.
* Above it, F falls by at most 8 to 1, and at F ≤ 1 the walk hands over to (C − 1, F + H_down),
  with F kept at 31 or below.
* On the target coarse code, F moves by at most 8 towards the target F.

The H registers are read as they stand at each update. The dither is off and the modulator state
is held at zero, so the pins show m = F + 1. The restart edge only loads the walk, so the pins
keep the restart edge's codes for one more update, and the first move follows on the next update.
A move from the codes being formed on the restart edge puts the modulator and the walk in one
path, which gave −1.571 ns of slack at the slow corner in one run of the ``flow`` bench outside
CI. The update that reaches the target hands over to
the state, so a walk of L moves takes L + 1 updates after the restart edge and the state's first
codes on the pins equal the target (the modulator's first output from zero is d = 0). A restart at
codes that equal the target makes no move and starts the state one update after the restart edge.
``hibskew.walk.walk`` gives the same sequence of (C, F) for one H pair, and the testbench compares
the pins with it. With H_up = 23 and H_down = 22, ``walk`` gives 26 updates from (6, 17) to the
search start and 64 from (15, 29). During the walk the state field reads the state that follows it, C reads the
walked code, F reads the target's A, register 7 reads the walked m, and the filter, the search,
the lock and acquisition windows and the status checks stand still. Register writes, a
clear-status write and a new restart act as in any other state. The fine override still wins on
``fine_en``, so with it on the fine moves do not reach the pins.

The fine override drives n from register 5 in every state while the modulator keeps running
underneath. A value above 35 reads back as written and drives 35 cells.

Ordering within one update
--------------------------

The following rules settle cases that the state description leaves open. The RTL and the model
follow them alike.

* The previous decision, used for the sign changes, is stored on every edge in every state.
* The start of a run follows I in every state. A handover or a restart starts a new run at the
  new I, and no run check is made for a handover update.
* A handover clears the pending flag of the other direction, because both directions share one
  remembered integral. A handover that does not count clears both. A handover on the update that
  applies a passing verdict corrects the earlier pending H and then sets its own pending flag.
* A handover on the last update of a lock window replaces the remembered integral before the
  verdict is applied. On the next update no H is corrected, and the new pending flag waits for
  the next window with 4 sign changes.
* The first windows of a re-acquisition can pass on the run rule alone, so the H correction
  waits for a window with 4 sign changes, where the loop dithers around the lock point again.
* The dwell counts every update in ACQUIRE and TRACK and saturates at 64. SEARCH and a restart
  set it to 64, so the first handover never waits.
* A write to register 3 wins over an H correction on the same edge. A new ``lock_lost`` or
  ``search_failed`` event wins over a clear-status write on the same edge. A restart overrides
  the whole update.
* On a restart edge the outputs still update from the state before the restart, and only the
  modulator state is cleared. The walk starts from the codes that these outputs take, and C keeps
  its value on that edge.
* The end counter saturates at 32, so ``lock_lost`` returns on the next update after a clear
  while the code still sits at the end.
* In FAILED the fine override still drives ``fine_en``.

The architecture plans a start-up measurement of H by one handover in each direction. The logic
has no such measurement. It starts from the register presets and corrects each direction after a
real handover, as described under States.

Verification
------------

``benches/logic.sh`` runs the cocotb testbench (``tests/logic/test_logic.py``, started by
``tests/logic/run_logic.py`` on Icarus), the Icarus reset test (``tests/logic/reset_test.sv``) and
the lockstep comparison of the RTL with its gate netlist (``hibskew.netlistmatch``). It prints
``failures`` (failed cocotb cases), ``reset_unknowns`` (unknown output bits),
``line_clear_failures`` (failed checks of ``line_clear`` in the reset test) and
``netlist_mismatches`` (updates on which the RTL and the netlist differ). It builds into
``build/logic/`` and exits with status 2 when any run cannot complete.

The testbench closes the RTL around the line tables of the model (``hibskew.tables``) with the
detector as a sign function. At each edge the decision is computed from the codes on the pins
after the previous edge. After every edge it compares ``coarse_sel``, ``fine_en``, the three
status outputs, ``coarse_odd``, ``reg_rdata`` (the address steps through all eight registers),
the internal I and A and ``integral_min`` and ``integral_max`` with ``HibskewLogic``, checks that
``line_clear`` is 0, and stops the case at the first difference. In every case it also checks
after every edge that ``coarse_odd`` from the edge before equals the parity of the coarse code
now on the pins, and that ``coarse_odd`` is 0 after reset. Cases that preset or restart the loop
step through the walk before their scripted decisions, with the decision of the restart edge.

===================== ==========================================================================
Case                  What it checks
===================== ==========================================================================
line_clear            ``line_clear`` high in reset before and at edges, still high at the first
                      edge after the release, low from the second, and high again within 1 ns
                      of a second assertion.
lock_from_reset       Lock from reset with synthetic tt and slow tables, shortest delay 0.05,
                      0.45, 0.55 and 0.95 T past a lock point. SEARCH, ACQUIRE and TRACK in
                      order, lock within 1000 updates (10 µs), mean skew within ±15 ps.
pipeline              On scripted decisions, the search steps C every 7 updates and the fine
                      code follows ``early`` two edges later with the right sign.
status_pipeline       Scripted decisions from a preset at C = 5, F = 27 with H_up = 1 and a
                      handover in lock. H_up moves by exactly 2 cells towards the estimate one
                      update after the next window with 4 sign changes. With a handover on the
                      last update of that window, H_up is left for the next such window. A
                      handover in ACQUIRE leaves nothing pending.
short_range           Lines of 0.66 T and 0.40 T range. ``search_failed`` asserted, codes held
                      for 100 updates, clear-status and a second failed search after restart.
range_limit           A range of exactly 1.35 ns with the shortest delay 0.01 T past a lock
                      point. Lock at C = 15 within 1000 updates, no ``search_failed``.
lock_corner_tables    Lock from reset within 1000 updates with the tt, ss and ff tables at three
                      tree phases each, and with a −3 ps cell at two, held for 200 updates.
trapped_start         Preset C = 5, F = 17, fraction 88 on the tt tables with the lock point at
                      m = 20.07 and late decisions up to the first update on the preset codes.
                      The model with the 4-change rule alone is still in ACQUIRE 400 updates
                      after the preset write, with 2 or 3 changes in every window after the
                      first. The RTL reaches TRACK within 60 updates of the walk's end and holds
                      ``locked`` for 200.
acquisition_window    Scripted windows from a preset with the dither off. Two changes pass at a
                      span of 128 and fail at 132, both rising and falling. One change fails and
                      four changes pass at a span of 160.
preset_and_track      Preset codes through registers 4 and 0. With the fraction at 127 and the
                      dither off, one early decision raises m by one two edges later. Lock
                      with no search.
dither                Dither on, off and on while locked. d is 0 with the dither off and takes
                      other values with it on.
tree_ramp             1 ps/µs tree ramps across one boundary: upwards at fine over coarse 1.6
                      with H_up 5 cells short, both ways at 1.33 and 1.2 (1/(b + n) cells) and
                      with the tt, ss and ff tables. Exactly one coarse move and ``locked`` held
                      throughout (the short H_up case relocks). H moves by at most 2 cells and
                      towards the table's value.
step_then_ramp        −40 and −150 ps tree steps at C = 6, F = 29 on the tt tables, 1500 updates
                      to settle, then a 4 ps/µs ramp to the next upward handover. H_up within 2
                      cells of the table's value, 8-update mean skew within 20 ps after it.
tree_step             ±40 ps tree steps from lock. ``lock_lost`` stays low and lock returns.
handover_in_step_slew −40 ps tree step from a lock at C = 6, F = 29 with I at 3770 or more, on
                      the tt, ss and ff tables. The handover in the slew leaves H_up and H_down
                      at their presets, and lock returns.
random_writes         6000 updates of random register writes, tree jumps and random decisions,
                      with one forced failed search. Reports the paths reached.
restart_walk          Restart from lock near (6, 17) and (15, 29) on the tt tables. The pins
                      hold the restart edge's codes for one update and then follow ``walk``
                      from them, every move is a fine move
                      of at most 8 cells or one handover with the present H (never a bare
                      coarse step), the walk ends at C = 0, m = 1, and the search then locks
                      again through SEARCH, ACQUIRE and TRACK.
preset_walk           Preset loads from lock at (6, 17) down to (3, 25), up to (9, 5) and on to
                      (9, 0), each checked as in restart_walk, with ACQUIRE and a filter update
                      on the first update after the walk.
coarse_odd            Lock from reset on the ss tables, a preset walk to C = 12 and a restart
                      walk. ``coarse_odd`` leads the pins at exactly one update for each coarse
                      change, and there are at least 20 of them.
===================== ==========================================================================

The cases with the tt, ss and ff tables read them from ``tests/cases/tables/``. Each was made
once by the ``model`` bench's own transistor sweep of the schematic at its corner, and its
``generated`` field names the command. They are test inputs, not figures of the design.

The lockstep comparison maps the RTL on sky130_fd_sc_hd cells with Yosys (the flow's ``read_slang``
front end and the kit's tt Liberty) and runs the netlist, on the kit's functional cell models,
beside the RTL in one Icarus bench (``tests/logic/netlist_test.sv``). Both copies take one stream
of decisions, computed from the RTL's codes on a behavioural line with the detector as a sign
function. The bench runs 38 closed-loop runs from reset: 16 tree phases over one period with
dither on and off for 1400 updates each (a 40 ps tree step at update 900), a preset restart in
each mode, and four runs of a line too short for one period, two of which end in FAILED. Every
output is compared on every update, unknown bits included. The read address stays at the status
register except during writes, as in the co-simulation, because a change of ``reg_addr`` wakes the
update block a second time and hides an ordering fault there. The comparison fails when it
cannot finish or when no run locks in the netlist.

The reset test holds ``rst_n`` low for four cycles, releases it and runs 300 cycles on
pseudo-random decisions while the read address steps through every register. It counts every
output bit that is not 0 or 1, during reset and after every edge. It also counts every check
where ``line_clear`` is not 1 in reset and at the first edge after the release, 0 from the second
edge on, and 1 again 1 ns after a second assertion of ``rst_n`` between edges.

Synthesis
---------

The RTL compiles without warnings in Icarus (``iverilog -g2012 -Wall``) and through Yosys with
``read_slang``. The combinational blocks use ``always @*`` instead of ``always_comb``, because
Icarus warns for every constant bit select inside ``always_comb``. A simulator does not wake an
``always @*`` block on its own writes, so every intermediate is assigned before the block reads
it, or the RTL would differ from its netlist. One message remains from
Yosys's ``synth``: ``ABC: Warning: The network is combinational``. ABC prints it from its
sequential sweep when Yosys hands it the logic between flip-flops without the flip-flops, and it
has no effect on the netlist.

The status pipeline exists for the slow corner. The clock tree takes about 1.4 ns of the 3 ns
code budget at the slow corner before the flip-flop launches. Enables 0 to 33 are therefore held
as their complement in flip-flops that reset to 0 (0.82 ns from clock to Q there). With the set
flip-flops that a reset value of 1 needs, the same path missed by 0.16 ns.

The flow times the routed design with the kit's sky130_fd_sc_hd Liberty. The kit has no file at
the specification's ss (1.71 V, 125 °C) or ff (1.89 V, −40 °C), so the flow takes the nearest:
ss_100C_1v60 for setup and ff_n40C_1v95 for hold. The ``liberty_corner`` bench (a chain of the
kit cells on the logic's slowest paths, on the kit's transistor models, schematic) gives 743 ps
at the specification's ss and 858 ps at 1.60 V and 100 °C, so the slow file is 15 % more
pessimistic, and 441 ps at the specification's ff and 421 ps at 1.95 V and −40 °C, so the fast
file is 5 % faster and thus more pessimistic for hold.

The architecture asks for 0.3 ns of slack at both corners with the 5 % derate. With the flow's
repair margins at 0.1 ns, the whole CI run of commit ``6822b18`` gave +0.293 ns at the slow corner
(setup, from the flip-flop that holds ``fine_en[21]`` to its port) and +0.136 ns at the fast one (removal,
from the reset synchroniser to a flip-flop's reset), with no violation. With the repair margins
at 0.5 ns for setup and 0.4 ns for hold, one run of ``flow/run.sh`` outside CI and the whole CI
run of commit ``ce7d92f`` each gave +0.307 ns at the slow corner, +0.398 ns at the fast one and no
violation, with a vectorless power estimate at tt_025C_1v80 (10 % toggle rate) of 2.94 mW.

The two span registers of the acquisition window took the flow's synthesis from 2271 to 2528
cells (18 703 to 20 476 µm²). One run of the ``flow`` bench with them, outside CI, gave +0.245 ns
at the slow corner, +0.393 ns at the fast one, no violation and 3.32 mW, so the slow corner is
still short of the 0.3 ns margin.

The flow constrains ``coarse_sel``, ``fine_en`` and ``coarse_odd`` to change no earlier than 0.1 ns
and to settle by 3 ns after the rising edge of ``clk`` at its pin (``set_output_delay`` of −0.1 ns
for hold and 7 ns for setup, with the clock uncertainty on top). ``flow/timing.tcl`` reports the
path of least hold slack and the path of least setup slack to these outputs at each corner, and
``flow/run.sh`` prints their arrivals as ``output_window_slow_min_ns``,
``output_window_slow_max_ns``, ``output_window_fast_min_ns`` and ``output_window_fast_max_ns``, and
over both corners as ``output_window_min_ns`` and ``output_window_max_ns``. The early bound is
kept well below the fast corner's earliest change, because hold buffers on an output would slow the
same path at the slow corner, where it sets the slack.

One run of the ``flow`` bench outside CI with the restart walk and ``coarse_odd`` (commit
``eed143a``, 2874 cells after synthesis) gave no violation, +0.115 ns of slack at the slow corner,
+0.393 ns at the fast one and 3.53 mW. The codes changed from 0.807 to 0.967 ns after ``clk`` at
the fast corner and from 2.179 to 2.686 ns at the slow one, so inside the constrained window with
0.71 ns to spare at the early end and 0.11 ns at the late end. The slow corner's worst path now
ends at ``coarse_odd``. Synthesis merges its flip-flop with bit 0 of the coarse code register, which
also drives the update logic and takes 0.95 ns from clock to Q there, against about 0.82 ns for the
flip-flops that drive only a code output.
