Design failures
===============

Each entry gives what failed, its cause and the fix. Figures name the run that made them.

Line simulation cost
--------------------

The first line and loop benches used the default sparse solver and a 20 ps step limit. The line
with its code registers has about 1650 transistors, and one time point took about 116 ms, so the
closed loop over 0.7 us would have taken over an hour at tt. The benches now use KLU (about 1.75
times faster on the same deck) and a 40 ps step limit, and the loop drives the code pins through
kit inverters (2 transistors) in place of kit buffers (4 transistors).

Line sweep took edges that saw two codes
----------------------------------------

The first line sweep changed the codes exactly at a mesh edge and measured the last edge of each
window. With coarse delays above two periods, the measured edge met the next window's fine code at
the fine line's register, and the unwrapped delay jumped by a period where the sweep went from the
far corner (C = 15, m = 34) back to C = 1. A second cut measured the second edge of each window, but
the lines register a new code with the edge that passes and apply it to the next edge, so at low
coarse codes the second edge still saw the old code (the tt tables showed C = 1 equal to C = 2 and
C = 3 equal to C = 4, and a negative fine step). The codes now change a quarter period after a
window's first mesh edge, the third edge is measured, coarse windows are five periods long, and the
unwrap starts afresh with a six-period window wherever the coarse code goes down, after every
stale rising and falling edge has left the line. The synthetic cases in
``tests/test_linesweep.py`` model the one-edge register latency and cover each case.

Co-simulated loop twice as slow as the line alone
-------------------------------------------------

The first closed-loop run at tt took 5.7 s of CPU for each ns and was stopped at 30 minutes after
9 of the 60 updates. With the logic in ``d_cosim``, ngspice cuts the transient truncation
tolerance (``trtol``) from 7 to 1 for XSPICE devices, which gave 68 time points a ns against 38
with the same analog deck and fixed codes. The loop deck now sets ``xtrtol=7``, which restores 38
points a ns (30 ns in 82 s against 171 s).

Co-simulated loop stalls at the first code change
-------------------------------------------------

With ``xtrtol`` set, the loop at tt ran at about 2.8 s of CPU a ns until the first update that moved
the line codes after the preset restart, and then ngspice made no further progress. The same stall
appeared in a deck with no analog block at all (the logic's outputs into resistors) and with the
outputs delayed by 1 ns in the Verilog wrapper. Small decks narrowed it down: with the 54-bit output
vector of the wrapper, a change of several bits in the upper part of the vector stalled the
``d_cosim`` and Icarus interface, while single bits and the low bits passed, and the same changes on
a 64-bit vector passed. The wrapper was padded to 64 bits, which ended the stall but not the fault
behind it (see "Line codes scrambled between the logic and the line"). A second co-simulator
(Verilator through ``vlnggen``) aborted with a double free and was not pursued.

Leaner code registers
---------------------

The closed loop costs about 73 ms of CPU for every time point with about 1870 transistors, at about
38 points a ns, so the 0.7 us run needs about 32 minutes at tt against a budget of 12. Most
transistors are in the 51 code registers. On a 20 ns line deck at tt, putting plain buffers in place
of the fine line's 35 flip-flops (only as a measurement) cut ngspice's subcircuit expansion from 56
to 23 s and the transient by 42 %. A first fine line with 35 pulsed static latches (443 in place of
786 transistors) passed its tt bench but opened its write window after the falling edge had entered
at long codes at ss, which broke monotonicity (a step of -8.6 ps). A second cut with 8-transistor
latches ran its loop through the heavy enable nodes, so the strobe had to stay open to about 0.9 ns
at ss, and code changes that met its closing edge left three enables glitching until 1.22 ns. The
fine line now has a strobe that opens two stages after the rising edge at its input, after that edge
has left the line at m = 34 at every corner, and closes at least 0.6 ns before the next rising edge,
and 35 static latches whose light loop drives the graded enable drivers (600 in place of 786
transistors). On the fine bench (schematic) every code moves by at most 0.7 ps at ss and ff, and by
up to 4.5 ps at tt, where the bench's 25 ps time step alone moves a fall by about 4 ps. The bench
deck at tt takes 29 % less CPU (129 against 182 s). The latches leave about 0.6 ns for a late code
change to settle before the next edge, against 0.87 ns for the flip-flops. A coarse line with
16-transistor flops (458 in place of 524) captured one select a clock late at tt and was not taken.

Duty cycle at the far corner
----------------------------

The ``line`` bench at tt (schematic, CI run of this configuration) measured 56.2 % at the buffer
output for C = 15, m = 34 against the 44 to 56 % of the specification, and 56.5 % at ss. Along the
fine sweep the duty cycle rises from 51 % at m = 0 to 54 % at m = 34, and the coarse line adds about
2 % at its longest codes. The fine line's rising output edge is slowed more than its falling edge as
cells are disabled, because its weakest cells are graded on the enable devices and the pull-up and
pull-down of each stage were not corrected separately. The fix is to balance each stage's pull-up
and pull-down at large m. The fine line's stages and the buffer's first threshold were rebalanced
later (see "Fine stages balanced against each other").

Fine steps in the swept tables
------------------------------

The line sweep at tt reads fine steps from -4.9 to 14.7 ps, while the fine line's own bench, which
measures each code over its last cycle, reads 2.1 to 11.8 ps. The difference has not been traced
yet. The sweep interpolates crossings between time points at a 40 ps step limit, and the fine line
registers its code on the rising edge at its input, so either can move a single step by a few ps.
The model takes the swept tables as they are. The cause was the 40 ps step limit: at 15 ps the
swept tables show no negative step at any corner (see "Converged benches").

Ripple jitter at ff
-------------------

The ``ripple`` bench (schematic) gave 36.8 ps peak to peak at tt and 21.1 ps at ss, but 44.8 ps at
ff against 40 ps, with the fine line's flip-flops. At ff the tree stand-in is fast (357 ps), so the
loop locks at C = 6 with about 0.9 ns in line and buffer, and their delay moves with the 20 mV on
vddl. With the strobed latches in the fine line the same bench over two ripple periods gives 39.3 ps
at ff (``signoff sim``, schematic), which meets the row by 0.7 ps. Over one ripple period it gives
37.5 ps, and the old line gave 42.3 ps over its first period, so a shorter run reads a few ps low
and the bench keeps two periods. The margin at ff is thin. Longer-channel, less supply-sensitive
stages in the coarse cells or a regulated line supply would widen it. The converged bench (15 ps step, one ripple period after
settling) reads 26.5 ps at ff, so most of the 39.3 ps came from the coarse time step.

Loop runs cut short by the bench's own time limit
-------------------------------------------------

The first complete loop runs at tt, ss and ff were cut at 30 minutes by the default time limit of
``hibskew.ngspice.run``, below the 75 minutes that the configuration gives the bench, after 44, 52
and 21 of the 60 updates (the ss run had asserted ``locked`` at update 49). The bench now passes its
own limit of 70 minutes to ngspice.

Line codes scrambled between the logic and the line
----------------------------------------------------

The first complete loop runs at ss (schematic, ``loop``) asserted ``locked`` from update 42 while
the leaf's rising edges sat about half a period from the mesh edges (527 ps mean skew), and at tt
the leaf toggled only 90 times in 560 mesh cycles. Saving the code pins of a 40 ns piece of the tt
run showed every select and enable pin high from the start, so the coarse line's last cell was
selected and its output stopped. A small deck with a counter in Icarus showed the cause:
``d_cosim`` with Icarus hands ngspice only the low 32 bits of a port, mapped to the first 32 names
of the output list, and leaves the other names at 0. The 64-bit padded vector of the wrapper thus
put the 10 padding bits and the 16 selects and 6 of the enables on the low word, all scrambled, and
the logic's own trace looked right because Icarus wrote it. The stall with the 54-bit vector had
the same cause. The wrapper now drives two 32-bit ports (``codes_high`` and ``codes_low``), and
``tests/test_cosim_wiring.py`` runs the logic through ``d_cosim`` into resistors and compares every
code pin with the logic's trace at each update. That test fails on the old wrapper.

Loop at ss still acquiring after 60 updates
-------------------------------------------

With the codes reaching the line, the ``loop`` bench (schematic) locks at tt and ff from update 34,
but at ss it stays in acquisition to update 60. Its mean skew over updates 29 to 60 is +1.4 ps, so
the phase error row holds, but ``locked`` stays low. The detector's decisions at ss trail the leaf
skew: ``early`` stays high while the skew rises from -8 to +4 ps and low while it falls from +9 to
-8 ps, so the acquisition gains swing the fine code over about two cells and never give four sign
changes within eight updates. The preset codes start about three cells below the lock point at ss,
one more than intended, because the preset sweep's tables put the lock point at m = 23. The cause of
the trailing decisions is not traced yet. The leaf's slow edge at ss (kit ``clkinv_2`` into the
detector) meets a latch whose reset pmos devices are weak on purpose, and the detector bench drives
both of its inputs with equal edges, so it does not see this. The whole CI run with the strobed
fine-line latches shows the same at ss (-1.3 ps, no lock). The cause was the detector's memory
(see "Detector kept its last decision").

Model sweep ended before its last leaf edge
-------------------------------------------

The whole ``signoff run`` on a fresh clone stopped the ``model`` bench at ss with "leaf edge lost in
window 27 ((15, 0))". The model's sweep ends at C = 15, where at ss the line takes 2.9 ns and the
tree 0.72 ns, and the transient stopped two periods after the last window, before that window's
measured edge reached the leaf. Every sweep now runs five periods past its last window.

CI ran past its time limit
--------------------------

