* hibskew line decoupling

.subckt line_decap vddl vss

* MIM units in parallel
XC1 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11  $ 11 units of 1.8 pF, so the line's switching moves vddl by under 10 mV through 2 ohm
.ends line_decap
