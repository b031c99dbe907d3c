Clock buffer delay, slew, duty and power into the tree

.param max_step=15p
.param tper=1.25n
.option klu

* supplies, buffer on its own source for the power figure
Vbuffer vbuffer 0 {vddl}
Vdrive vdrive 0 {vddl}
Vtree vtree 0 {vdd}

* 800 MHz clock with 50 ps edges, through a kit buffer standing in for the fine line's last stage
Vclock source 0 pulse(0 {vddl} 0 50p 50p {tper/2-50p} {tper})
Xdrive source 0 0 vdrive vdrive in sky130_fd_sc_hd__clkbuf_2
Cin in 0 2f

* buffer under test
Xdut in out vbuffer 0 clock_buffer
Cout out 0 3f

* tree as the load, step off, leaf into a kit inverter
Xtree out leaf 0 vtree 0 tree_load
Cleaf leaf 0 2f
Xleaf leaf 0 0 vtree vtree leafb sky130_fd_sc_hd__inv_1
Cleafb leafb 0 1f

* Run at a fifth of the step limit, because the output slew is read between crossings 36 ps apart.
.tran 1p {10*tper} 0 {max_step/5}

.control
set num_threads=1
run

* levels and the measured cycle
let period = 1.25n
let vhalf = v(vbuffer)[0] / 2
let vlow = v(vbuffer)[0] * 0.1
let vhigh = v(vbuffer)[0] * 0.9
let td = 6 * period - period / 4
let failures = 0

* delay of both edges
let tin = -1
let tout = -1
let tinf = -1
let toutf = -1
meas tran tin when v(in)=$&vhalf rise=1 td=$&td
meas tran tout when v(out)=$&vhalf rise=1 td=$&tin
meas tran tinf when v(in)=$&vhalf fall=1 td=$&tin
meas tran toutf when v(out)=$&vhalf fall=1 td=$&tinf
if tin < 0 | tout < 0 | tinf < 0 | toutf < 0
  echo "error: a delay crossing is missing"
  let failures = failures + 1
end

* output slew, 10 to 90 percent, both edges
let r10 = -1
let r90 = -1
let f90 = -1
let f10 = -1
meas tran r10 when v(out)=$&vlow rise=1 td=$&tin
meas tran r90 when v(out)=$&vhigh rise=1 td=$&r10
meas tran f90 when v(out)=$&vhigh fall=1 td=$&tinf
meas tran f10 when v(out)=$&vlow fall=1 td=$&f90
if r10 < 0 | r90 < 0 | f90 < 0 | f10 < 0
  echo "error: a slew crossing is missing"
  let failures = failures + 1
end

* duty over the next output period
let tnext = -1
meas tran tnext when v(out)=$&vhalf rise=1 td=$&toutf
if tnext < 0
  echo "error: the next output edge is missing"
  let failures = failures + 1
end

* supply power over four whole cycles
let tstart = 5 * period
let tstop = 9 * period
let current = 1
meas tran current avg i(Vbuffer) from=$&tstart to=$&tstop
if current > 0
  echo "error: the supply current is missing"
  let failures = failures + 1
end

* figures
let rise = (tout - tin) * 1e12
let fall = (toutf - tinf) * 1e12
let delay = rise
if fall > rise
  let delay = fall
end
let slewrise = (r90 - r10) * 1e12
let slewfall = (f10 - f90) * 1e12
let slew = slewrise
if slewfall > slewrise
  let slew = slewfall
end
let duty = (toutf - tout) / (tnext - tout) * 100
let dutyin = (tinf - tin) / period * 100
let power = -current * v(vbuffer)[0] * 1e3

* print figures only when every measure succeeded
echo "measure_failures = $&failures"
if failures = 0
  echo "delay_rise_ps = $&rise"
  echo "delay_fall_ps = $&fall"
  echo "delay_ps = $&delay"
  echo "slew_rise_ps = $&slewrise"
  echo "slew_fall_ps = $&slewfall"
  echo "slew_ps = $&slew"
  echo "duty_in_pct = $&dutyin"
  echo "duty_pct = $&duty"
  echo "power_mw = $&power"
else
  echo "error: figures withheld, $&failures measures failed"
end
.endc

.end