The first whole CI run of the closed loop did not finish within its 7200 s. The line bench's 33 runs
took about 11.5 minutes each and ran before the loop's, whose ff run took 65 minutes. The model now
sweeps every third fine code and all 16 coarse codes, coarse windows of the line sweep last four
periods (five at C = 15 and the far corner), a mismatch sample of the line bench sweeps every other
fine code, the loop stops 15 ns after update 60, and the fine line has strobed latches in place of
flip-flops. On this 8-core machine the whole run then took about 110 minutes, close to the limit,
because signoff starts the loop's runs after the line's and the ff loop alone takes 57 minutes. The
loop's cost per time point is the next thing to cut.

Detector kept its last decision
-------------------------------

A detector bench that ramps the skew up and down within one run, with the loop's own mesh and leaf
edges, showed the old race latch switching late at about -1.7 ps and early at about -6 ps at tt, a
band of about 4 ps, because its weak reset pmos left the winner's node short of the rail at the
next mesh edge. Each port now passes a fast first inverter and a second inverter, and reset pmos of
1.5/0.15 restore both latch nodes within the low phase, so the band is at most 0.3 ps at every
corner. Longer latch nfets (l 0.3), a longer second-stage nfet (l 0.5) and a longer first-stage
pull-up each brought 0.5 to 1.8 ps of hysteresis back at ss, so every device of that path stays at
l 0.15.

Detector offset from the leaf's slow edge
-----------------------------------------

First inverters at l 0.3 gave -2 to -6 ps of offset at ss, because the stage crossed mid-supply
75 ps after the tree's slow leaf edge. A short first stage with a weak pull-up sets its threshold
low. A wider first stage loads the leaf, which is the weaker driven node, and spread the offset
from -2.1 ps at ss to +2.2 ps at ff at W = 4.5, so the first stage stays at W = 3 and a gate
capacitor on the mesh side alone cancels what is left.

Detector mismatch near 1.4 ps
-----------------------------

With a minimum second stage and 1 um latch devices the offset sigma was near 1.4 ps, because the
kit's threshold spread grows for short nfets. A stronger second-stage pmos and 3 um latch nfets
bring it to 0.8, 1.2 and 0.7 ps at tt, ss and ff (10 samples each).

Detector switching points read between time points
--------------------------------------------------

A straight line between 15 ps time points misplaced edges by about 0.3 ps, and the tree's delay
depends by 1 to 2 ps on the previous period. The ramp reader fits a cubic to find each crossing and
uses the measured skew at the detector's ports, not the planned one.

Planted detector fault crashed runs
-----------------------------------

Minimum-size latch input nfets made 2 to 4 of 10 sampled runs fail, which is a crash and not a
catch. The planted fault now shrinks the first inverters of both input stages, which pushes the
offset sigma to 5.1 ps at tt and 9.9 ps at ss.

Fine stages balanced against each other
---------------------------------------

The ratio at which a pmos and an lvt nmos balance is about 2.5 at ss and 125 C but over 4 at ff
and at -40 C, so a stage cannot hold its rise and fall within 5 ps at every corner. The stages are
balanced between the corners and in pairs, so that their distortions cancel at the buffer output.
Ratios taken from an inverter chain overcorrected each stage by 59 to 78 ps at ss at m = 34,
because in the line each stage is dominated by its slow input edge, so they were tuned from each
stage's own figures. Weakening the pull-downs cut the fine range at ss from 255 to 185 ps, and
bases at 0.72 to 0.78 of their old widths won it back. pmos-heavy cells beside an nmos-heavy base
gave a step of -9.7 ps at ss in stage 3, so each stage now keeps one ratio for its base and cells.
The per-stage distortion still reaches 36 ps at ss and 25 ps at ff, and stays open.

Fine bench hid a duty fault
---------------------------

A weak stand-in for the coarse line's output hid a duty of up to 55.1 % at ss. With the coarse
line's real return-gate sizes the fault showed: stage 2 was weak in pull-up and its slow rise
delayed stage 3's fall. Stage 2's pmos was widened by 1.25 times and base 3's ratio lowered to 1.5.

Coarse bench left the fine latches unwritten
--------------------------------------------

One kit ``buf_1`` drove all 34 high fine enables in the coarse bench. Its output sagged to 0.29 V
while the strobe was open, so the latches kept their power-up state and the duty alternated with
the coarse code's parity (47 to 53 % at ss). A ``buf_8`` drives them now.

Handover went back and forth at a low fine-over-coarse ratio
------------------------------------------------------------

On 1/(b + n) tables at a ratio of 1.2, part of each coarse step can be held only by the lower code
near F = 30. A handover up there landed below F = 1 and came back after every dwell, about every 65
updates. A handover now fires only where the new F lands at least two codes inside the other
threshold, or where F sits at its end. The model and cocotb ramps at 1.2 and 1.33 make one move per
boundary.

Lock dropped in steady tracking
-------------------------------

On synthetic tables at ratio 1.6 a 1 ps/us ramp dropped ``locked`` twice although it needs two
failing windows, because the dither sat on one code for about 29 updates of one sign while the lock
point crossed that code. A window now also passes when no run of equal decisions reached 48 updates.
That let the first window after a 5-cell H error pass, and H was corrected too early (H_up read 14
against 19 in the cocotb ramp), so H is corrected only from a window with four sign changes.

Reset handover presets off the measured tables
----------------------------------------------

H_up and H_down reset to 19 and 26 cells, 3 to 4 cells off the measured tables (23 and 22 at tt).
In model ramps with the corner tables the first handover left ``locked`` low for 64 to 160 updates.
The presets are now 23 and 22.

Slow-corner slack on the fine enables
-------------------------------------

The enables that reset to 1 used set flip-flops with 1.27 ns of clock-to-output at the slow corner,
which left -0.162 ns of slack. They are now held as their complement in reset flip-flops (0.83 ns),
which gives +0.10 ns at the slow corner and +0.15 ns at the fast one.

Co-simulated outputs one nanosecond late
----------------------------------------

``d_cosim`` delays every output by 1 ns by default, so the codes reached ngspice 1 ns after their
clk100 edge, also in the first loop. The model now sets ``delay=1e-15``, and the 1 ps left is
compensated in the behavioural line.

Time-reversal notes from the Icarus shim
----------------------------------------

A co-simulated run prints 465 to 499 lines of "time reversal" from the Icarus shim when ngspice
rejects a step after Icarus has run ahead to a scheduled edge, and the bench took them for errors.
Every tree edge of the settling run stays within 0.006 ps of its plan, which the bench checks edge
by edge, so ``closedloop.run_cosim`` lets only these lines pass.

Reference run started off its lock point
----------------------------------------

The swept tables put the line 2.6 ps short at the lock code and the tree 1.9 ps off, and a mesh
load estimate of 22 fF made the mesh edge 4.2 ps late (a measurement gave 18 fF). The reference
run now takes its start code from its own open-loop run. The model's sign detector first ignored
the transistor detector's threshold, so the two runs moved apart before the step. The model now
takes minus the settling run's phase error as its detector offset.

Model sweep and fine range at half the step
-------------------------------------------

Held to 1 ps, the fine range (the sum of 34 steps) missed its half-step check by 1.42 ps, while
every single step agreed within 0.2 ps. Delay ranges are held to 1 % (0.69 % measured). The model
bench failed on its first run with the kit-inverter pin drivers because its cell list lacked
``inv_1``, which it now has.

Loop sweep at one period a code
-------------------------------

A one-period-a-code sweep for the loop's tables lost an output edge at C = 14 at ss, and the loop's
behavioural line needs each code's duty, which takes two periods a code. The loop sweeps two periods
a code like the line bench. Its duty offsets were first read at C = 1, where the old sweep ran its
fine codes, and the runs at tt and ff stopped. They are now read at the coarse code that the sweep
ran its fine codes at.

Lock point inside the lowest fine cell
--------------------------------------

The ``model`` bench on the rebalanced line's tt tables did not lock at one of its 16 tree phases
(tree 961 ps, state TRACK, C = 0, m = 1 after 13 us). The accumulator reaches m = 1 at its lowest on
average, because m = F + 1 + d, while the lock point needed m = 0.6 at C = 0. The search, which held
m = 0, saw an early decision at C = 0 and stopped there. The search now holds m = 1, so such a lock
point reads late and the search goes on to the lock point one period further. The model test
``test_lock_point_inside_the_lowest_cell`` puts the lock point at 0.2, 0.5 and 0.8 of the lowest
cell on every corner's tables. It fails on the old search.

Reference run cut short at tt
-----------------------------

The ``loop`` bench's reference run at tt ended two leaf edges into its last update, because update 0
began half an update after the clk100 edge that the open-loop fit predicted, so the edge count and
the time to correct failed although the step was corrected in 80 ns. The run now goes one update
past its last.

Model sweep lost a leaf edge at ss
----------------------------------

With the rebalanced fine line, the model bench's sweep at one period a code lost a leaf edge at ss
where the code went from (0, 34) to (1, 0), and the bench stopped. The fine line at m = 34 now takes
470 ps at ss, so the falling edge may still be inside it when its enables change. The sweep holds
every code two periods, which the line bench already did. The cause in the strobe window is not
traced yet and stays listed.

Probe of a broken coarse line
-----------------------------

The planted fault that reverses the coarse select bus made the line sweep's probe stop the model
bench, because no edge passed the first cell, and a stopped bench does not count as a caught fault.
A probe that sees no edge now leaves the pin timing to a nominal cell delay and the sweep goes on,
so the tables show what the broken line does. The fault then gives a lock time past the 13 us run.

Duty and a dropped edge in line samples at ss
---------------------------------------------

