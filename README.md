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
the reason for each size beside the device. The logic is synthesisable SystemVerilog under `rtl/`,
the loop model and the measurements are Python under `hibskew/`, and the benches are under
`benches/`.

## Results

Every figure is from the schematic (no block is drawn yet) or from the model, as the table says.
A figure that is not listed has not been measured yet, and its row stands in `signoff/pending`.

Figures from the schematic and the model come from one whole `signoff run` of this configuration on
a fresh clone (`.ci/run`, 2026-12-20), except the ripple figures, which come from the same run with
one ripple period at tt and ss and from a `signoff sim` run with two periods at ff, and the model
figures at ss, which come from a `signoff sim` run after the sweep's end was moved. The flow figures
come from one run of `flow/run.sh` on the same RTL and constraints. The `model` bench runs the model
on the delay tables that the same run measured on transistors at that corner.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Delay range (`delay_range`) | at least 1.35 ns | 2.12 ns | 2.78 ns | 1.66 ns | schematic, `line` |
| Fine over coarse, with mismatch (`fine_over_coarse`) | at least 1.2 | 1.33 (worst of 10 samples) | 1.32 (worst of 10 samples) | 1.37 (worst of 10 samples) | schematic, `line` |
| Duty cycle at the swept codes, with mismatch (`duty_cycle`) | 44 to 56 % | 49.1 to 57.2 % (missed) | 47.3 to 60.4 % (missed) | 49.3 to 54.5 % | schematic, `line`, nominal and 10 samples |
| Ripple jitter, 20 mV at 10 MHz (`ripple_jitter`) | at most 40 ps | 28.2 ps (one period) | 18.9 ps (one period) | 39.3 ps | schematic, `ripple` |
| Detector offset sigma (`detector_offset_sigma`) | at most 5 ps | 0.57 ps | 0.77 ps | 0.43 ps | schematic, `detector`, 10 samples |
| Lock on transistors (`lock_typical`, `lock_corners`) | locked | locked from update 42 | not locked by update 60 (missed) | locked from update 42 | schematic, `loop` |
| Static phase error, dither on (`loop_phase_error`) | ±15 ps | −2.8 ps | −1.3 ps | +0.9 ps | schematic, `loop` |
| Power without the tree (`power_loop`) | at most 8 mW with the logic | 1.95 mW | 1.54 mW | 2.40 mW | schematic, `loop` |
| Lock time from reset (`lock_time`) | at most 10 us | 0.76 us | 2.06 us | 1.13 us | model on transistor tables, `model` |
| Tracking bandwidth (`tracking_bandwidth`) | below 1 MHz | 0.236 MHz | 0.265 MHz | 0.154 MHz | model on transistor tables, `model` |
| Logic bench failures, unknowns after reset | 0, 0 | 0, 0 | | | RTL, `logic` |
| Logic flow: slow and fast slack, violations | no negative slack, 0 | +0.004 ns, +0.146 ns, 0 | | | routed netlist, `flow` |
| Logic power at 100 MHz (`power_logic`) | at most 8 mW with the loop | 2.46 mW | | | routed netlist, vectorless (10 % toggle), `flow` |
| Model against transistors, 40 ps step (`model_agreement`) | within 20 % | not measured | | | bench not built |
| Random jitter, stretch (`random_jitter`) | at most 0.8 ps rms | not estimated | | | bench not built |

The closed loop locks at tt from update 42 and at ff from update 42, and holds lock to update
60. At ss it is still in acquisition at update 60, although its mean skew over updates 29 to 60 is
-1.3 ps, because the detector's decisions trail the skew by several updates there (see
`doc/failures.rst`).

The shortest line and buffer delay is 281 ps at tt, 361 ps at ss and 203 ps at ff, and the tree
stand-in takes 503, 724 and 357 ps, so every corner locks one period out (`lock_multiple = 1`). A
line run takes 9 to 12 minutes of CPU and the closed loop about 33 minutes at tt and 57 at ff,
against budgets of 1.5 and 12 minutes. Both are recorded in `doc/failures.rst`.

## Blocks

| Block | Ports | Supply | Content |
|---|---|---|---|
| `detector` | `mesh leaf hold early vdd vss` | vdd | Symmetric NAND race latch fed directly by mesh and leaf, a sampler clocked by a delayed mesh, a retiming flip-flop and a holding flip-flop that loads when `hold` is high |
| `coarse_line` | `in out sel0..sel15 vddl vss` | vddl | 16 NAND-steered cells, each select registered by the edge passing the cell before |
| `fine_line` | `in out en0..en34 vddl vss` | vddl | Four inverting stages, each driven by a base tri-state inverter and its share of 35 tri-state cells, enables held in static latches strobed from the line input |
| `clock_buffer` | `in out vddl vss` | vddl | Two inverters into the tree input |
| `divider` | `mesh clk100 hold vdd vss` | vdd | Synchronous divide-by-8 of static master-slave flip-flops, `hold` decoded from state 6 |
| `tree_load` | `in leaf step vdd vss` | vdd | Clock-tree stand-in of kit inverters, `res_high_po` and `cap_mim_m3_1`, 0.5 ns at tt, with a switched MIM load on `step` |
| `line_decap` | `vddl vss` | vddl | About 20 pF of `cap_mim_m3_1` |

