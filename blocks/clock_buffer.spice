* hibskew clock buffer

.subckt clock_buffer in out vddl vss

* first inverter
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ small input stage, a light load on the fine line's last stage
XMP1 mid in vddl vddl sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ 3x nmos width puts the threshold at mid-supply at tt, so the slow input edges at m = 34 keep their duty
Cmid mid vss 1f

* output inverter
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ drives the tree root within a 50 ps slew at ss
XMP2 out mid vddl vddl sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98  $ 3x nmos width, rise and fall balanced
.ends clock_buffer