A ``signoff sim`` run of the line bench at ss with 10 mismatch samples (schematic, 15 ps step)
gave a fine range of 1.81 to 1.95 coarse steps in every sample that finished, but in one sample
the duty at C = 15 fell from 47.4 % at m = 1 to 43.3 % at m = 34, below the 44 % of the
specification. The fine stages' rise and fall distortion, up to 36 ps at ss, cancels in pairs only
while the stages match, so the fix is to balance each stage on its own at ss. In two other samples
one output pulse was missing where the coarse code stepped up to 12 and to 14, so the sweep lost
the edge and the run stopped. Whether the coarse line drops a pulse when a select changes under
mismatch, or the sweep's per-pin timing misses the register window there, is not traced yet. The
same sample headers from the whole CI run dropped such a pulse in 2 of 10 runs once the sweep ran
0.5 ns longer, and not before, so the pulse is narrowed close to the threshold rather than cut
cleanly. The line sweep now holds each coarse code three periods and measures its second edge. The
hazard itself stays listed until the handover bench shows what the loop's handover does.

Line samples over their CPU budget
----------------------------------

A mismatch sample of the ``line`` bench is given 2.5 CPU-minutes and takes 7 to 10. Three cuts
were made in turn: KLU, kit inverters on the code pins and a 15 ps step limit; strobed latches in
place of the fine line's flip-flops (600 in place of 786 transistors); and lean sample decks that
end at the buffer, with per-pin code timing and one period a code wherever only delay is read. The
sample deck now holds 1263 transistors (fine line 600, coarse line 524, kit cells 139). A 20 ns
piece of the ss sample deck (one thread) takes 1590 time points, nearly all set by the 15 ps limit,
at 3.8 Newton iterations each and about 6.5 ms an iteration, so about 2.7 CPU-seconds a ns. The
sweep needs two periods for each of 35 fine codes, because the fine latches land a new code during
the falling edge of the pulse that follows, and three periods for each of 16 coarse codes, whose
first pulse after a step may be narrowed. That is 118 periods, about 150 ns and 7 CPU-minutes
before the probe run and the netlist set-up. Gear integration, ``xmu``, iteration limits and
device bypass left the iteration count and the time unchanged (same deck, 20 ns). At the step the
architecture asks for, the budget would need about a third of the transistors, so the whole CI
stays near 100 minutes and 500 CPU-minutes, inside the 7200 s limit, and the budget is listed as
unmet.

Reference run corrected a cell late at ss
-----------------------------------------

In the whole CI run after the coarse codes took three periods, the ``loop`` bench at ss gave no
``step_time_error_pct``, and ``loop.locked`` read 0. A ``signoff sim`` run of the same commit at ss
(schematic) showed the cause. The settling run locked at update 39 with a phase error of -5.96 ps,
and the gain pair nearest eight updates in the model (Ki = 24, Kp = 12) corrected the 38.1 ps step
when its second fine cell brought the leaf skew to 18.5 ps above its start, 0.59 ps inside half the
step. On transistors the same two cells left 19.65 ps, 0.6 ps outside, and the third cell came six
updates later, after the run's last update. The cells quantise the leaf skew, so wherever the
model's correcting update lies within a ps of half the step, a ps of difference between the swept
tables and the transistor line moves the correction by a whole integral period. The bench now tries
the start codes within a cell of the lock point and eight gain pairs in the model, and takes the
correction nearest eight updates among those that clear half the step by at least 3 ps.

Duty at the far fine codes under mismatch at ss
-----------------------------------------------

The ss run recorded under "Duty and a dropped edge in line samples at ss" read 43.27 % in
sample 2 at C = 15, m = 34 (schematic, 15 ps step). That sample read 47.4 % at m = −1 and 48.5
to 51.8 % on its coarse codes, against 50.0 % and 50.0 to 52.2 % without mismatch, so about 2.6
points came from the coarse path and about 4 points from the fine line at high m, where the
nominal line also fell by 1.5 points. At m = 34 the four bases drive the slow edges alone, so the
Vt mismatch of eight small devices sets the pulse width there, and the clock buffer's first stage
turns the slow edge at the fine line's output into duty error as well.

Static-code runs of the chain (the lean sample deck with C = 15 held at m = −1 and then m = 34,
schematic, 15 ps step) on the line bench's ten ss sample headers split the spread by block. The
coarse path gave 1.33 points (one sigma) at both codes, and the fine line with the buffer about 2
points at m = 34 against 0.1 at m = −1. The worst of the ten read 44.75 %.

Every base and cell device of the fine line and every gate of the repeated coarse cells (the
second and third cells and the dummy load included) now has twice its width at the same length,
which halves each device's Vt variance. Both chains load themselves, so their delays move little.
The stronger last fine stage also sharpens the edge into the clock buffer, which removes most of
the nominal fall with m at ss. The fine nodes carry 4 fF of wire in place of 3 fF for the longer
cell rows. The enable latches and the strobe are unchanged.

The line bench then gave the figures below (schematic, 15 ps step, ``signoff sim`` runs of the
nominal and 10 samples at each corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Duty, nominal
     - 50.6 to 52.2 %
     - 49.9 to 51.9 %
     - 50.6 to 52.2 %
   * - Duty, 10 samples
     - 49.8 to 53.3 %
     - 47.5 to 52.4 %
     - 50.2 to 53.0 %
   * - Fine over coarse, worst sample
     - 1.88
     - 1.92
     - 1.91
   * - Smallest and largest fine step, nominal
     - 4.3 and 10.5 ps
     - 6.3 and 11.3 ps
     - 1.9 and 10.2 ps
   * - Delay range, nominal
     - 1.92 ns
     - 2.50 ns
     - 1.48 ns

The coarse step fell by about 10 % (157 ps at most at ss against 176 ps in the whole CI run before
the change), because the fixed wire and flop-tap loads weigh less beside the wider gates. At ff it
is 82.7 to 93.1 ps without mismatch and down to 79.7 ps in the samples, below the 88 ps of the
delay range budget, and the range there fell from 1.66 to 1.48 ns. The fine range fell by 8 to 10 %
(228, 306 and 180 ps at tt, ss and ff). The smallest fine step in the ff samples is 0.78 ps. The
fine bench (nominal) reads 50.5 to 51.6 % at tt and 49.5 to 50.7 % at ss, and its largest per-stage
distortion is 21 ps at tt and 34 ps at ss. The fine line and buffer take 1.33 mW at tt and 1.23 mW
at ss in that bench, against 0.99 and 0.92 mW before. At ff the fine bench prints no figures: at
m = −1 and m = 2 a stage output now crosses mid-supply before its input does, and the bench's
check of the edge order stops it, while its per-code table reads 50.0 to 51.3 %. The ``loop``,
``model`` and ``ripple`` benches and the crossings were not rerun with the wider line.

Fine bench lost its edges at ff
-------------------------------

With the wider fine devices, the ``fine`` bench at ff printed no figures. At m = -1 and m = 2 a
light stage's output crossed mid-supply before its slow input did, and the bench searched each
node only from the crossing of the node ahead of it, so it took the next period's edge and its
order check stopped the run. Each node is now searched from 150 ps before the node ahead of it,
and a stage delay must lie between -150 ps and half a period. The bench at ff then read 50.0 to
51.3 % at every code (``signoff sim``, schematic).

Agreement at its limit with the wider line
------------------------------------------

``signoff sim`` runs of the ``loop`` bench on the wider line (schematic) gave 0 % at tt (80 against
80 ns) and 20 % at ss (model 80 ns, transistors 100 ns), the limit of the specification. At ss the
chosen start code and gains (F = 17, Ki = 40, Kp = 20) cleared half the step by 3.22 ps in the
model, yet the transistor loop took one more cell. Before the step the transistor detector saw
skews of 2.4 and 3.6 ps against a 5.85 ps offset, and its decisions moved the code to m = 20 at
the step, where the model stayed at m = 19, so the two runs left the step from different cells.
The margin on half the step does not cover a pre-step decision taken within a few ps of zero skew.
At ff, every start code and gain pair clears half the step by less than 2 ps, the model needs 14
updates and the reference run 22, and that run passed the bench's 25-minute limit on a machine
running twice as many ngspice processes as cores, so it gave no figure there.

Whole run on the wider line
---------------------------

The whole CI run after the widening (fresh clone, schematic) met the duty, lock, range, ripple and
detector rows at every corner, and missed two things. The ``model`` bench at tt stopped with "output
edge lost at code (12, 0)", because its preset sweep still measured the first pulse after each
coarse step, which the wider coarse cells now lose at tt without mismatch. The preset sweep now
holds each coarse code three periods and measures its second edge like the whole sweep, and a
``signoff sim`` run of the bench at tt then gave 2.27 us and 0.207 MHz. The ``loop`` bench at ff gave
27.3 % (model 140 ns, transistors 110 ns, 34.3 ps step), over the 20 % of the specification. At ff
no start code or gain pair clears half the step by 2 ps in the model, and the model has been slower
than the transistors at ff in every run so far (120 against 100 ns before the widening). The fine
table is swept at C = 15 while ff locks at C = 7, which is the next thing to check.

Model and transistors left the tree step from different cells
--------------------------------------------------------------

The 27.3 % at ff and the 20 % at ss of the whole run on the wider line had one cause, found by
running the model again on each corner's swept tables from that run and setting its fine codes
beside the reference run's trace. From the step on, the transistor logic took the decisions that the
model took, but it met the step from a different cell. Its codes at the step depend on the decisions
registered before it, while the run sits in lock within a cell of the detector's threshold:

- at ff, the decision registered at the first clk100 edge left the race latch about four mesh edges
  earlier, where the line's first leaf edge after the start-up arrived 111 ps late. The logic took a
  late decision that the model, which sees the preset codes from the start, never took, and left the
  step a cell lower;
- at ss, the pre-step skews (-4.5 to +3.6 ps) lay within the 11 ps cell around the 5.85 ps offset
  that the model takes from the settling run's phase error, and the detector called early where the
  model called late, so the transistor loop left the step a cell higher.

The reference run now starts its clk100 edges one whole update after the start-up, and the model run
takes the decisions that the transistor logic registered before the step (three of them) and its
own from the step on. On the tables and traces of that whole run, the model's fine codes then match
the reference run's at every update at tt, ss and ff, and the times become 80 against 80 ns (tt),
100 against 100 ns (ss) and 120 against 110 ns (ff, 9.1 %), from the model run again on the stored
traces, not a new transistor run. A new reference run at ff on the same sweep and open-loop records,
with the later start alone (schematic, 15 ps), registered an early decision at its first edge as
the model does, followed the model's fine code at every update to the step's correction, and gave
140 against 140 ns (0 %); the pre-step decisions it registered are the model's own, so the model
run that takes them gives the same.
The whole CI run of commit ``de7cd84`` then gave 0 % at tt (80 against 80 ns), 0 % at ss (100
against 100 ns) and 7.7 % at ff (model 140 ns, transistors 130 ns), with the model's fine code equal
to the reference run's at every update at tt and ss.

Fine bench delays read long at its step limit after the widening
-----------------------------------------------------------------

``make converge`` on the widened fine line found the ``fine`` bench's delays 0.5 to 2.7 ps longer at
15 ps than at 7.5 ps, most at the low codes (2.5 ps at m = -1, where the delay is 121 ps), so the
first codes missed the 1 % of absolute delays and 0.2 points of duty, and two stage distortions
moved by 1.2 and 1.3 ps. The wider devices' edges are faster, and the step limit no longer resolves
them to a ps. The bench now runs at half the step limit, like the buffer and tree benches at a fifth,
and at 7.5 ps against 3.75 ps all 571 of its figures hold their tolerances (schematic, tt).

Whole transistor loop judged a lock window it could not reach
-------------------------------------------------------------

``make lock-corners``, run to its end for the first time, printed ``locked = 0`` at tt and ss
although ``locked`` asserted at update 47 and held to update 60 with no ``lock_lost``. The whole loop
was judged like the settling run with one lock window asked for after lock, and the first window
after the one that asserts lock closes about 16 updates later, past update 60. The 60-update run now
asks for lock asserted and held to its end without ``lock_lost`` or ``search_failed``, prints how
many windows it judged after lock, and the corner record judges each run from its trace.

The loop's runs started last
----------------------------

In every whole run the ``loop`` bench's three runs, the longest at 23 to 44 CPU-minutes, started
after the line's 33 runs, the ripple's 3 and the detector's 33 (39 minutes in, in the run of commit
``de7cd84``), and ended last, so the rows of ``hibskew`` took 69 minutes where their CPU on eight
cores fills about 55. signoff starts a configuration's runs in the order of the rows that need them,
and the specification's locked rows, which come first, list the line's rows before the loop's. The
project cannot reorder them without editing a locked file, so the item stands in ``signoff/pending``
as a row of the tool, and ``make runtimes`` prints every run's start, wall time and CPU from a
run's folders in its place.

