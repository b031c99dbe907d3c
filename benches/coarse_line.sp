Coarse line delay per code, duty and power

.param max_step=15p
.param tper=1.25n
.option klu
.param twin={4*tper}
.param tfirst={8*tper}

* supplies, coarse line through 2 ohm with its decoupling
Vline vsup 0 {vddl}
Rline vsup vline 2
Xdecap vline 0 line_decap
Vnext vnext 0 {vddl}
Vlogic vlogic 0 {vdd}
Vtree vtree 0 {vdd}

* mesh clock, 800 MHz with 50 ps edges, through a kit buffer
Vmesh mesh 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
Xmesh mesh 0 0 vlogic vlogic in sky130_fd_sc_hd__buf_4
Cin in 0 3f

* coarse code from kit buffers, C up from 0 to 15, one step a window of four cycles
Vcode0 code0 0 pulse(0 {vdd} {tfirst+0*twin+0.37*tper} 50p 50p 1 2)
Xsel0 code0 0 0 vlogic vlogic sel0 sky130_fd_sc_hd__buf_1
Vcode1 code1 0 pulse(0 {vdd} {tfirst+1*twin+0.37*tper} 50p 50p 1 2)
Xsel1 code1 0 0 vlogic vlogic sel1 sky130_fd_sc_hd__buf_1
Vcode2 code2 0 pulse(0 {vdd} {tfirst+2*twin+0.37*tper} 50p 50p 1 2)
Xsel2 code2 0 0 vlogic vlogic sel2 sky130_fd_sc_hd__buf_1
Vcode3 code3 0 pulse(0 {vdd} {tfirst+3*twin+0.37*tper} 50p 50p 1 2)
Xsel3 code3 0 0 vlogic vlogic sel3 sky130_fd_sc_hd__buf_1
Vcode4 code4 0 pulse(0 {vdd} {tfirst+4*twin+0.37*tper} 50p 50p 1 2)
Xsel4 code4 0 0 vlogic vlogic sel4 sky130_fd_sc_hd__buf_1
Vcode5 code5 0 pulse(0 {vdd} {tfirst+5*twin+0.37*tper} 50p 50p 1 2)
Xsel5 code5 0 0 vlogic vlogic sel5 sky130_fd_sc_hd__buf_1
Vcode6 code6 0 pulse(0 {vdd} {tfirst+6*twin+0.37*tper} 50p 50p 1 2)
Xsel6 code6 0 0 vlogic vlogic sel6 sky130_fd_sc_hd__buf_1
Vcode7 code7 0 pulse(0 {vdd} {tfirst+7*twin+0.37*tper} 50p 50p 1 2)
Xsel7 code7 0 0 vlogic vlogic sel7 sky130_fd_sc_hd__buf_1
Vcode8 code8 0 pulse(0 {vdd} {tfirst+8*twin+0.37*tper} 50p 50p 1 2)
Xsel8 code8 0 0 vlogic vlogic sel8 sky130_fd_sc_hd__buf_1
Vcode9 code9 0 pulse(0 {vdd} {tfirst+9*twin+0.37*tper} 50p 50p 1 2)
Xsel9 code9 0 0 vlogic vlogic sel9 sky130_fd_sc_hd__buf_1
Vcode10 code10 0 pulse(0 {vdd} {tfirst+10*twin+0.37*tper} 50p 50p 1 2)
Xsel10 code10 0 0 vlogic vlogic sel10 sky130_fd_sc_hd__buf_1
Vcode11 code11 0 pulse(0 {vdd} {tfirst+11*twin+0.37*tper} 50p 50p 1 2)
Xsel11 code11 0 0 vlogic vlogic sel11 sky130_fd_sc_hd__buf_1
Vcode12 code12 0 pulse(0 {vdd} {tfirst+12*twin+0.37*tper} 50p 50p 1 2)
Xsel12 code12 0 0 vlogic vlogic sel12 sky130_fd_sc_hd__buf_1
Vcode13 code13 0 pulse(0 {vdd} {tfirst+13*twin+0.37*tper} 50p 50p 1 2)
Xsel13 code13 0 0 vlogic vlogic sel13 sky130_fd_sc_hd__buf_1
Vcode14 code14 0 pulse(0 {vdd} {tfirst+14*twin+0.37*tper} 50p 50p 1 2)
Xsel14 code14 0 0 vlogic vlogic sel14 sky130_fd_sc_hd__buf_1
Xsel15 0 0 0 vlogic vlogic sel15 sky130_fd_sc_hd__buf_1

* select clear from the logic's reset, released before the first mesh edge
Vclear clearsrc 0 pwl(0 {vdd} 20p {vdd} 50p 0)
Xclear clearsrc 0 0 vlogic vlogic clr sky130_fd_sc_hd__buf_1
Cclr clr 0 13f

* line under test
Xdut in out sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 clr vline 0 coarse_line
Cout out 0 5f