The detector holds its decision for one update. The holding flip-flop loads at the mesh edge that
ends divider state 6 (state 0 starts with the clk100 rising edge), so `early` changes about 6.9 mesh
cycles after a clk100 rising edge and stays put across the next one. The logic samples it on clk100
without a synchroniser, and the flow constrains the path (`flow/constraints.sdc`). The held decision
comes from the fifth mesh edge of the update, whose leaf edge was launched with the codes that the
lines registered at the third, so the codes must reach the lines within 3 ns of clk100. This adds
the `hold` port to the detector and the divider.

The logic is described in `doc/logic.rst`.

## Using the project

You need the tools of a `chip` machine: ngspice 45 with its XSPICE code models (`d_cosim` and
Icarus's `ivlng`), Icarus Verilog, Yosys with `read_slang`, OpenROAD-flow-scripts in `$FLOW_HOME`,
the SKY130 PDK in `$PDK_ROOT`, Python 3 with NumPy, pytest and cocotb, and the sign-off command
`signoff`. The project's sign-off is `signoff`: only a run that ends in SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make lock` | Runs the closed transistor loop at the typical corner and prints its result |
| `make check` | Builds the logic, runs the tests, then `signoff run` on every configuration in `signoff/` (what CI runs) |
| `make line` | Runs the line bench at the typical corner |
| `make plots` | Redraws the plots in `doc/` from the last runs |

`signoff sim signoff/hibskew.toml BENCH --corner tt --samples 0` runs one bench at one corner
while you work. Its output lands in `build/signoff/`.

## Verification

`signoff/hibskew.toml` (kind models) includes the locked limits in `signoff/hibskew.limits.toml`
and defines the benches.

| Bench | Kind | What it measures |
|---|---|---|
| `line` | command, `benches/line.py` | Line delay in one swept transient at every coarse code (m = 0), the far corner and every fine code (C = 1), with every other fine code in a mismatch sample; the delay range, fine range over the largest coarse step, duty cycle at each swept code, lock multiple |
| `detector` | deck | Detector offset by bisection of the leaf skew |
| `loop` | command, `benches/loop.py` | Closed loop on transistors with the logic co-simulated through `d_cosim`, 60 updates from preset codes two cells below lock |
| `logic` | command, `benches/logic.sh` | cocotb testbench that closes the logic around the model, and the Icarus reset test |
| `model` | command, `benches/model.py` | The corner's delay tables from a transistor line sweep, then the model's lock time from reset and tracking bandwidth |
| `ripple` | command, `benches/ripple.py` | Line and buffer delay at the locked codes with 20 mV peak at 10 MHz on vddl, peak-to-peak |
| `flow` | command, `flow/run.sh` | The logic through the stock OpenROAD flow for sky130hd, slack at the slow and fast corners with a 5 % derate, violations and power |
| `coarse`, `fine`, `buffer`, `tree`, `divider` | deck | Block benches used while designing |

Three planted faults are listed as `[[fault]]` entries, each a patch under `tests/faults/` that
signoff applies to a copy: a downward handover threshold off by one in the logic (the `logic` bench
must fail), minimum-size input devices in the detector's race latch (the detector's offset sigma
must exceed 5 ps), and a coarse select bus declared in reverse order (the model's lock time must
fail). The layout fault waits for the drawn fine line.

Each run's wall time in the whole run on this 8-core machine with every core busy: `line` about 12
minutes nominal and 9 minutes for a mismatch sample (33 runs), `model` 4 to 8 minutes, `ripple`
about 9 to 14 minutes with one ripple period (two are about half as long again), `detector` about
20 s (33 runs), `logic` 12 s, `flow` about 15 minutes on two cores, and `loop` 25 minutes at ss,
34 at tt and 57 at ff. signoff starts the runs in the order of the specification's rows, so the
loop starts after the line, and the whole run takes about 110 minutes.

The `loop` bench first sweeps the line open-loop to find the lock codes, then builds the logic with
those preset codes into `loop.vvp` and runs the whole deck. The leaf skew of every mesh cycle is
taken from the waveforms by `hibskew.skew`.
