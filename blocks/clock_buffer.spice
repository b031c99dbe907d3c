* hibskew clock buffer

.subckt clock_buffer in out vddl vss

* first inverter
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ larger input stage gains nothing, the delay is at its floor with this fanout
XMP1 mid in vddl vddl sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2x nmos width, rise equals fall
Cmid mid vss 1f

* output inverter
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ fanout of about 1.5 into the tree root and its wire, the stage delays balance
XMP2 out mid vddl vddl sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends clock_buffer