First drawn fine line too slow to write its latches
---------------------------------------------------

The first two drawings of the fine line (one device a diffusion, every net on long met1 and met2
tracks across four bands of 352 and then 182 µm) were DRC and LVS clean, but their extraction put
73 to 78 fF and then 44 to 47 fF of wiring on each stage node against the 4 fF estimated in the
schematic, and about 300 fF on each strobe phase against 10 fF. The ``fine`` bench on the second
extraction (signoff sim, tt and ss) read a delay of 508 ps at tt and 703 ps at ss at m = 0
against 129 and 172 ps on the schematic, with a fine range of 38 ps at tt and none at ss: the
codes no longer reached the cells. A short run of the same deck at tt with the latch nodes
printed showed the strobe toggling but the storage node of latch 0 stuck between 0.05 and 1.0 V
while its input sat at 1.8 V. That node carried 19 fF of extracted wiring (2.5 and 3.0 fF to the
two strobe phases, 3.4 fF to its own inverter's output) against the 0.5 fF of the schematic, too
much for the minimum transmission gate within the strobe pulse. The line is redrawn in mirrored
bit slices on shared diffusion, with each latch drawn as a compact tile above or below its cell.
On that drawing (3723 µm²) the latch nodes carry 0.8 to 2.6 fF, and the ``fine`` bench holds the
duty at every corner, but the stage nodes still carry about 19 fF and the strobe phases 61 and
69 fF, and the largest buffered fine step at ss read 17.2 ps against 12.0 ps on the schematic.
Stage tracks cut to the length of their pins, enable risers moved off the output jumpers and latch
tiles one diffusion break apart brought the stage nodes to 16.7 to 17.5 fF (3583 µm²) and the step
to 15.9 ps. A denser latch tile with the strobe tracks beside the outer rails shortened the stage
nodes to 15.6 to 16.6 fF but raised the strobe phases to 73 and 75 fF, and was not kept. The
extraction does not yet replace the schematic in hibskew's benches (``extracted_fine_line`` in
``signoff/pending``).

Design-rule and LVS failures of the drawn fine line
---------------------------------------------------

Every failure below was met while the fine line's drawing was written, and each fix is in
``layout/fine_line.py``.

- KLayout m1.2 (600), Magic met1.2 (7800) and li.3 (46): the gate contact was placed from the last
  contact column rather than from the diffusion end, and its met1 and li crowded that column. The
  gate contact now sits 0.33 µm past the diffusion end, which also cleared Magic's licon.9 and
  psdm.5a on every pmos.
- Magic LU.2 and LU.3 (50 each): one tap pair a slice left diffusion over 15 µm from a tap. Taps now
  follow at most every 8 µm, and in the bit slices the rails carry continuous taps.
- LVS "port out has no label": ports were labelled only in the first band. Each port is now labelled
  on the first metal drawn for it, and the script stops if a port has no label.
- KLayout lvtn.2 (1): a narrow lvt nmos under a wider pmos left a gap under 0.38 µm to the next lvtn
  box. The lvtn boxes are merged and gaps under 0.4 µm are closed.
- ct.2 and mcon.2 (1101 and 2209): cuts at a 0.34 µm pitch left 0.17 µm between mcons against 0.19.
  Cuts now sit at a 0.36 µm pitch.
- licon.2 and ct.1_b (27 and 54): two slices sharing an output column drew cut stacks centred apart.
  Cuts are stacked from the gap edge and a shared column takes the shorter neighbour's height.
- Magic diff/tap.2 (54) with m1.4, m1.5 and licon.5a: odd-finger rounding split latch drivers into
  0.21 µm fingers. The latch strips are 1.0 µm (nmos) and 2.0 µm (pmos) high, so only one latch
  driver folds.
- npc.2 (34): one npc box a poly contact left gaps under 0.27 µm. One npc band a gap now covers them.
- difftap.3 (4), Magic poly.4 (19) and diff/tap.3 (8): both slices drew a shared output column as a
  strip end. Slices are placed in two passes, so that a shared column is drawn as an inner column.
- m1.2 (1 and 8) and ct.4 (3): the ``in`` track ended 0.125 µm from a tap column, and mcons lacked
  li where a one-sided column drops to its track. The track ends on its contact, and every column
  via gets an li landing.

Fine steps too large on the extracted line
------------------------------------------

On the bit-slice drawing the ``fine`` bench read a largest buffered fine step of 17.2 ps at ss
(12.6 ps at tt, 11.4 ps at ff) against the 14 ps of ``largest_fine_cell``, and a buffered fine
range of 471 ps at ss against 323 ps on the schematic. At the buffer output the stage-3 cells gave
the largest steps (13 to 17 ps at ss), because the slow rising edge at the line output adds up to
7 ps a cell in the buffer's first inverter, and the same edge set the lowest duty (46.1 % at
m = 34 at ss). The extracted range is about 1.4 times what the fine range over the coarse step
needs, so the steps can shrink with it.

Two sizings were tried on the extraction of that drawing (``fine`` bench, each sizing drawn by
``make layout`` and checked by DRC and LVS):

1. Bases 1.18, 1.39, 1.40 and 1.65 times as wide in stages 0 to 3 (stage 3's pmos a further 1.2
   times), cells graded from each stage's load and current for even buffered steps of about 9.5 ps
   at ss: largest buffered step 8.4, 11.2 and 7.6 ps at tt, ss and ff, range 255, 338 and 204 ps,
   duty 48.9 to 51.8 %, but cell 7's nmos was sized 35 % too strong and gave falling steps of
   14.0 ps at ss.
2. As the first with cell 7's nmos at 0.84 µm and a longer enable on cells 3 and 7: largest
   buffered step 8.4, 11.2 and 7.5 ps, smallest 5.4, 7.7 and 3.8 ps, range 254, 336 and 203 ps,
   duty 50.5 to 51.8 % (tt), 50.0 to 51.2 % (ss) and 50.2 to 51.2 % (ff), area 3746 µm².

The second sizing meets every fine-line target on the extraction. On the schematic with its
estimated loads it shrinks the buffered range at ss to 211 ps, about 1.3 coarse steps, so the
project's row of 1.5 would fail in hibskew's benches while they still simulate the schematic. The
sizing therefore lands together with the extraction in those benches. Its widths in µm, with the
length where it is not 0.15 µm:

