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

RESULTS

## Blocks

| Block | Ports | Supply | Content |
|---|---|---|---|
| `detector` | `mesh leaf hold early vdd vss` | vdd | Each port through a fast first inverter with a low threshold and a second inverter into a NAND race latch whose reset pmos restore both nodes within the low phase, a sampler clocked by a delayed mesh, a retiming flip-flop and a holding flip-flop that loads when `hold` is high |
| `coarse_line` | `in out sel0..sel15 vddl vss` | vddl | 16 NAND-steered cells, each select registered by the edge passing the cell before, the third cell tapered to even out the steps |
| `fine_line` | `in out en0..en34 vddl vss` | vddl | Four inverting stages, each driven by a base tri-state inverter and its share of 35 graded tri-state cells, pull-up and pull-down balanced stage by stage, enables held in static latches strobed from the line input |
| `clock_buffer` | `in out vddl vss` | vddl | Two inverters into the tree input, the first with its threshold at mid-supply |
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
| `make check` | Builds the logic, runs the tests, then `signoff run` on every configuration in `signoff/` (what CI runs) |
| `make lock` | Runs the `loop` bench (settling and reference runs) at the typical corner |
| `make lock-corners` | Runs the whole 60-update transistor loop at tt, ss and ff and records it in `doc/lock_corners.rst` (outside CI) |
| `make converge` | Reruns each transient bench at tt at half the step limit and records the differences in `doc/convergence.rst` (outside CI) |
| `make line` | Runs the line bench at the typical corner |
| `make plots` | Redraws the plots in `doc/` from the last runs |

`signoff sim signoff/hibskew.toml BENCH --corner tt --samples 0` runs one bench at one corner
while you work. Its output lands in `build/signoff/`. `--at max_step=7.5p` reruns a bench at half
the step limit.

## Verification

`signoff/hibskew.toml` (kind models) includes the locked limits in `signoff/hibskew.limits.toml`,
adds the project's own rows and defines the benches. `signoff/fine_line.toml` (kind analog) holds
the fine line alone and waits for its layout.

Every transient bench runs trap with KLU at a step limit of 15 ps, set by the `max_step`
parameter. At half the step the line and ripple figures agree within 1 ps on steps and jitter, 0.2
points on duty and 1 % on absolute delays, and the line's absolute delays at 15 ps run 0.25 to 1 %
long (`doc/convergence.rst`, from `make converge` at tt). The detector's switching points moved by
0.13 ps and the fine bench's steps by at most 0.7 ps at half the step, in runs made by hand.

| Bench | Kind | What it measures |
|---|---|---|
| `line` | command, `benches/line.py` | Every coarse code at m = 0 and every fine code at C = 15 in one transient, two periods a code, each code pin changed for its own register after a short probe of the coarse line; the delay range, fine range over the largest coarse step, smallest and largest fine step, duty cycle at every code and the lock multiple. A mismatch sample runs a lean deck with kit-cell loads in place of the tree stand-in and the detector |
| `detector` | deck, `benches/detector.sp` | The skew ramped up and then down in one transient with the loop's own mesh and leaf edges (generated by `benches/detector_ramp.py`), both switching points, hysteresis and offset |
| `loop` | command, `benches/loop.py` | The specification's two-run form, from one sweep of its own: a settling run of 120 updates with a behavioural line and divider in the co-simulation and the transistor detector and tree, then a reference run of the whole loop on transistors started in lock with the dither off, through the tree's step, and the model through the same step |
| `logic` | command, `benches/logic.sh` | cocotb testbench that closes the logic around the model, and the Icarus reset test |
| `model` | command, `benches/model.py` | The corner's delay tables from a transistor sweep, then the model's worst lock time from reset over 16 tree phases and the tracking bandwidth on the largest cell |
| `ripple` | command, `benches/ripple.py` | Line and buffer delay at the locked codes over one period of 20 mV peak at 10 MHz on vddl, peak to peak |
| `flow` | command, `flow/run.sh` | The logic through the stock OpenROAD flow for sky130hd, slack at the slow and fast corners with a 5 % derate, violations and power |
| `coarse`, `fine`, `buffer`, `tree`, `divider` | deck | Block benches used while designing |

The `loop` bench's settling run places every tree-input edge at the mesh edge plus the swept delay
of the codes that each line would have registered, so the behavioural line adds no bridge jitter.
It judges lock with the traced window verdicts, and it fails a run whose windows fail after lock
while `locked` still reads high. The reference run must show eight leaf edges an update and a
correction of the right sign. Its acquisition gains are the pair whose model correction lies
nearest 10 updates, and the model is given the tree step measured open-loop at the corner and a
detector offset of minus the settling run's phase error. The time to correct is the time from the
step until the leaf skew, averaged over the eight mesh edges of an update, first falls below half
the step. `loop.locked` is 1 only when both runs pass.

The project adds rows of its own: the detector's hysteresis within ±1 ps and static offset within
±3 ps at every corner, the fine range at least 1.5 of the largest coarse step in every mismatch
sample, every fine step positive, and the largest fine step at most 14 ps.

Three planted faults are listed as `[[fault]]` entries, each a patch under `tests/faults/` that
signoff applies to a copy: a downward handover threshold off by one in the logic (the `logic` bench
must fail), minimum-size first inverters in the detector's input stages (the detector's offset
sigma must exceed 5 ps), and a coarse select bus declared in reverse order (the model's lock time
must fail). The layout fault waits for the drawn fine line.

RUNTIMES
