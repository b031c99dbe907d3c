Detector skew ramp bench

.param max_step=15p
.param leaf_shift=0
.param calibrating=1
.param leaf_load=0

* mesh node, leaf and hold sources of the skew ramp
.include benches/detector_ramp.inc
.param stop={calibrating * 3.2n + (1 - calibrating) * ramp_stop}

* supplies
Vvdd vdd 0 {vdd}
Vline vddl 0 {vddl}
Vmeshsupply vmesh 0 {vdd}
Vdet vdet 0 {vdd}

* leaf through the clock buffer and the tree stand-in
Xleafdriver leaf_source 0 0 vddl vddl tree_drive sky130_fd_sc_hd__clkbuf_1
Cdrain_leafdriver tree_drive 0 1f
Cwire_leafdriver tree_drive 0 3f
Xbuffer tree_drive tree_in vddl 0 clock_buffer
Xstepdriver vdd 0 0 vdd vdd step sky130_fd_sc_hd__inv_1
Cdrain_stepdriver step 0 1f
Cwire_stepdriver step 0 2f
Xtree tree_in leaf step vdd 0 tree_load

* clock pins of a leaf net slower than the stand-in
Cleafload leaf 0 {leaf_load}

* detector, early loaded by the logic's input buffer
Xdut mesh leaf hold early vdet 0 detector
Cearly early 0 2f
Xearlyload early 0 0 vdd vdd early_load sky130_fd_sc_hd__buf_1
Cdrain_earlyload early_load 0 1f
Cwire_earlyload early_load 0 2f

.option klu
.tran 2p {stop} 0 {max_step}

.control
set num_threads=1

* Measure the leaf path against the mesh path with the source edges aligned
run
let vmid = v(vdd)[0] / 2
let mesh_source_edge = -1
let mesh_edge = -1
let leaf_source_edge = -1
let leaf_edge = -1
meas tran mesh_source_edge when v(mesh_source)=vmid rise=2
meas tran mesh_edge when v(mesh)=vmid rise=2
meas tran leaf_source_edge when v(leaf_source)=vmid rise=2
meas tran leaf_edge when v(leaf)=vmid rise=2
if mesh_source_edge < 0 | mesh_edge < 0 | leaf_source_edge < 0 | leaf_edge < 0
  echo error: an edge of the path measurement is missing
  quit 1
end
let path = (leaf_edge - leaf_source_edge) - (mesh_edge - mesh_source_edge)
let shift = 1.25e-9 * ceil(path / 1.25e-9) - path
let leaf_path_ps = path * 1e12
echo leaf_path_ps = $&leaf_path_ps

* Delay the leaf source so that the ramp centres on the mesh edges
alterparam leaf_shift = $&shift
alterparam calibrating = 0
reset
run
wrdata ramp.txt v(mesh) v(leaf) v(early)
let idet = 1
meas tran idet avg i(vdet) from=5n to=95n
if idet > 0
  echo error: detector supply current missing
  quit 1
end
let power_mw = -idet * v(vdet)[0] * 1e3
echo power_mw = $&power_mw
rusage time
.endc

.end
