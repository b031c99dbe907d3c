Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings that the specification's
ranges allow: slow and cold, fast and hot at low supply, and passives against transistors. Every
figure here but those of the last paragraph is from the schematic, at the 15 ps step limit, from ``signoff sim`` with a working
configuration whose corners were changed to these cases. The runs used the blocks as they were
when each block was finished, before the whole CI run.

========================== ======= ====== ======= ==================
Case                       Process Supply Temp    Resistors and caps
========================== ======= ====== ======= ==================
ss cold                    ss      1.71 V -40 C   as the working set
ff hot, low supply         ff      1.71 V 125 C   as the working set
ss against low passives    ss      1.71 V 125 C   low
ff against high passives   ff      1.89 V -40 C   high
========================== ======= ====== ======= ==================

The first two cases kept the resistor and capacitor setting of the working configuration that ran
them, which is not recorded here.

Detector
--------

======================== =========== =============== ========
Case                     Offset (ps) Hysteresis (ps) CPU (s)
======================== =========== =============== ========
ss cold                  -1.216      0.269           29.3
ff hot, low supply       0.552       -0.003          26.0
ss against low passives  1.258       0.007           23.5
ff against high passives 0.057       0.007           30.5
======================== =========== =============== ========

Every case holds the detector's own rows (offset within ±3 ps, hysteresis within ±1 ps), and the
hold check passes.

Divider and tree stand-in
-------------------------

The divider divides by 7.999 to 8.000 with a duty of 49.7 to 50.0 %, ``hold`` at 6.03 to 6.08
cycles and ``early`` at 6.80 to 6.89 cycles in every case. The tree stand-in takes 777 ps at ss
cold, 409 ps at ff hot and low supply, 582 ps at ss against low passives and 476 ps at ff against
high passives, with a step of 34 to 48 ps and a leaf slew of 132 to 192 ps. The shortest line and
buffer delay was not run at ss cold. With its 429 ps at ss and 125 C (``line`` bench, whole run of
commit ``ce7d92f``, extracted fine line), the 777 ps of the tree at ss cold leave about 44 ps to one
period, so the loop still locks one period out, with little margin.

Line blocks
-----------

================== ============================ ============================ ================
Case               Fine bench                   Coarse bench                 Buffer bench
================== ============================ ============================ ================
ss cold            monotonic, steps 1.74 to     steps 155.8 to 169.3 ps,     98.0 ps, slew
                   13.4 ps, duty 51.1 to 52.6 % buffer duty 54.0 to 55.6 %   42.7 ps
ff hot, low supply monotonic, steps 2.94 to     steps 119.2 to 127.7 ps,     77.0 ps, slew
                   11.94 ps, duty 49.2 to 50.7 % duty 51.8 to 53.0 %         43.0 ps
ss, low passives   as ss                        not run                      101.1 ps, slew
                                                                             47.8 ps
ff, high passives  largest step 14.6 ps on the  not run                      60.1 ps, slew
                   falling edge at m = 1                                     34.4 ps
================== ============================ ============================ ================

No block stops working at a crossing. Two cases come near a limit and are listed in
``signoff/pending``: the coarse bench at ss cold reads 55.6 % at the buffer output before mismatch,
and the fine line's falling-edge step at ff against high passives reaches 14.6 ps (the rising edge,
which the loop uses, stays below it).

Line blocks after the widening
------------------------------

The fine line's bases and cells and the repeated coarse cells were later made twice as wide for
matching, and the three line benches were run again at the same four cases (``signoff sim``,
schematic, 15 ps step limit for every bench, the fine bench's own included, before it moved to half
the step limit). These runs name their passives: ss cold with high resistors and capacitors, ff hot
at low supply with low ones, and the last two as in the table above.

================== ================================== ============================ ================
Case               Fine bench                         Coarse bench                 Buffer bench
================== ================================== ============================ ================
ss cold            steps -0.72 to 12.51 ps at the     steps 130.9 to 147.7 ps,     97.2 ps, slew
                   line output, 4.93 to 12.85 ps at   buffer duty 53.0 to 54.9 %   39.2 ps
                   the buffer output, duty 51.4 to
                   52.8 %
ff hot, low supply steps 2.37 to 10.82 ps, duty 49.6  steps 104.7 to 115.6 ps,     76.6 ps, slew
                   to 50.5 %                          buffer duty 51.8 to 52.8 %   38.9 ps
ss, low passives   steps 1.44 to 10.9 ps, duty 49.5   steps 137.0 to 154.0 ps,     100.5 ps, slew
                   to 50.7 %                          buffer duty 50.6 to 52.6 %   44.8 ps
ff, high passives  steps 1.1 to 10.61 ps, duty 50.0   steps 81.7 to 91.0 ps,       59.6 ps, slew
                   to 51.3 %                          buffer duty 51.9 to 52.6 %   28.5 ps
================== ================================== ============================ ================

No block stops working. The fine line's largest step at ff against high passives is now 10.6 ps
(14.6 ps before the widening), and the coarse bench at ss cold reads at most 54.9 % at the buffer
output without mismatch (55.6 % before). At ss cold the rising edge at the fine line's own output
steps back by 0.72 ps from m = 6 to 7 (and by 0.11 ps from 2 to 3), the cells whose stage moves the
output's falling edge most; at the buffer output, which the loop and the ``line`` bench read, the
smallest step there is 4.93 ps. Both stand in ``signoff/pending``.

The fine line's ss cold case was run again once its extraction had replaced the schematic in the
benches, with the bases and cells graded on the extraction (``signoff sim signoff/fine_line.toml
fine --corner ss --at temp=-40``, extracted fine line, commit ``6822b18``). Its steps are 2.0 to
12.78 ps at the line output and 5.48 to 9.93 ps at the buffer output, and its duty at every fine
code 51.2 to 53.8 %: no step goes back. The other cases were not run again on the extraction.
