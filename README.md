# hibskew

hibskew is a deskew delay-locked loop for the 800 MHz fabric clock of a network-on-chip switch, on
SKY130 at 1.8 V ±5 % over −40 to 125 °C. It delays the mesh clock through a coarse and a fine
digitally controlled line and a clock buffer into a tile's clock tree, and a bang-bang detector
compares the tree's leaf with the mesh clock. The logic moves the line until the leaf's rising edge
coincides with a mesh edge, so router-to-router links stay synchronous while the tile logic next
door pounds the supply. A MASH-1-1 modulator dithers the fine code below one unit cell. With the
dither disabled the fine code is truncated, which is the fallback mode.

```
mesh ──┬─► coarse_line ─► fine_line ─► clock_buffer ─► tree_load ─► leaf
       │     ▲ sel[15:0]    ▲ en[34:0]     (vddl, line_decap)         │
       │     │              │                                          │
       ├─► divider ─ clk100 ─► hibskew_logic ◄── early ◄── detector ◄─┘
       │        └── hold ─────────────────────────────────► detector
       └──────────────────────────────────────────────────► detector (clock)
```

Every analog block is a hand-written SPICE subcircuit on the PDK's devices under `blocks/`, with
the reason for each size beside the device. The fine line is also drawn, by the klayout.db script
`layout/fine_line.py`. The logic is synthesisable SystemVerilog under `rtl/`,
the loop model and the measurements are Python under `hibskew/`, and the benches are under
`benches/`.

## Results

Every figure of `hibskew` from a transistor bench that holds the fine line is from the fine line's
extraction with the rest of the line schematic, the detector's figures are from its schematic, and
the model's are as the table says. Unless the table names another run, the figures come from one
whole `.ci/run` of commit `7a91e66` on a fresh clone with an empty HOME (2026-12-23, the machine
otherwise idle), which ended in SIGNOFF OPEN for `hibskew`, open only on `code_change_low_phase` and
the `coarse_select_reversed` fault from the pending list (see "Verification"), and in SIGNOFF PASS
for `fine_line`. The run of commit `287be26` before it gave the same figures.

