Kit cell delay at a corner, against which the logic flow's Liberty corners are chosen

* A chain of the kit cells that the logic's slowest paths use: a clock buffer stage, then
* buffers and inverters into a flip-flop-sized load. Run it at the specification's ss and ff
* corners and at the supply and temperature of the kit's nearest Liberty files, and compare
* chain_delay_ps: the Liberty corner is pessimistic for setup where its chain is slower, and
* for hold where its chain is faster.
.param tper=4n
.param max_step=15p
* a fifth of the common step limit, as in the other kit-cell benches, for the 100 ps edges
.csparam max_step_now={max_step/5}

Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 0.5n 100p 100p {tper/2-100p} {tper})

* Input slew from a kit inverter
Xd0 in 0 0 vdd vdd n0 sky130_fd_sc_hd__inv_1
Xc1 n0 0 0 vdd vdd n1 sky130_fd_sc_hd__clkbuf_4
Xb2 n1 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_2
Xi3 n2 0 0 vdd vdd n3 sky130_fd_sc_hd__inv_1
Xb4 n3 0 0 vdd vdd n4 sky130_fd_sc_hd__buf_1
Xi5 n4 0 0 vdd vdd n5 sky130_fd_sc_hd__inv_2
Xb6 n5 0 0 vdd vdd n6 sky130_fd_sc_hd__buf_1
* each stage loaded with about three minimum gates and a short wire
C0 n0 0 2f
C1 n1 0 8f
C2 n2 0 6f
C3 n3 0 6f
C4 n4 0 6f
C5 n5 0 6f
C6 n6 0 6f

.control
set num_threads=1
tran 1p 8n 0 $&max_step_now
let vmid = v(vdd)[0] / 2
set vmid = $&vmid
meas tran rise_s trig v(n0) val=$vmid rise=2 targ v(n6) val=$vmid rise=2
meas tran fall_s trig v(n0) val=$vmid fall=2 targ v(n6) val=$vmid fall=2
let chain_delay_ps = (rise_s + fall_s) / 2 * 1e12
print chain_delay_ps
.endc
.end