=======  ===========  ==========  ==========  ===========
Devices  pmos enable  pmos input  nmos input  nmos enable
=======  ===========  ==========  ==========  ===========
base 0                4.365       2.57
cell 0   0.84/0.295   0.9         0.84        0.84/0.905
cell 4   1/0.22       0.94        0.84        0.84/0.675
cell 8   1.435        0.92        0.84        0.84/0.495
cell 12  2.81         1.07        0.84        0.84/0.34
cell 16  5.38         1.365       0.84        0.84/0.21
cell 20  7.205        1.84        0.84        1.14/0.19
cell 24  10.45        2.63        0.845       3.525
cell 28  15.85        3.95        1.065       4.085
cell 32  21.865       5.445       1.325       5.43
base 1                5.21        3.065
cell 1   0.84/0.185   1.22        0.84        0.84/0.475
cell 5   0.885        1.29        0.84        0.84/0.37
cell 9   1.095        1.33        0.84        0.84/0.35
cell 13  1.71         1.295       0.84        0.84/0.26
cell 17  3.435        1.31        0.84        0.84/0.205
cell 21  6.875        1.68        0.85        1.13
cell 25  8.79         2.23        0.84        2.64/0.23
cell 29  12.625       3.17        1.02        3.945
cell 33  19.75        4.94        1.415       5.59
base 2                5.63        2.66
cell 2   0.84/0.245   1.24        0.84        0.84/1.455
cell 6   0.84/0.18    1.28        0.84        0.84/1.22
cell 10  1.045        1.235       0.84        0.84/0.9
cell 14  1.59         1           0.84        0.84/0.635
cell 18  3.935        0.95        0.84        0.84/0.415
cell 22  4.365        1.115       0.84        0.84/0.225
cell 26  6.06         1.53        0.84        1.68/0.225
cell 30  9.595        2.405       0.96        4.01
cell 34  9.595        2.405       0.96        4.01
base 3                4.545       2.535
cell 3   1.045        1.045       0.84        0.84/0.82
cell 7   1.4          1.4         0.84        0.84/0.57
cell 11  1.87         1.87        0.84        0.84
cell 15  2.47         2.62        0.84        0.84/0.18
cell 19  7.69         2.845       0.98        0.98
cell 23  16.245       3.985       0.975       2.13
cell 27  24.815       6.175       1.115       4.55
cell 31  36.07        9.845       1.925       7.6
=======  ===========  ==========  ==========  ===========

The second sizing was then run with the extraction of the present drawing (3619 µm², stage nodes
18.1 to 18.9 fF) in place of the fine line's schematic in hibskew's benches, without the
schematic's C lines, with ``signoff sim`` outside CI: the ``fine`` bench at ss, and the ``line``
(nominal, no mismatch samples) and ``loop`` benches at tt, ss and ff. The ``ripple`` and ``model``
benches were not run.
The ``fine`` bench at ss gave a largest buffered step of 11.0 ps, a buffered range of 324 ps and
duty of 50.0 to 51.2 %. The ``line`` bench gave a delay range of 1.92, 2.51 and 1.49 ns at tt, ss
and ff, fine over coarse of 1.98, 1.99 and 2.03, a largest fine step of 8.1, 10.8 and 7.7 ps, a
smallest of 4.6, 6.3 and 2.6 ps and duty of 49.8 to 52.2 %. The ``loop`` bench locked its
settling run at every corner (first locked at update 47, 47 and 39, phase error +1.04, +0.54 and
+0.55 ps), and model and transistors agreed to 0 % at every corner, but ``loop.locked`` read 0
at tt. There the reference run, at Ki = 40 and Kp = 63, moved the fine code from 13 to 10 in its
14 updates, which on the smaller cells is just under the half of the 41.7 ps step that the
correction's sign check asks of the line delay, although the leaf skew fell below half the step
after 70 ns in both runs. The reference run's length or gains must follow the smaller cells
before the extraction replaces the schematic.

Reference run chosen for the model's own decisions before the step
------------------------------------------------------------------

In the extracted trial above, the loop bench at tt chose the reference run's start code and gains
from the model, which predicted a correction in 7 updates at F = 12, Ki = 40 and Kp = 63. The start
code lay about one cell (7 ps) late of the detector's threshold. The model, 0.5 % off the
transistors in its tables, took its own decisions there, but the transistor logic took three late
decisions before the step and raised the fine code from 13 to 15. Its correction then began two
cells further off, and the line moved only three cells against the step in the 14 updates of the
run. With the model given the transistor decisions, it traced the same fine codes. Within a cell of
lock the tables cannot say which way the detector goes. The fix is that the gains and the run
length are now chosen for the slowest of three cases before the step: the model's own decisions,
all early, and all late. The time to correct is the later of two points: the skew back within half
the step, and the line delay moved against the step by half of it (``slowest_correction`` in
``hibskew/agreement.py``). Replayed on the outputs of that tt run, the choice is F = 12, Ki = 63 and
Kp = 32, correcting in 12 updates at the slowest, so the run lasts 19 updates in place of 14.
With this choice and the extraction in hibskew's benches, ``signoff sim`` outside CI ran the
``loop`` bench at tt, ss and ff: ``loop.locked`` read 1 at every corner, the reference runs
corrected in 60, 40 and 120 ns, and model and transistors agreed to 0 %.

Logic flow short of its timing margin
-------------------------------------

The architecture asks the routed logic for 0.3 ns of slack at the slow and fast corners with the
5 % derate. The whole CI run of commit ``6822b18`` closed with +0.293 ns at the slow corner, on the
path from the flip-flop that holds ``fine_en[21]`` to its port, and +0.136 ns at the fast corner,
on the removal check from the reset synchroniser to a flip-flop's reset. The flow's repair had
been asked for 0.1 ns of margin only, so it stopped there. With the repair margins at 0.4 ns, one
run of ``flow/run.sh`` outside CI gave +0.300 ns and +0.400 ns; at 0.5 ns for setup and 0.4 ns for
hold it gave +0.307 ns and +0.398 ns, with no violation, and the flow now uses those margins.

Line bench not converged at 15 ps
---------------------------------

``make converge`` on the benches with the extracted fine line found the line bench's smallest
coarse step at 104.0 ps with the 15 ps step limit and 105.4 ps at 7.5 ps, 1.4 ps apart against the
1 ps of its class; the record on the fine line's schematic had missed on the duty at one code and
on fine over coarse instead. The coarse step is the difference of two delays read at single edges,
so it takes their step error in ps, where the delays' own class allows 1 %. One ``signoff sim`` run each at tt outside CI
gave 105.6 ps at 12 ps and 105.4 ps at 6 ps, and all 61 of the bench's figures within their
tolerances at 12 ps against 6 ps, at 6.2 CPU-minutes a run against 5.2 at 15 ps. The bench still
runs at 15 ps: at 12 ps its 33 runs would add about 30 CPU-minutes to the whole CI run, and
``make converge`` halves one common step limit for every bench.

H corrected from a handover in a step's slew
--------------------------------------------

``locked`` and the lock window stay asserted through the slew after a tree step, because a window
still passes on a run of up to 48 equal decisions. A handover in that slew was therefore counted
for the H correction: locked at C = 6 and F = 29, a −40 ps tree step handed over about 22 updates
later and moved H_up by 2 cells at every corner (model on the tt, ss and ff tables). A handover now
counts only after a sign change within the 8 updates before it. The model case
``test_handover_in_step_slew_leaves_h`` and the cocotb case ``handover_in_step_slew`` failed on the
earlier logic (H_up from 23 to 21 at tt) and pass on the present one.

One period a fine code reads another duty
-----------------------------------------

A line mismatch sample that swept one period a fine code, in place of two, cost 4.4 to 4.9
CPU-minutes against 6.1 at 12 ps, but moved the duty by up to 1.01 points against the two-period
sweep of the same sample (ss, samples 1 and 2, lean deck, extracted fine line), while every delay,
step and fine-over-coarse figure agreed within 0.2 ps and 0.06 %. The fine enables land while the
falling edge after their strobe crosses the line, and at ss that edge still sees the old code in
some stages, up to 14 ps off the settled edge. Every pulse of a one-period sweep holds such an edge.
Samples keep two periods a fine code until the strobe lets the enables land while the fine input
is low.

Detector offset drifted with the leaf's slew
--------------------------------------------

The detector's input stages had a low threshold and a trim capacitor on the mesh side only, so its
offset held only for the tree stand-in's own leaf edge: at ss, 10 fF more on the leaf (157 ps slew)
moved it from −1.53 to −5.3 ps. Three designs with identical, untrimmed stages on both inputs were
ramped at tt, ss and ff with the leaf loaded by 0, 10 and 20 fF more (``detector`` bench, schematic):

1. A first threshold at mid-supply moved the offset from −2.3 to −15.4 ps at tt over the three
   loads, and to −26.9 ps at ss with 20 fF, because an inverter lags further behind a slower edge.
2. A low first threshold that tracks across corners (std nmos w 7 l 0.2 with an lvt pmos w 1
   l 0.35) held tt and ss, but overcorrected at ff, +5.05 ps with 20 fF.
3. The same stage with the lvt pmos at w 1.6 raises the threshold until the lag at ss and the
   overcorrection at ff balance: −2.73 to +2.45 ps over every corner and load, hysteresis at most
   0.30 ps, sigma 1.17 ps in 10 samples at ss. Fifteen other variants (lighter, higher-gain,
   nmos-heavy and stronger second stages) each missed at ss by 4 ps or more.

The third design is the block. Its margin at ss is small (−2.73 ps at 10 fF), and the stages load
the leaf and the mesh more than the trimmed ones did (leaf slew 133 against 89 ps at tt without
extra load).

Model agreement read 0 % at every corner
----------------------------------------