* fine line at m = 0 as the load, then the clock buffer and the tree
* the 34 high enables share one driver, so it is a buf_8
Xfinehigh vlogic 0 0 vlogic vlogic finehigh sky130_fd_sc_hd__buf_8
Xfinelow 0 0 0 vlogic vlogic finelow sky130_fd_sc_hd__buf_1
* drains of the kit buffers and the enable wires
Cfinehigh finehigh 0 20f
Cfinelow finelow 0 2f
Xfine out fine finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finehigh finelow vnext 0 fine_line
Cfine fine 0 2f
Xbuffer fine leafin vnext 0 clock_buffer
Cleafin leafin 0 5f
Xtree leafin leaf 0 vtree 0 tree_load
Cleaf leaf 0 5f

.tran 10p {tfirst+15*twin+2*tper} 0 {max_step}

.control
set num_threads=1
run

* reference levels and window timing
let period = 1.25n
let window = 4 * period
let first = 10n
let levelin = v(vlogic)[0] / 2
let levelline = v(vsup)[0] / 2
let failures = 0

* delay and duty for each code, measured on the edge entering two cycles into its window
let delay = vector(16)
let duty = vector(16)
let dutytree = vector(16)
let dutyin = vector(16)
let previous = 0
let k = 0
while k < 16
  let start = first + (k - 1) * window
  if k = 0
    let start = first - window
  end
  let td = start + 1.75 * period
  let tin = -1
  let tout = -1
  let tfall = -1
  meas tran tin when v(in)=$&levelin rise=1 td=$&td
  meas tran tout when v(out)=$&levelline rise=1 td=$&tin
  meas tran tfall when v(out)=$&levelline fall=1 td=$&tout
  if tin < 0 | tout < 0 | tfall < 0
    echo "error: code $&k, a crossing is missing"
    let failures = failures + 1
  end

* unwrap the delay past one period, since codes move it by a step at a time
  let raw = tout - tin
  while raw < previous - period / 2
    let raw = raw + period
  end
  let previous = raw
  let delay[k] = raw
  let duty[k] = (tfall - tout) / period

* duty at the tree input as well
  let trise = -1
  let tdrop = -1
  meas tran trise when v(leafin)=$&levelline rise=1 td=$&tout
  meas tran tdrop when v(leafin)=$&levelline fall=1 td=$&trise
  if trise < 0 | tdrop < 0
    echo "error: code $&k, a buffer crossing is missing"
    let failures = failures + 1
  end
  let dutytree[k] = (tdrop - trise) / period

* input duty for reference
  let tinfall = -1
  meas tran tinfall when v(in)=$&levelin fall=1 td=$&tin
  if tinfall < 0
    echo "error: code $&k, the input fall is missing"
    let failures = failures + 1
  end
  let dutyin[k] = (tinfall - tin) / period
  let dutynow = duty[k]
  let treenow = dutytree[k]
  echo "code $&k delay $&raw duty $&dutynow buffer duty $&treenow"
  let k = k + 1
end

* steps between neighbouring codes
let steps = delay[1,15] - delay[0,14]
let stepmin = minimum(steps)
let stepmax = maximum(steps)

* supply power and ripple over the sweep
let tstart = first - window
let tstop = first + 15 * window
let current = 1
let vlow = -1
let vhigh = -1
let vmean = -1
meas tran current avg i(Vline) from=$&tstart to=$&tstop
meas tran vlow min v(vline) from=$&tstart to=$&tstop
meas tran vhigh max v(vline) from=$&tstart to=$&tstop
meas tran vmean avg v(vline) from=$&tstart to=$&tstop
if current > 0 | vlow < 0 | vhigh < 0 | vmean < 0
  echo "error: a supply measure is missing"
  let failures = failures + 1
end

* figures
let delay0 = delay[0] * 1e12
let delay1 = delay[1] * 1e12
let delay7 = delay[7] * 1e12
let delay14 = delay[14] * 1e12
let delay15 = delay[15] * 1e12
let range = (delay[15] - delay[0]) * 1e12
let stepminps = stepmin * 1e12
let stepmaxps = stepmax * 1e12
let dutymin = minimum(duty) * 100
let dutymax = maximum(duty) * 100
let treemin = minimum(dutytree) * 100
let treemax = maximum(dutytree) * 100
let inmin = minimum(dutyin) * 100
let inmax = maximum(dutyin) * 100
let power = -current * v(vsup)[0] * 1e3
let droop = (vmean - vlow) * 1e3
let rise = (vhigh - vmean) * 1e3

* print figures only when every measure succeeded
echo "measure_failures = $&failures"
if failures = 0
  echo "delay0_ps = $&delay0"
  echo "delay1_ps = $&delay1"
  echo "delay7_ps = $&delay7"
  echo "delay14_ps = $&delay14"
  echo "delay15_ps = $&delay15"
  echo "range_ps = $&range"
  echo "step_min_ps = $&stepminps"
  echo "step_max_ps = $&stepmaxps"
  echo "duty_pct = $&dutymin"
  echo "duty_pct = $&dutymax"
  echo "duty_buffer_pct = $&treemin"
  echo "duty_buffer_pct = $&treemax"
  echo "duty_in_pct = $&inmin"
  echo "duty_in_pct = $&inmax"
  echo "power_mw = $&power"
  echo "vddl_droop_mv = $&droop"
  echo "vddl_rise_mv = $&rise"
else
  echo "error: figures withheld, $&failures measures failed"
end
.endc

.end
