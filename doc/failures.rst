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
far corner (C = 15, m = 34) back to C = 1. The codes now change a quarter period after a window's
first mesh edge, the second edge is measured, coarse windows are five periods long, and the
unwrap starts afresh with a four-period window wherever the coarse code goes down. The synthetic
cases in ``tests/test_linesweep.py`` cover both.