``model_agreement`` read 0 % at tt, ss and ff, because the time to correct was counted in whole
updates (one update is 8 to 25 % of the correction) and the start code and gains were chosen where
the model's crossing cleared half the step. A model one update off still passed. The ``agreement``
bench now loads a fixed preset at the update of the step, holds the logic until then so that both
runs start from one state, interpolates both times between update means, and an Icarus alignment
test with two deliberate misalignments ties the model's update numbering to the co-simulation's.
A first tt run with Ki = 48 and Kp = 24 and the step at update 2 read 1.5 % but took 18.6
CPU-minutes, so the gains are Ki = 63 and Kp = 32, which move a cell every two updates, with the
step at update 1.

Near-lock sweep read its first fine code short
----------------------------------------------

The ``agreement`` bench read 9.0 % at tt (77.6 against 70.6 ns) where ss and ff read 0.3 and
1.9 %. Its near-lock sweep went from m = 0 straight to m = 21 at C = 2, and the first edge at
m = 21 read about 6 ps short, so the cell to m = 22 read 13.4 ps against about 7.4 ps from its
neighbours, and the model's tables carried that cell. The fine enables change while that edge is
still in the line (design review G4). The sweep now runs its first fine code twice and keeps the
second edge. The next ``agreement`` run at tt read 0.11 % (85.87 against 85.96 ns), and the line
delay of the open-loop run agreed with the sweep within 0.4 ps.

Halted co-simulated run read as failed
--------------------------------------

The ``loop`` bench's transistor run stops when the logic raises its step request at the edge that
ends update 76, and a halted ngspice run prints no "No. of Data Rows". The wrapper that lets the
Icarus shim's time-reversal notes pass required that line, so two runs that had printed such a note
were read as failed after they had finished. It now accepts the halt's "condition met: stop" line
in its place, with a test.

Select clear that set the registers it was to clear
---------------------------------------------------

The select registers of the cells past the turn are never clocked and kept their power-up state
(design review G1). The first clear put a NOR with the clear in place of the master's forward
inverter and of the slave's output inverter. That held q at 0 while the clear was high, but it also
wrote the master latch to the state that reads 1, so after the release every register whose clock
stayed high came out at 1: at C = 0 the registers of cells 2, 4 and 6 still read 1 at 9 ns, before
the first code step (the coarse bench's deck at ss, nominal, schematic, with the select outputs
written out). A second clear acted in each latch's feedback path, through a NOR with the clear for
the master and a NAND with the inverted clear for the slave. It held every register at 0 in the same
deck, but it made each register 30 transistors in place of 20. The coarse line then held 684
devices, more than the extracted fine line, and the loop's transistor run at ff took 40.2
CPU-minutes, over the 40 allowed for one ngspice run (whole CI run of commit ``7949dd1``). The
clear is now two nmos devices, one on the master's feedback node and one on ``q``, each sized to
overcome the pull-up it meets, so both latches settle in the state that reads 0 in either clock
phase for 22 transistors a register. In the coarse bench's deck at ss every select output again
read 0 from the release until its cell was selected.

Select outputs that settled after the next edge
-----------------------------------------------

At ss the minimum output inverters of the select registers settled 0.75 ns after the capturing edge,
after the next rising edge at the cell's input (design review G2). With the clear's NOR in the
output path and 4x output inverters, the turn select (``qb``) crossed mid-supply 438 to 478 ps after
its capturing edge, and 510 ps in the head cell. The output inverters are now n 0.84/p 1.68 for
``q`` and n 1.26/p 2.52 for ``qb``, with the clear beside the path, and the head cell's clock
inverter is n 0.84/p 0.84. In the coarse bench's deck at ss (nominal,
schematic, 15 ps) ``qb`` now crosses mid-supply 398 to 411 ps after its capturing edge in cells 1 to
6 and reaches 10 % by 458 ps, against 680 ps or more to the next rising edge at the cell's input.
The head cell, clocked through one more inverter, reaches 10 % at 480 ps against 599 ps.

Fine strobes that moved the enables late or not at all
------------------------------------------------------

The fine latches are strobed once after each rising edge at the fine line's input, and at ss the
enables change while the falling edge crosses the line, so one pulse's width moves at every
dithered update (design review G4). A single strobe after the falling edge does not serve either:
on the extracted line the falling edge at m = 34 settles 462, 622 and 360 ps after the falling edge
at the line's input at tt, ss and ff, while the next rising edge enters at 594, 590 and 604 ps. A
stage's enables only have to move while that stage's output is quiet, from the falling edge
settling there (90 %) to the next rising edge leaving it (10 %), and five strobe designs built on
that were tried. None is in the line yet.

1. One strobe a stage from an 11-inverter chain on the input, opening 170, 288, 399 and 532 ps
   after the falling input edge at ss, with the wide cells 26 to 34 on the earliest. A sweep that
   turns every cell on and off at its own code (m from 34 to 0 and back, two periods a code, study
   decks outside the project's benches, schematic) put 24 enables outside their stage's window at
   ss, the worst (cell 23) settling 286 ps after the window had closed, because the later strobes
   left the minimum drivers of the mid cells no time. On the drawn line (a layout that passed DRC
   and LVS) the strobes reached only about 1.5 V, and cells 7, 11, 15, 23 and 28 at tt and eight
   cells at ff never switched (zero steps in the ``fine`` bench on the extraction).
2. Two strobes, an early one for stages 0 and 1 and cells 26 to 34 and a late one two chain stages
   later for stages 2 and 3, with predrivers on cells 16 to 25. On the schematic every enable moved
   inside its window at tt, ss and ff (least margin 19 ps at ff). On the drawn line the strobe
   phases carry 50 to 57 fF (early) and 36 to 39 fF (late) of wiring against the 15 fF the sizes
   assumed, the late strobe peaked at 1.33 to 1.37 V, and the 12 cells of stages 2 and 3 never
   switched at tt and ff (cell 15 at ss).
3. The same with a wider pulse (the last three chain inverters at twice the length) and drivers
   sized for the drawn wiring. Both strobes now swing fully, but at ss the path from the falling
   input edge to an enable is about 870 ps on the extraction: 74 ps to the first chain node, 96 ps
   through the NAND, 98 and 101 ps through the two strobe drivers, 95 ps to write the latch and 406
   ps through the minimum enable drivers. Every stage-0 enable then settles up to 258 ps after its
   window closes at about 677 ps.
4. Enable drivers at a fanout of about 2.5 into the drawn wiring would save about 160 ps of that,
   still short at stage 0, and the layout script's strobe tile no longer matched the schematic
   after the resizing.
5. Each strobe's complement from its own NAND on the same chain taps, so that both pass gates open
   together, shorter pulses again, the predrivers of bits 16 to 34 on the latch node, cells 18, 19,
   22 and 23 on the early strobe, and wider drivers for the turn-on edge. Drawn DRC and LVS clean,
   every latch writes and the ``fine`` bench's duty row holds at tt, ss and ff on the extraction.
   Every enable moves inside its window at tt, but at ss 11 code changes on the wide cells of
   stages 0 and 1 (16, 20, 24, 25, 28, 29, 31, 32 and 33) still settle up to 159 ps after their
   window closes, and at ff the enable of cell 0 starts up to 5 ps before its window opens.

The stage-0 window at ss (428 to 677 ps after the falling input edge at m = 34, extracted) leaves
the strobe about 180 ps to open, while the strobe and its driver pair took about 370 ps on the
drawn wiring of the third design. The wide cells' windows open early at every corner (at least
108 ps of start margin at ff), so the next design gives them a third, earlier strobe.
The line keeps the strobe after the rising edge until then, and the design review's fault stays
listed in ``signoff/pending`` as ``fine_strobe_window``.

The requirement on the strobe is withdrawn, as the revised G4 in "Review of the code changes and the
signed-off figures" of the design review gives it. An enable that lands while an edge crosses a
stage gives that edge a delay between the two codes' delays, because every cell of a stage shares
its input, so no quiet window is needed. The loop's pulse rows (``loop_edges``,
``loop_pulse_duty_low`` and ``loop_pulse_duty_high``) and the duty row at settled codes stand in its
place, and the line samples keep two periods a fine code.

Loop run that could not fail to lock
------------------------------------

The ``loop`` run started on the lock point that its own sweep predicted (mean m 23.359 against 23.359
at tt) and asserted ``locked`` at update 23, the earliest the logic allows. At the tracking gains a
lock window's range test cannot fail, and its sign-change test passes a run of up to 48 equal
decisions, so a trace whose decisions stopped changing after update 8 still locked at 23 and
passed. The run now starts one fine cell below the predicted lock point, and the bench asks every
window after lock for at least four sign changes and a mean leaf skew within 15 ps. Traces stuck from
update 8 and from update 30 fail ``tests/test_closedloop.py``.

Loop pulse count netted lost against added pulses
-------------------------------------------------

The loop bench counted the rising edges at the clock buffer output against the mesh periods of the
whole record, so 40 periods with one pulse removed and a 60 ps glitch added read 0 lost and 0 added.
Each launching period is now matched to at most one output edge by an order-kept matching of least
cost, in which an edge left alone costs half a period, and the lost and added edges are counted
apart. The same test case reads 1 lost and 1 added, and an edge 400 ps late stays its own period's.

Line clear that never reached the select registers
--------------------------------------------------

