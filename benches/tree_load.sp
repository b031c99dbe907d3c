tree_load testbench

* supplies
Vtree vtree 0 {vdd}
Vbuffer vbuffer 0 {vddl}

* mesh clock, 60 ps edges
Vclock source 0 PULSE(0 {vddl} 0.2n 60p 60p 565p 1250p)

* clock buffer stand-in
Xn1 mid source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1 mid source vbuffer vbuffer sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cmid mid 0 1f
Xn2 in mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2 in mid vbuffer vbuffer sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cin in 0 2f

* delay step, raised halfway
Vstep step 0 PWL(0 0 10n 0 10.1n {vdd})

* tree, input current sensed
Vsense in tree_in 0
Xdut tree_in leaf step vtree 0 tree_load step_side={step_side}

* detector as the leaf load, on its own supply
Vdetector vdetector 0 {vdd}
Xn3 mesh source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp3 mesh source vdetector vdetector sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cmesh mesh 0 2f
Xdetector mesh leaf vdetector early vdetector 0 detector
Cearly early 0 2f
Cleaf leaf 0 2f

.param max_step=15p
* The agreement bench sizes the step capacitor by corner. Run with --at step_side=4.2 for its ff size.
.param step_side=3.8
* Run at a fifth of the step limit, because the input charge is integrated over one 40 ps edge.
.tran 1p 18.5n 0 {max_step/5}

.control
set num_threads=1
run

* set thresholds and windows
let supply = v(vtree)[0]
let half = supply/2
let low = supply*0.1
let high = supply*0.9
* open windows 100 ps before the sixth and fourteenth clock edges
let t_low = 6.35n
let t_high = 16.35n
let ok = 1

* Every measure starts from a sentinel and is checked, because a failed meas keeps an old value.

* measure delay at step low and high
let d_low = -1
let d_high = -1
meas tran d_low trig v(in) val=$&half rise=1 td=$&t_low targ v(leaf) val=$&half rise=1 td=$&t_low
meas tran d_high trig v(in) val=$&half rise=1 td=$&t_high targ v(leaf) val=$&half rise=1 td=$&t_high
if d_low > 0
  let delay_ps = d_low*1e12
  echo "delay_ps = $&delay_ps"
else
  echo "error: delay_ps measure failed"
  let ok = 0
end
if d_high > 0
  let delay_step_ps = d_high*1e12
  echo "delay_step_ps = $&delay_step_ps"
else
  echo "error: delay_step_ps measure failed"
  let ok = 0
end
if d_low > 0 & d_high > 0
  let step_ps = (d_high - d_low)*1e12
  echo "step_ps = $&step_ps"
end

* measure leaf slew, 10 to 90 percent rise
let rise = -1
meas tran rise trig v(leaf) val=$&low rise=1 td=$&t_low targ v(leaf) val=$&high rise=1 td=$&t_low
if rise > 0
  let slew_ps = rise*1e12
  echo "slew_ps = $&slew_ps"
else
  echo "error: slew_ps measure failed"
  let ok = 0
end

* measure input slew, 10 to 90 percent rise
let in_rise = -1
meas tran in_rise trig v(in) val=$&low rise=1 td=$&t_low targ v(in) val=$&high rise=1 td=$&t_low
if in_rise > 0
  let input_slew_ps = in_rise*1e12
  echo "input_slew_ps = $&input_slew_ps"
else
  echo "error: input_slew_ps measure failed"
  let ok = 0
end

* measure leaf duty cycle
let t_rise = -1
let t_fall = -1
let t_next = -1
meas tran t_rise when v(leaf)=$&half rise=1 td=$&t_low
if t_rise > 0
  meas tran t_fall when v(leaf)=$&half fall=1 td=$&t_rise
  meas tran t_next when v(leaf)=$&half rise=2 td=$&t_low
end
if t_rise > 0 & t_fall > t_rise & t_next > t_fall
  let duty_pct = 100*(t_fall - t_rise)/(t_next - t_rise)
  echo "duty_pct = $&duty_pct"
else
  echo "error: duty_pct measure failed"
  let ok = 0
end

* measure tree supply power over four cycles at step low
let current = 1
meas tran current avg i(vtree) from=2.7n to=7.7n
if current < 0
  let power_mw = -current*supply*1e3
  echo "power_mw = $&power_mw"
else
  echo "error: power_mw measure failed"
  let ok = 0
end

* measure input capacitance from the charge of one rising edge
let charge = -1
meas tran charge integ i(vsense) from=6.4n to=7.0n
if charge > 0
  let input_cap_ff = charge/supply*1e15
  echo "input_cap_ff = $&input_cap_ff"
else
  echo "error: input_cap_ff measure failed"
  let ok = 0
end

* measure the inverters' share of the rising leaf edge
let gate1 = -1
let gate2 = -1
let gate3 = -1
let gate4 = -1
meas tran gate1 trig v(in) val=$&half rise=1 td=$&t_low targ v(xdut.root) val=$&half fall=1 td=$&t_low
meas tran gate2 trig v(xdut.trunk) val=$&half fall=1 td=$&t_low targ v(xdut.spine) val=$&half rise=1 td=$&t_low
meas tran gate3 trig v(xdut.branch0) val=$&half rise=1 td=$&t_low targ v(xdut.twig0) val=$&half fall=1 td=$&t_low
meas tran gate4 trig v(xdut.end0) val=$&half fall=1 td=$&t_low targ v(leaf) val=$&half rise=1 td=$&t_low
if gate1 > 0 & gate2 > 0 & gate3 > 0 & gate4 > 0 & d_low > 0
  let gate_share_pct = 100*(gate1 + gate2 + gate3 + gate4)/d_low
  echo "gate_share_pct = $&gate_share_pct"
else
  echo "error: gate_share_pct measure failed"
  let ok = 0
end

* fail the run on any missing figure
if ok = 0
  quit 1
end
.endc

.end