The figures assume the mesh clock that the benches build at the IP's `mesh` pin: a source of 50 %
duty with 40 ps edges through a kit clkbuf_8 on its own supply, loaded by the driver's drains, 20 fF
of wire and the IP. Its rising edge there takes 94 ps at tt, 117 ps at ss and 88 ps at ff from 20 to
80 % (`mesh_slew_ps` of the `detector` bench on the schematic, in the records of `make converge` at
tt and `make converge-corners` at ss and ff). No bench prints the duty at the pin itself. The detector's offset,
the static phase error and the duty figures hold for a mesh like this one, except the duty at ss
with 1.71 V and −40 °C with mismatch, which fails the 56 % limit on this mesh (`duty_ss_cold` in
the pending list). The line passes the
mesh's own duty error on to the buffer output, enlarged, so that error adds to every duty figure
below.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Lock on transistors (`lock_typical`, `lock_corners`) | locked by update 44, held to the run's end | locked from update 39, 2 windows after, run to update 70 | locked from update 23, 3 windows after, run to 70 | locked from update 31, 2 windows after, run to 62 | `loop`, every block on transistors, extracted fine line, started one fine cell below the predicted lock point |
| Leaf phase error, dither on (`loop_phase_error`) | ±15 ps | +3.05 ps | −4.83 ps | +0.15 ps | `loop`, updates 29 to 60 |
| Power without the tree (`power_loop`) | at most 8 mW with the logic | 2.98 mW | | | `loop` |
| Pulses at the buffer output in the loop run, dither on (project rows `loop_edges`, `loop_pulse_duty_low`, `loop_pulse_duty_high`) | none lost or added, duty 44 to 56 % | 558 pulses, none lost or added, 50.31 to 52.38 % | 558, none, 50.58 to 52.88 % | 494, none, 50.58 to 51.93 % | `loop`, from update 0 |
| Model against transistors, time to correct the tree step (`model_agreement`) | within 20 % | 2.45 % (80.96 against 79.03 ns, 40.15 ps step, at Ki = 63 and Kp = 32) | 0.68 % (64.76 against 65.21 ns, 39.78 ps) | 3.43 % (98.71 against 95.44 ns, 39.94 ps) | `agreement` at Ki = 63 and Kp = 32, model against transistors, plateau-centre crossings |
| Delay range (`delay_range`) | at least 1.35 ns | 1.92 ns | 2.51 ns | 1.49 ns | `line` |
| Fine over coarse, with mismatch (`fine_over_coarse`, project row `fine_over_coarse_design` at 1.5) | at least 1.2 | 1.95 (worst of 10 samples) | 1.95 | 1.97 | `line` |
| Duty cycle at every code, with mismatch (`duty_cycle`) | 44 to 56 % | 49.5 to 54.8 % | 48.0 to 54.9 % | 50.2 to 53.9 % | `line`, 10 samples |
| Smallest and largest fine step (`fine_step_positive`, `largest_fine_cell`) | above 0, at most 14 ps | 4.4 and 8.3 ps | 6.4 and 10.9 ps | 3.3 and 7.2 ps | `line`, nominal |
| Edges lost or added at any code change (project rows `code_change_edges`, `_design`) | 0 | 0, and 0 in 10 samples | 0, 0 | 0, 0 | `line` |
| Shortest high phase across code changes (project rows `code_change_high_phase`, `_design`) | at least 35 % | 38.1 % (samples 37.2 to 39.4 %) | 36.2 % (39.9 to 43.1 %) | 37.2 % (36.8 to 38.3 %) | `line` |
| Shortest low phase across code changes (project rows `code_change_low_phase`, `_design`) | at least 35 % | 38.0 % (samples 45.4 to 48.1 %) | **33.8 %**, unmet, in the downward pass (samples 45.2 to 46.8 %) | 40.4 % (46.1 to 48.0 %) | `line` |
| Ripple jitter, 20 mV at 10 MHz (`ripple_jitter`) | at most 40 ps | 22.8 ps | 14.9 ps | 27.7 ps | `ripple`, one ripple period, at the locked codes one period out |
| Detector offset sigma (`detector_offset_sigma`) | at most 5 ps | 1.20 ps | 1.34 ps | 1.46 ps | schematic, `detector`, 10 samples |
| Detector static offset at 0, 10 and 20 fF more on the leaf (project row) | ±3 ps | −1.55, −0.70, −0.27 ps | −2.61, −2.68, −2.32 ps (7.5 ps step: −2.71, −2.78, −2.75 ps) | +0.46, +1.27, +2.16 ps (7.5 ps step: +0.61, +1.33, +2.77 ps) | schematic, `detector` bench, nominal ramps; 7.5 ps figures from `make converge-corners` at commit `4e15ea0` |
| Detector hysteresis at the three loads (project row) | ±1 ps | at most 0.002 ps | at most 0.24 ps (7.5 ps step: 0.04 ps) | at most 0.005 ps (7.5 ps step: 0.005 ps) | schematic, `detector` bench, nominal ramps |
| Lock time from reset, worst of 16 tree phases (`lock_time`) | at most 10 us | 2.76 us | 2.50 us | 2.25 us | model on tables swept at the corner, `model` |
| Tracking bandwidth (`tracking_bandwidth`) | below 1 MHz | 0.218 MHz | 0.279 MHz | 0.170 MHz | model on tables swept at the corner, `model` |
| Logic bench failures, unknowns after reset, line clear failures | 0, 0, 0 | 0, 0, 0 | | | RTL, `logic` |
| Updates on which the RTL and its kit-cell netlist differ (project row `logic_netlist_match`) | 0 | 0 of 48800, 36 of 38 runs locked in both | | | RTL and Yosys netlist in lockstep, `logic` (signoff sim, commit `316a349`) |
| Logic flow: slow and fast slack, violations | no negative slack, 0 (0.3 ns margin in the architecture) | +0.245 ns, +0.393 ns, 0 | | | routed netlist, `flow` |
| Logic power at 100 MHz (`power_logic`) | at most 8 mW with the loop | 3.32 mW | | | routed netlist, vectorless (10 % toggle), `flow` |
| Random jitter, stretch (`random_jitter`) | at most 0.8 ps rms | not estimated | | | bench not built |