The loop deck drove the coarse line's clear from a voltage source held high at the operating point.
Driven instead from the co-simulated logic's ``line_clear`` through the kit buffer, with the select
latches starting at random power-up levels (seed 7) and preset C = 3, the first deck held the logic's
reset for 1 ps and the clear pulse at the buffer input lasted about 100 ps. The ``buf_1`` output
reached only 0.23 V at ss, and the registers of cells 6, 8 and 15, past the turn, kept their
power-up 1 (a 8 ns deck of the loop's chain at ss, outside the project's benches). A 1 ns reset
brought the clear to 1.11 V and still left three registers at 1, because the kit buffer takes over
1 ns to charge the clear wiring at ss. The co-simulated reset is now held for 2.5 ns, the clear
reaches 1.68 V, every register past the turn reads 0, and the clear is released before the first
clk100 edge that the logic sees.

Dithered start trapped in acquisition
-------------------------------------

An acquisition window passed only on four sign changes in 8 updates. From a preset at C = 5,
F = 17 with the fraction at 88, the lock point at m = 20.07 on the tt tables, and late decisions
up to the first update on the preset codes, the model's dithered loop settled into a cycle of
period 6 (m = 20, 20, 20, 21, 21, 21, with I and the modulator state repeating every 6 updates).
It gave 2 or 3 sign changes in every window while I spanned only 48, so it stayed in ACQUIRE and
``locked`` never asserted. A window now also passes on at least 2 sign changes with I spanning at
most 128 over its updates, which adds two 12-bit span registers. The same start reaches TRACK at
update 17 and is locked from update 34 in the model. The trapped start and the window verdicts
are cases of the model tests (``tests/test_model.py``) and of the cocotb testbench.

Model agreement flipped on a fraction of a ps
---------------------------------------------

``model_agreement`` read 12.87 % at ff (74.66 against 85.69 ns, 34.5 ps step) where the run before
read 0.52 %. Three cells summed to 17.5 ps in the model's table and 16.8 ps on transistors, so the
model's update means crossed half the step at update 8 and the transistors' at update 10. At
Ki = 63 every code is held for two updates or more, so both runs are staircases, and a crossing
read from update means jumps by a whole code plateau when one plateau passes half the step. The
model also gave every edge of an update the new code, while on transistors the first leaf edge of
an update still carries the old one, and the near-lock sweep read each fine code at the first edge
after its change. The tree step was 41.6, 39.3 and 34.5 ps at tt, ss and ff with its 3.8 µm
capacitor.

Both runs now cross half the step between the centres of successive code plateaus, each at the
mean skew of the edges that carried its code, and the model puts the first edge of an update on the
old code. The ``agreement`` bench reads the fine codes round lock at the second of three periods
each, and sizes the step capacitor by corner (3.7, 3.85 and 4.2 µm), which gave steps of 40.2,
39.8 and 39.9 ps at tt, ss and ff. A unit test sweeps the step from 38 to 42 ps in 0.05 ps on each corner's
test tables and finds no jump in the model's time above 0.12 ns, where the first single edge below
half the step moved by 16 edges at tt and ff. The next ``agreement`` runs read 2.38 % at tt
(80.96 against 79.08 ns), 0.68 % at ss (64.76 against 65.21 ns) and 3.29 % at ff (98.71 against
95.57 ns).

Detector offset at the half step
--------------------------------

At ss the block's static offset reads −2.97, −2.72 and −2.38 ps at the 15 ps step limit with 0, 10
and 20 fF more on the leaf, but −3.03, −3.08 and −2.53 ps at 7.5 ps, so ``detector_static_offset``
holds only through the time step's error. At 7.5 ps the block spans −3.08 ps (ss, 10 fF) to +2.97 ps
(ff, 20 fF), which is wider than the row's 6 ps. Three re-balanced designs with identical, untrimmed
stages on both inputs were ramped at tt, ss and ff with the three leaf loads (``detector`` bench,
schematic) and missed a ±2 ps goal:

1. The second-stage pmos at w 0.55, which lightens ``ma`` and ``la``, gave −2.37 to +2.41 ps at the
   15 ps limit. At 7.5 ps it gave −3.10 to +2.96 ps, the same as the block, so the gain at ss was
   step error.
2. The same pmos at the minimum width, 0.42, gave −2.27 to +2.78 ps at 15 ps. Folding the first
   nmos into two fingers around a shared drain as well raised ss to −1.55 ps but ff with 20 fF to
   +5.3 ps.
3. The first nmos at l 0.3 with the lvt pmos at w 1.07 flattened ff (−0.40 to +1.16 ps at 7.5 ps)
   but left ss at −4.62 ps. With the pmos at w 0.8 ss stayed at −3.97 ps and its hysteresis rose to
   1.74 ps.

Other single changes at 15 ps were no better: the lvt pmos at w 1.3 (ss −2.47 ps, ff +4.21 ps with
20 fF), the first nmos at l 0.15 (ss −1.08 ps, ff +7.6 ps), a standard pmos in place of the lvt one
at w 1.0 and 2.0 (ff up to +5.0 ps), the first stage scaled by 1.3 (ff +4.5 ps) or by 0.75 (ss
−4.76 ps), and the second-stage pmos at w 1.26 (ss −3.41 ps).

Each of these acts mainly on the first stage's threshold, and every change that raises the offset
at ss raises it at ff with 20 fF as much or more. The offset at ss hardly follows the
leaf's slew (about 0.5 ps from 170 to 248 ps), while at ff it grows by 2.5 ps over the 20 fF, so no
threshold meets both corners. Note that an offset beyond ±2 ps is read on the ramp's coarser steps,
to 0.5 to 1 ps. The block stays as it was until a design separates ss from ff, and the row is met
at the 15 ps limit only.

The ramp stepped by 0.25 ps only within ±2 ps and by 0.5 and 1 ps beyond, so these offsets near 3 ps
were read on the coarser steps. With 0.25 ps steps out to ±3.5 ps (``make converge-corners``, the
block as above, ``doc/convergence_corners.rst``) the block reads −2.61, −2.68 and −2.32 ps at ss at
the 15 ps limit and −2.71, −2.78 and −2.75 ps at 7.5 ps, and +0.46, +1.27 and +2.16 ps at ff at 15 ps
and +0.61, +1.33 and +2.77 ps at 7.5 ps, at 0, 10 and 20 fF. The block therefore meets ±3 ps at both
step limits with at least 0.22 ps to spare, and the margin at 15 ps exceeds the half-step difference
at every load. It stays in the loop, and the ±2 ps goal is listed as missed.

Reversed select bus no longer a planted fault that signoff counts
-----------------------------------------------------------------

