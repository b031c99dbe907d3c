Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings that the specification's
ranges allow: slow and cold, fast and hot at low supply, and passives against transistors. Every
figure here is from the schematic, at the 15 ps step limit, from ``signoff sim`` with a working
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
high passives, with a step of 34 to 48 ps and a leaf slew of 132 to 192 ps. At ss cold the tree
and the shortest line and buffer delay (361 ps at ss before the line was rebalanced) leave about
110 ps to one period, so the loop still locks one period out.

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