The specification's static phase error is the loop's mean phase error plus three detector offset
sigmas. Corner by corner it is 6.66 ps at tt, 8.84 ps at ss and 4.54 ps at ff, and the goal that
signoff computes from the worst of each term is 9.22 ps (4.83 ps plus three times 1.46 ps). It
meets the 15 ps limit at every corner. It misses the stretch's 8 ps at ss and in the goal, so the
stretch row `loop_phase_error_stretch`, which reads the loop's mean alone and prints as met, is not
met as the specification defines it. A sharper mesh edge than the benches' moves the detector's
offset negative, so a mesh driven harder, such as a kit clkbuf_8 on the `mesh` pin with no wire, can
fail the 15 ps limit at ss and at ss with −40 °C (a check outside the project's benches). The power
goal gives 6.30 mW at tt against 8 mW. The
slow-corner slack of +0.245 ns is below the architecture's 0.3 ns margin.

The times to correct hold at the `agreement` bench's gains, Ki = 63 and Kp = 32. At the tracking
gains that the logic runs in lock (Ki = 3, Kp = 2) the loop slews about 3/128 of a cell an update, so
the same step takes far longer to correct.

At ss the loop locks at update 23, the earliest the logic allows, although it starts one cell below
the lock point. The dither swings the code by −1 to +2 cells, so from the first update the
decisions change sign, the first acquisition window passes on its bounded limit cycle and the first
lock window passes as well. At tt and ff the loop locks at updates 39 and 31.

The shortest line and buffer delay was 326 ps at tt, 429 ps at ss and 248 ps at ff in the whole run
of commit `ce7d92f`, with the tree stand-in at 493, 715 and 350 ps. The near-lock sweeps of the run
of `7a91e66` give the tree 524.5 ps at tt, 752.7 ps at ss and 378.6 ps at ff. Every corner locks one
period out (`lock_multiple = 1`) with the stand-in as simulated, on the kit's plain standard-cell
netlists, which carry none of the drain and wiring capacitance of the cells' layouts. The margin to
one period is small. At ss, 429 ps of line and buffer and 753 ps of tree leave about 68 ps of the
1250 ps period, and at ss cold 44 ps (Crossings, "Divider and tree stand-in"). The ripple figures
hold only where the loop locks one period out, with little line. A tree whose delay puts the lock
two periods out at ss fails the `ripple_jitter` row, where the design review gives 58 to 79 ps of
ripple jitter (Design review, case 6).

## Blocks

| Block | Ports | Supply | Content |
|---|---|---|---|
| `detector` | `mesh leaf hold early vdd vss` | vdd | Mesh and leaf each through an identical, untrimmed first inverter with its threshold below mid-supply and a second inverter into a NAND race latch whose reset pmos restore both nodes within the low phase, a sampler clocked by a delayed mesh, a retiming flip-flop and a holding flip-flop that loads when `hold` is high |
| `coarse_line` | `in out sel0..sel15 clr vddl vss` | vddl | 16 NAND-steered cells, each select registered by the edge passing the cell before and cleared by `clr` (the logic's `line_clear` through a kit buffer), the third cell tapered to even out the steps |
| `fine_line` | `in out en0..en34 vddl vss` | vddl | Four inverting stages, each driven by a base tri-state inverter and its share of 35 graded tri-state cells, pull-up and pull-down balanced stage by stage, enables held in static latches strobed from the line input. Drawn (see "Layout") |
| `clock_buffer` | `in out vddl vss` | vddl | Two inverters into the tree input, the first with its threshold at mid-supply |
| `divider` | `mesh clk100 hold vdd vss` | vdd | Synchronous divide-by-8 of static master-slave flip-flops, `hold` decoded from state 6 |
| `tree_load` | `in leaf step vdd vss` | vdd | Clock-tree stand-in of kit inverters, `res_high_po` and `cap_mim_m3_1`, 0.5 ns at tt, with a switched MIM load on `step` whose side (`step_side`, 3.8 µm unless set) the `agreement` bench sets by corner for a 40 ± 2 ps step |
| `line_decap` | `vddl vss` | vddl | About 20 pF of `cap_mim_m3_1` |

The detector holds its decision for one update. The holding flip-flop loads at the mesh edge that
ends divider state 6 (state 0 starts with the clk100 rising edge), so `early` changes about 6.9 mesh
cycles after a clk100 rising edge and stays put across the next one. The logic samples it on clk100
without a synchroniser, and the flow constrains the path (`flow/constraints.sdc`). The held decision
comes from the fifth mesh edge of the update, whose leaf edge was launched with the codes that the
lines registered at the third, so the codes must reach the lines within 3 ns of clk100. This adds
the `hold` port to the detector and the divider.

The logic is described in `doc/logic.rst`. Its code outputs and `coarse_odd` (the parity of the
coarse code register, one update ahead of the pins) are constrained by the flow to change no
earlier than 0.1 ns and settle by 3 ns after clk100, and the flow reports 0.807 to 0.967 ns at the
fast corner and 2.179 to 2.686 ns at the slow corner, so the codes land at one phase of the mesh at
each corner. A restart or a preset load walks the codes to their target by fine moves of at most
eight cells and handovers. A reset clears every code at once, so a tile must be held while the loop
resets.

## Code changes

A handover or the search's end still moves one period or phase by about a coarse step, because an
edge that has passed the capturing coarse cell when the codes arrive, but not yet the fine strobe,
takes one code old and the other new. `doc/code_changes.rst` gives the timing of every cell at
every corner, generated from the `code_timing` bench, and the three designs measured against the
20 ps rows. The worst move of a period at a handover is 114.8, 148.1 and 89.7 ps at tt, ss and ff
(`handover` bench, signoff sim before the whole run), and tracking hands over once every 126.6,
171.3 and 97.2 us at tt, ss and ff under a steady tree drift of 1 ps/us (the model, `python3 -m
hibskew.drift`), so a tile sees one such period about every 100 us of drift. The handover bench's
release figures land the codes 0.1 to 1.0 ns after clk100; the slow corner's reported window lies
later, and the 16 arrival phases, which every row takes the worst of, cover it.

## Layout

The fine line is drawn by `layout/fine_line.py`, a klayout.db script that reads the device list of
`blocks/fine_line.spice` and places it in mirrored bit slices on shared diffusion. Each cell's
series stacks share one diffusion strip, neighbouring slices share their output and supply columns,
and wide devices are folded into fingers. The four stages sit side by side in signal order in one
row of cells, so that each stage's output track is also the next stage's input track, and each
cell's enable latch lies in a band above or below its slice, with the strobe generator next to
`in`. `make layout` writes `build/layout/fine_line.gds`, which CI builds and never commits, and `make
layout-png` draws `doc/fine_line_layout.png`.

![Fine line layout](doc/fine_line_layout.png)

The capacitance-only extraction loads the nets as below (sum of every capacitor on each net, from
the extraction that `signoff sim` made of the present drawing for the `model` bench at tt; the
drawing is built the same way in every run). The drawn line takes 131.4 by 27.6 µm (3619 µm²).

| Net | Extracted wiring | Estimate in the first schematic |
|---|---|---|
| `in` | 9.1 fF | none |
| `n1`, `n2`, `n3` (stage nodes) | 18.1 to 18.9 fF | 4 fF |
| `out` | 12.0 fF | none |
| `strobe`, `strobe_b` | 67.9 and 60.3 fF | 10 fF each |
| latch storage nodes | 0.8 to 2.7 fF | 0.5 fF |

The stage nodes carry about four and a half times the first schematic's estimate, so the drawn line
was slower than that schematic, and its largest fine step at ss (15.9 ps at the buffer output in the
`fine` bench) exceeded the 14 ps of the project's row. The bases and cells were then re-sized on the
extraction (see "Fine steps too large on the extracted line" in the design failures), the
schematic lost its estimated wire capacitors, and every bench of `hibskew` that holds the fine line
simulates its extraction, with the rest of the line schematic.

## Using the project

You need the tools of a `chip` machine: ngspice 45 with its XSPICE code models (`d_cosim` and
Icarus's `ivlng`), Icarus Verilog, Yosys with `read_slang`, OpenROAD-flow-scripts in `$FLOW_HOME`,
Magic, Netgen, a Python with the `klayout` module in `$PYTHON_EXE`, the SKY130 PDK in
`$PDK_ROOT`, Python 3 with NumPy, pytest and cocotb (and Matplotlib for `make plots`, which CI does
not run), and the sign-off command `signoff`. The project's sign-off is `signoff`: only a run that ends in SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make check` | Builds the logic, runs the tests, draws the fine line, then `signoff run` on every configuration in `signoff/` (what CI runs) |
| `make lock` | Runs the `loop` bench, the specification's loop run with every block on transistors, at the typical corner |
| `make converge` | Reruns each transient bench at tt at half its step limit and records the differences in `doc/convergence.rst` (outside CI) |
| `make converge-corners` | The same for the worst corner of every row whose figure lies within its tolerance of the limit (the detector at ss and ff), recorded in `doc/convergence_corners.rst` |
| `make line` | Runs the line bench at the typical corner |
| `make layout` | Draws the fine line into `build/layout/fine_line.gds` |
| `make layout-png` | Redraws `doc/fine_line_layout.png` from that GDS |
| `make plots` | Redraws the plots in `doc/` from the last runs |

`signoff sim signoff/hibskew.toml BENCH --corner tt --samples 0` runs one bench at one corner
while you work. Its output lands in `build/signoff/`. `--at max_step=7.5p` reruns a bench at half
the 15 ps step limit (`--at max_step=6p` for the line bench). `signoff sim signoff/hibskew.toml
settling --corner tt --samples 0` runs the settling run with its behavioural line, which CI does
not run.

## Verification

`signoff/hibskew.toml` (kind models) includes the locked limits in `signoff/hibskew.limits.toml`,
adds the project's own rows and defines the benches. `signoff/fine_line.toml` (kind analog) holds
the drawn fine line alone: zero DRC errors in the PDK's KLayout deck and in Magic's full rules, an
LVS match, the capacitance-only extraction, and the `fine` bench on that extraction at tt, ss and
ff, which must hold the duty cycle at every fine code. signoff checks no antenna rules, and the
density rules are not run, because the fine line is a block inside a tile and not a finished tile
(`density` is not set), so neither is claimed. `signoff/handover.toml` (kind models, at the locked
limits' corners) holds the `handover` bench and its rows, so that its long runs start at once and
do not wait for every run of `hibskew`'s rows, which signoff starts in row order with the locked
rows first. `make check` builds the layout first and runs both configurations beside `hibskew`'s,
the handover runs one at a time (`signoff run -j 1`): an ngspice run of these decks holds 1.4 GB
and more, and with all three beside `hibskew`'s eight runs and the fine line's, the 23 GB machine
ran out of memory. The line and handover decks keep only their probed nodes (`.save`).

Every transient bench runs trap with KLU at a step limit of 15 ps, set by the `max_step`
parameter, except the `line` bench, which runs at 12 ps because its smallest coarse step moved by
1.4 ps at half of 15 ps. The `fine` block bench runs at half of `max_step` and the `buffer`, `tree`
and `liberty_corner` decks at a fifth. `make converge` reruns each bench at tt at half its own limit
and records every figure against its tolerance class in `doc/convergence.rst`: within 1 ps on
steps, skews and jitter, 0.2 points on duty, 1 % on absolute delays and 5 % on model figures. A
closed loop's figures are judged as a bang-bang limit cycle: the same lock verdict, phase errors
within half the smallest fine cell of the nominal `loop` run, and first locked updates within one
lock window of 16 updates.

| Bench | Kind | What it measures |
|---|---|---|
| `loop` | command, `benches/loop.py` | The specification's loop run. A sweep near the lock codes predicts the lock point, then every block runs on transistors (the extracted fine line, the rest schematic) with the logic co-simulated in Icarus, from a preset one fine cell below that point, with the dither on and the logic's own acquisition and tracking, until the last lock window judged by update 76. The coarse select registers start from seeded power-up levels and are cleared by the logic's `line_clear` through a kit buffer. Lock, phase error over updates 29 to 60, power, and every pulse at the clock buffer output |
| `agreement` | command, `benches/agreement.py` | A sweep near the lock codes whose fine codes round the lock code hold three periods each and are read at their second, settled edge, the tree's step measured open-loop with its capacitor sized for the corner, then the whole loop on transistors held at the preset (the lock code, fraction 64, dither off, Ki = 63 and Kp = 32 at every corner) until the update of the step, for twice the model's time to correct, and the model through the same step from the same state. The open-loop step, both times to correct and their difference |
| `line` | command, `benches/line.py` | Every coarse code at m = 0 (with (0, 34) between (0, 0) and (1, 0)) and every fine code at C = 15 in one transient, three periods a coarse code and two a fine code, each code pin changed for its own register after a short probe of the coarse line. A nominal run first fills the line to (15, 34) and steps every coarse code down bare at m = 34, a period a code, and brings the fine code down to 0 eight cells at a time. After the fine codes it makes the logic's own changes, each released at once 0.1 ns after the clk100 rise that the divider probe places and held two periods: the restart walk from (15, 30) to (0, 1), the search's climb at m = 1 to (7, 1) and its end at (6, 17), dither steps of one, two and three cells both ways at (6, 17), a handover up (6, 29) to (7, 6) and down to (6, 28), and the restart walk from (6, 18) to (6, 2), where it meets the first walk's codes and would make its changes again. The select registers start from random power-up levels (seeded by the run's seed) and are cleared as by the logic's reset. The delay range, fine range over the largest coarse step, smallest and largest fine step, duty cycle at every swept code and the lock multiple, and across every code change the rising edges counted against the mesh periods, the shortest period and the shortest high and low phase at the buffer output. A mismatch sample runs a lean deck with kit-cell loads in place of the tree stand-in and the detector, and carries the upward coarse steps and the fine steps; at ss it starts at (6, 18), the lock code at ff, and first makes the restart walk from there to (0, 1) |
| `handover` | command, `benches/handover.py` | On a lean deck (line and buffer, kit-cell loads), the handovers (C, 29) to (C + 1, 6) and back at C = 5, 6 and 14, the search's end (7, 1) to (6, 17), and the modulator's largest swing (6, 16) to (6, 19) and back, in one transient. Each change lands its pins at once through kit cells, at both ends of the logic's release window (0.1 to 1.0 ns after the clk100 rise, which a short run of the divider places) and, except the dither, at 16 arrival phases across the mesh period each way, two periods and a 32nd apart. Every period, high phase and low phase at the buffer output across each change, its move beyond what the settled delays of both codes give it, the edges lost and added, and the shortest high and low phase |
| `detector` | deck, `benches/detector.sp` | The skew ramped up and then down in one transient on the loop's own mesh node (the kit clkbuf_8 mesh driver with its drains and 20 fF of wire, the coarse line's input cells and the divider), with the leaf loaded by the tree stand-in alone and by 10 and 20 fF more (generated by `benches/detector_ramp.py`); both switching points, hysteresis, offset, and the leaf's and the mesh's 20 to 80 % rise (`mesh_slew_ps`). Mismatch samples ramp at the stand-in's own load |
| `logic` | command, `benches/logic.sh` | cocotb testbench that closes the logic around the model, the Icarus reset test, and the RTL against its kit-cell netlist in lockstep over 38 closed-loop runs |
| `model` | command, `benches/model.py` | The corner's delay tables from a transistor sweep, then the model's worst lock time from reset over 16 tree phases and the tracking bandwidth on the largest cell |
| `ripple` | command, `benches/ripple.py` | Line and buffer delay at the locked codes over one period of 20 mV peak at 10 MHz on vddl, peak to peak |
| `flow` | command, `flow/run.sh` | The logic through the stock OpenROAD flow for sky130hd, slack at the slow and fast corners with a 5 % derate, violations and power |
| `settling` | command, `benches/settling.py` | Outside CI. 120 updates with a behavioural line and divider in the co-simulation and the transistor detector and tree, from a preset two cells below lock, as a cheap long-horizon check. Every figure it prints says behavioural line |
| `coarse`, `fine`, `buffer`, `tree`, `divider` | deck | Block benches used while designing |
| `liberty_corner` | deck, `benches/liberty_corner.sp` | A chain of kit cells, run at the specification's ss and ff and at the supply and temperature of the Liberty files that the flow uses, for the choice of those files |

The `loop` run starts one fine cell below the lock point that its sweep predicts (the leaf about
7 ps early at tt), so the logic must acquire and reach lock on its own. It halts at the first lock
window judged from update 61 on, the last window that update 76 allows, or at update 76. The bench
judges lock from the rows that the co-simulated logic traces at every update: `locked` must assert
by update 44 and hold to the run's end, at least two traced lock windows must be judged after it,
every one of them must pass (also while `locked` still reads high), and neither `lock_lost` nor
`search_failed` may assert. Because the logic's window passes a run of up to 48 equal decisions so
that a tree step does not drop `locked`, the bench also requires of every window after lock at least
four sign changes among the 16 decisions it judged and a mean leaf skew within ±15 ps over those
updates, so a stuck detector cannot pass. The phase error is the mean leaf skew over the eight mesh
edges of each of updates 29 to 60, and the power is that of the run without the tree stand-in, on
vdd and vddl. Every mesh edge from update 0 to the run's end is matched to at most one pulse at the
clock buffer output, so a lost pulse and an added one count two and never cancel
(`buffer_edges_lost`, `buffer_edges_added`, `buffer_edge_errors`), and the least and largest duty
of any one pulse over its own period are printed (`buffer_duty_min_pct`, `buffer_duty_max_pct`).
Its near-lock sweep repeats its first fine code and keeps the second edge, because the first edge
after a jump of many cells reads short while the enables change with an edge in the line.

The `agreement` bench's start code and gains are fixed in advance, never chosen from the model.
Before the step the logic is not clocked, so the leaf skew at the preset is measured in the same
run, and the clk100 edge that ends the step's update restarts the logic from the preset in both the
co-simulation and the model. Both runs take the time to correct through one function. The leaf
edges after the step that carried one code form a plateau, placed at the mean time of those edges
and at their mean skew, and the time to correct is where the straight line between the last plateau
at or above half the step and the first below it crosses half the step. Because every code is held
for two updates or more, a crossing read from update means or single edges jumps by a whole plateau
(16 edges at Ki = 63) when one plateau moves through half the step by a fraction of a ps, while the
plateau crossing moves with the tables. The last plateau of a run is not used, because the run cuts
its hold. The codes change at the clk100 edge while an update's first leaf edge is already in the
line, so that edge still carries the old codes, on transistors and in the model alike. The model's
fine table is read from settled edges, because the first edge after a fine code change reads short
(2 to 3 ps at a single cell in the reference run at ss). The tree's step capacitor is 3.7, 3.85 and
4.2 µm square at tt, ss and ff (`step_side` of `tree_load`, 3.8 µm in every other bench), for a step
of 40 ± 2 ps at every corner. The model's detector threshold is 0 ps, because every decision that sets the time lies at least half
the step from the threshold. `tests/test_alignment.py` runs the loop's Verilog top in Icarus on
scripted decisions and compares its codes and step request, update by update, with the model, and
two deliberate misalignments in `tests/cases/alignment/` (the model's first update one update
early, and its step one update late) must each make that comparison fail.

The project adds rows of its own: the detector's hysteresis within ±1 ps and static offset within ±3
ps at every corner and each of the three leaf loads, the fine range at least 1.5 of the largest
coarse step in every mismatch sample, every fine step positive, and the largest fine step at most 14
ps. Because the leaf clocks a whole tile, the line sweep must lose or add no rising edge at any of
its code changes, and no high or low phase there may be shorter than 35 % of the mesh period, in the
nominal runs and in every mismatch sample at every corner. The nominal runs carry every kind of
change that the logic makes, and also step every coarse code down bare at m = 34, a change that the
logic no longer makes, because a restart walks down through fine steps and handovers. The mismatch
samples carry the upward coarse steps and the fine steps, and at ss also the restart walk from
(6, 18), the lock code at ff, to (0, 1). The handover bench's rows allow no period, high or low
phase to move by more than 20 ps beyond the change's own amount at a handover or the search's end,
and a dither step no more than its own code step, with no edge lost or added and no phase under
35 % of the period, at tt, ss and ff. In the dithered `loop` run at tt, ss and ff no edge at the
clock buffer output may be lost or added (`loop_edges`), and every pulse's duty must lie within 44 to 56 %
(`loop_pulse_duty_low` and `loop_pulse_duty_high`). The logic's reset test must see `line_clear`
high in reset and low from the second clock edge after the release.

Four planted faults of `hibskew` are listed as `[[fault]]` entries, each a patch under
`tests/faults/` that signoff applies to a copy: a downward handover threshold off by one in the
logic (the `logic` bench must fail), minimum-size first inverters in the detector's input stages
(the detector's offset sigma must exceed 5 ps), select pins 5 and 7 of the coarse line swapped in its
port list (the model's lock time must fail), and the coarse select bus declared in reverse order.
The last one turns every edge at cell 0, so the line probe stops each bench that holds the coarse
line, which signoff does not count as a catch, and it stands in `signoff/pending` as a miss. A fifth,
in `signoff/fine_line.toml`, wires the nmos enable of fine cell 8 to the latch of cell 4 in the
layout script, and LVS must fail.

Each bench's CPU in the whole run of commit `79e12a7` (2026-12-25, fresh clone, empty HOME, nothing
else running), from its run folders (`make runtimes`, which reads ngspice's own CPU figures, one
thread a run; a bench's Python is not counted):

| Bench | Runs | CPU a run | CPU in all | Started |
|---|---|---|---|---|
| `loop` | 3 | 35.7 to 39.4 min with its sweep | 113 min | first |
| `agreement` | 3 | 15.4 to 22.7 min with its settled sweep | 57 min | first |
| `line` | 3 nominal, 30 samples | 25.9 to 26.5 min nominal, 7.0 to 7.7 min a sample at tt, 8.0 to 8.3 min at ff, 10.2 to 10.9 min at ss with the restart walk from (6, 18) | 339 min | first |
| `handover` | 3, one at a time in `signoff/handover.toml` | 26.4 to 28.4 min | 81 min | first |
| `ripple` | 3 | 7.5 to 9.3 min | 25 min | after 70 min |
| `model` | 3 | 4.4 to 5.0 min | 14 min | after 78 min |
| `detector` | 9 nominal ramps, 30 samples | 0.5 to 0.9 min | 28 min | after 78 min |
| `flow`, `logic` | 1 each | not printed | | after 70 and 85 min |

The whole `.ci/run` took 96 minutes (5773 s) on this 8-core machine, with `fine_line` and
`handover` beside the rows of `hibskew`, and ended in SIGNOFF OPEN for `hibskew` and `handover`,
open only on rows and the fault of the pending list, and SIGNOFF PASS for `fine_line`. signoff gives
5188 s for the rows of `hibskew`, 5625 s for those of `handover` and 527 s for the faults of
`hibskew`, which run after its rows. The rows' ngspice runs count 656 CPU-minutes, against the
architecture's table of about 500. The run is within the CI's 7200 s but over the budget's 75
minutes, and stands in `signoff/pending` (`ci_wall_time`). The decks of commit `4a6dd91`, with both
restart walks and the search in every ss sample, took 111 minutes here, and the CI's own run of them
(commit `3f3ace3`) did not finish within 7200 s on its host. The longest ngspice run, a loop transistor run at ff, took 39.4
CPU-minutes with its sweep, under the 40 allowed. The queued handover runs' folders are written
when signoff queues them, so `make runtimes` gives the ss and ff handover runs an early start.

The plots in `doc/` are drawn by `make plots` (Matplotlib). `doc/tuning.png` and
`doc/lock_transient.png` were last drawn from earlier runs (the tuning curves from the `line` runs
of commit `ce7d92f`, the lock transient from the whole transistor loop on the fine line's first
sizing) and were not redrawn from the run of `7a91e66`. `make plots` now draws the lock transient
from the `loop` bench's own run.