With the line probe failing the bench when it sees no forward edge, the planted coarse select bus in
reverse order stopped the ``model`` bench at every corner ("the coarse line did not pass the probe's
edge"), because cell 0 takes the select that is always low and turns every edge. The whole CI run of
commit ``287be26`` therefore ended in SIGNOFF FAIL on ``faults``: a crash is no catch, and
``lock_time`` went from a value to none, not from pass to fail. The fault stays in the configuration
and in ``signoff/pending`` as the miss it is. A second circuit slip, ``sel5`` and ``sel7`` swapped in
the coarse line's port list, passes the probe (which sets both pins) and makes codes 5 to 7 turn at
cell 5, so code 8 steps by three cells, more than the fine range spans. The model bench at tt with it
applied could not lock at one tree delay in its 13 us run (``lock_time`` 13 us against 10), and it
is the fault that moves ``lock_time``.

Restart walk moving on the restart edge
---------------------------------------

The first restart walk took its first move on the restart edge itself, from the fine code that the
output stage was forming on that edge, so that a restart on the target's codes made no move at all.
That put the modulator's adders, the fine code's subtraction and the walk's comparisons and clamps
in one path from the accumulator to the walk registers. One run of the ``flow`` bench outside CI
gave −1.571 ns of setup slack at the slow corner on that path (into ``walking``). The restart edge
now only loads the walk with the codes going to the pins, and the first move follows on the next
update, so the pins hold the restart edge's codes for one more update.

Restart walk on the code pins during the co-simulation burst
------------------------------------------------------------

The co-simulated logic is reset and preset on a burst of bench clocks before the mesh starts. With
the restart walk, the burst gives the walk from the search's codes to the preset one clock for each
move, and the first burst let the walk reach the code pins, one code change every 20 ps. In
``tests/test_cosim_wiring.py`` at the preset C = 11, F = 3 (47 walk clocks), ngspice then wrote
40 rows of equal time in the wrdata file, nine of them at 3.172 ns, and the waveform reader refused
the file. The loop top now keeps the walk off its code outputs until the burst has ended, so the pins
jump from the search's codes to the preset in one change, and the burst clocks are 16 ps so that the
longest walk still ends before the mesh's first update.

Handovers that move the period by a coarse step
-----------------------------------------------

A handover or the search's end moves a period, a high phase or a low phase by a whole coarse step
beyond the change's own amount: 114.8, 148.1 and 89.7 ps at tt, ss and ff in the ``handover`` bench,
against 20 ps. An edge that has passed the capturing cell when the codes arrive, but not yet the fine
strobe, takes one code old and the other new (see "Code changes"). Three designs were measured, and
none meets 20 ps: the codes registered at their own points (kept), the codes travelling with the
edge through a parity chain and a gated strobe after every edge (155.5 ps at tt and 220.4 ps at ss
in the ``handover`` bench, not kept), and a release phase chosen for each C (87.9, 143.4 and 81.2 ps
at its best phase). The rows stand in the pending list with these figures. The entries below record
the parity chain and the strobe of the second design, each measured on that design's blocks, which
are not in the product.


Parity stage of pass gates and inverters at the standard threshold
------------------------------------------------------------------

The coarse line's parity chain was first drawn as a dual-rail stage of four transmission gates, which
swap the rails when the select register holds 1, and an inverter on each rail, all at the standard
threshold. In a 16-stage chain alone (schematic, signoff sim at tt, ss and ff) the stage took 100 ps
at minimum size and no less than 69 ps at tt at 1.68 um gates and 2.52/5.04 um inverters, and 1.35 to
1.46 times that at ss, against about 51 ps of the line's return gate. The gate's series resistance
into the next inverter sets a floor that wider devices do not lower. Low-threshold nmos in the pass
gates and inverters brought the stage to 57 ps at tt, 79 ps at ss and 41 ps at ff.

Parity stage as a pair of AND-OR-invert gates
---------------------------------------------

A dual-rail stage of two AND-OR-invert gates (each rail the gate of q with one rail and of its
complement with the other) took 84 to 108 ps at tt from 0.42/0.84 to 1.0/2.0 um devices, because
both networks stack two devices and each rail drives two gates of the next stage. The pass gate stage
was kept.

Parity chain switched by both register outputs
----------------------------------------------

The first parity chain in the line (stages of low-threshold pass gates and inverters switched by the
register's q and qb, two inverters to the pin) flipped ``par`` up to 88 ps after the strobe of edge K
at tt with the present strobe delay of 294 ps (parity timing bench, schematic coarse line, extracted fine
line). The register's qb follows q behind the turn gate's load, and both pass gates of a rail conduct
until it arrives, so a falling q took 234 ps to the pin against 142 ps for a rising one. Each stage
now has its own select inverter on q, and one inverter drives the pin.

Parity chain of equal stages with inverters
-------------------------------------------

With its own select inverter in every stage, a chain of equal stages (pass gates of 1.68 um
low-threshold nmos and 0.84 um pmos, rail inverters of 3.36/6.72 um) took 58.7, 85.0 and 40.7 ps a
stage at tt, ss and ff, against 50.8, 65.8 and 39.1 ps of the line's return gate in the same runs
(parity timing bench). The flip therefore fell behind edge K by 20 ps a cell at ss, and its worst
margin to the strobe of edge K was -105, -274 and -48 ps at tt, ss and ff. Stages of pass gates
alone were placed in every other cell, so two stages share one pair of inverters.

Parity chain with unbalanced pass stages
----------------------------------------

The chain of alternating stages kept pace with the return gate at tt (52.3 against 50.7 ps a cell) but
not at ss (79.0 against 65.8 ps), and its margins rose and fell with a period of four cells by up to
140 ps at tt, because the pass-only stages, with pmos half as wide as the nmos, passed a falling rail
faster than a rising one, and the direction of each rail's change at those stages alternates every
other pair. Its worst margin to the strobe of edge K was -110 ps at tt and -199 ps at ss. The pass
stage's pmos was widened to the nmos width.


Enable latches too slow for the strobe after every edge
-------------------------------------------------------

The fine line's strobe now follows every edge at its input and loads only while ``par`` equals
``odd`` (design 2 of "Code changes"). It must open once the edge has left the line at m = 34, and
the latches must have settled before the next edge, 625 ps later, reaches the stage they drive.
Four generators failed on the extracted line on the way to the one in the block, each checked with
a window deck outside the project's benches that strobes a full code change on both edges and reads
the enables and the stage nodes.

1. The comparison latch closed by ``busy``, the strobe two inverters later and a three-high strobe
   gate. The loaded gates took 290 ps from ``busy`` to the strobe at tt, so it opened 564 ps after a
   rising edge, and the falling edge's ``busy`` (200 ps) ended before the delayed copy rose, so no
   strobe followed a falling edge. ``busy`` now comes from chain taps two stages ahead of the
   strobe's own pulse, through the same depth of gates.
2. Long-channel first-level gates to delay the opening. Their weak pull-ups ended each pulse about
   200 ps late at ss, the falling edge's ``busy`` overlapped the next rising edge's, so the comparison
   latch never opened, and the two strobes merged. The gates are minimum length with wide pmos, and
   the chain from ``in`` to ``tail`` is short enough to leave ``busy`` low for about 130 ps at ss.
3. A short strobe, 140 ps at tt. No latch changed state.
4. ``strobe_b`` from a minimum predriver into the 18 µm driver. It took 145 ps at ss and ``strobe_b``
   fell for only 36 ps, so no latch wrote. The predriver is now 2 and 4 µm wide.

The block keeps the fifth generator, which opens the strobe 51, 56 and 33 ps after the rising edge
has left the line at m = 34 at tt, ss and ff (89, 112 and 71 ps for the falling edge). The latches do
not meet their half. From the opening to the last enable that settles takes about 570 ps at tt, 700
ps at ss and 440 ps at ff: about 80 ps from ``strobe`` to ``strobe_b``, 75 ps to write the storage node
through the minimum pass gate, and 70 to 110 ps (tt) for each of the minimum inverters behind it. In
the window deck the edge after a strobe that changed m from 34 to −1 took 300 ps at tt against 396
and 158 ps for the two codes, 497 ps at ss (521 and 207 ps) and 161 ps at ff (313 and 122 ps), so it
saw a code between the two. Settling before the next edge reaches stage 0 (621 ps) after an opening
past the line at m = 34 (365 ps at tt, 482 ps at ss) leaves the latches under 260 ps at tt and 140 ps
at ss. Because the first enable moves only 350, 515 and 250 ps after the opening, an opening right
after the edge would keep every enable still until the edge has left the line and settle in time
at tt and ff, but at ss the spread from the first enable to the last (190 ps) exceeds the 140 ps
between the edge leaving the line and the next one reaching stage 0. Either way the latch bank must
get faster, so the design was not kept.

The second strobe doubles the strobe's switching, and the ``fine`` bench's power rose from 1.87 to
3.00 mW at tt, 1.73 to 2.71 mW at ss and 2.03 to 3.30 mW at ff (whole ``signoff run
signoff/fine_line.toml``, extracted line, before and after).

Line sweep at ff cut by its own wall-clock limit
------------------------------------------------

In the whole CI run of commit ``4a9064e`` the nominal line sweep at ff, 181 codes and 520 ns with
every change that the logic makes, was stopped by the 30-minute wall-clock limit that the project's
ngspice wrapper set on every run, while other simulations loaded the machine, so every ``line`` row
at ff got no value. A run's length is a count of simulated nanoseconds, so the wrapper now sets no
wall-clock limit of its own, and the line bench's signoff limit is 60 minutes.

RTL and netlist disagreed on the acquisition window
---------------------------------------------------

The update block of ``rtl/hibskew_logic.sv`` set ``integral_min_next`` and ``integral_max_next``
from ``integral_low`` and ``integral_high`` about forty lines before it computed them. A simulator
does not wake an ``always @*`` block on its own writes, so in Icarus the acquisition window's
integral bounds took the values of the block's previous evaluation, while synthesis wires the values
of the same pass. Every figure that involves the logic simulates the RTL, so the chip's netlist
behaved differently from what was verified. The cocotb testbench did not see it, because it drives
``reg_addr`` on every cycle, which wakes the block a second time before each edge.

The ``logic`` bench now runs the RTL and its kit-cell netlist in lockstep over 38 closed-loop runs
and compares every output on every update. Before the fix 2457 of 48800 updates differed (``signoff
sim`` of ``logic``, commit ``d8a06e4``). With dither off at a tree of 1016 ps the RTL stayed in
ACQUIRE in a four-update limit cycle with two sign changes a window, where the netlist locked from
update 247, and after a preset restart it locked at update 978 against 130. The two assignments now
follow the computation of the bounds, and no update differs.

Handover runs started last
--------------------------

In the whole CI run of commit ``4d9db85`` the three ``handover`` runs, 29 to 31 CPU-minutes each,
started 115 minutes in, after every run of the locked rows, because signoff starts a configuration's
runs in the order of its rows and the locked rows come first. They ended the rows 30 minutes after
the rest, and the whole run took 9525 s against the CI's 7200 s. The handover bench and its rows now
have a configuration of their own, ``signoff/handover.toml``, which ``make check`` starts beside
``hibskew``'s. The line sweep's second restart walk, from (6, 18), also ends at (6, 2), where it
meets the first walk's codes and would repeat its changes, which takes 59 ns from each ss sample.

Whole CI ran out of memory
--------------------------

The first whole run with the handover configuration beside ``hibskew``'s (commit ``c029d9b``) ran
fourteen ngspice runs at once, and the kernel killed the nominal line runs at tt and ss and the
handover run at ss (exit -9), about 2.6 GB each by then, so their rows got no value. A run of these
decks holds about 1.4 GB for the models alone and about 3 MB more for every simulated nanosecond,
because ngspice stores every node. The line and handover decks now keep only the nodes that they
write out (``.save``; a 30 ns cut of an ss sample's deck wrote the same waves file byte for byte),
and the handover configuration runs one run at a time.

Whole CI past the CI's limit on its host
----------------------------------------

The whole CI run of commit ``4a6dd91`` took 6681 s here, and the CI's own run of commit ``3f3ace3``,
the same decks, did not finish within 7200 s on its host, which therefore runs them at least 8 %
slower. The rows' ngspice runs took 750 CPU-minutes against the architecture's 500, and the line
bench 419 of them: each ss mismatch sample carried both restart walks, from (15, 30) and from
(6, 18), and the search's climb and end between them, 354 ns and 16.4 to 18.9 CPU-minutes a sample.
An ss sample now starts at (6, 18), the lock code at ff, and walks down to (0, 1) before its sweep,
231 ns and 10.2 to 10.9 CPU-minutes. The handovers that miss 35 % in samples 5, 6 and 9, (3, 2) to
(2, 24) and (1, 2) to (0, 24), stay in the run. The whole CI run of commit ``79e12a7`` took 5773 s,
with 656 CPU-minutes in the rows, still over the budget's 75 minutes.
