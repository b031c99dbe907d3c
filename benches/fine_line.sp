Fine line delay, steps and duty per code

.param max_step=15p
.param tper=1.25n
.param tstart=1n
.param tcode={tstart+2*tper}
.param tseg={2*tper}
.option klu

* blocks beside the line
.include $ROOT/blocks/clock_buffer.spice
.include $ROOT/blocks/line_decap.spice

* supplies, line through 2 ohm, drivers on their own source
Vline vsup 0 {vddl}
Rline vsup vline 2
Xdecap vline 0 line_decap
Vdrv vdrv 0 {vddl}
Vlogic vlogic 0 {vdd}

* 800 MHz source with 50 ps edges
Vclk src 0 pulse(0 {vddl} {tstart} 50p 50p {tper/2-50p} {tper})

* inverter and NAND standing in for the coarse line's turn and return gates
XMN1 drv src 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 drv src vdrv vdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 in drv nand 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN3 nand vdrv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 in drv vdrv vdrv sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
XMP3 in vdrv vdrv vdrv sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
Cdrv drv 0 2f
Cnand nand 0 0.5f
Cin in 0 3f

* fine code from kit buffers, m from -1 up to 34, one step a segment of two periods
Vcode0 code0 0 pwl(0 {vdd} {tcode+35*tseg-0.3*tper} {vdd} {tcode+35*tseg-0.3*tper+50p} 0)
Vcode1 code1 0 pwl(0 {vdd} {tcode+34*tseg-0.3*tper} {vdd} {tcode+34*tseg-0.3*tper+50p} 0)
Vcode2 code2 0 pwl(0 {vdd} {tcode+33*tseg-0.3*tper} {vdd} {tcode+33*tseg-0.3*tper+50p} 0)
Vcode3 code3 0 pwl(0 {vdd} {tcode+32*tseg-0.3*tper} {vdd} {tcode+32*tseg-0.3*tper+50p} 0)
Vcode4 code4 0 pwl(0 {vdd} {tcode+31*tseg-0.3*tper} {vdd} {tcode+31*tseg-0.3*tper+50p} 0)
Vcode5 code5 0 pwl(0 {vdd} {tcode+30*tseg-0.3*tper} {vdd} {tcode+30*tseg-0.3*tper+50p} 0)
Vcode6 code6 0 pwl(0 {vdd} {tcode+29*tseg-0.3*tper} {vdd} {tcode+29*tseg-0.3*tper+50p} 0)
Vcode7 code7 0 pwl(0 {vdd} {tcode+28*tseg-0.3*tper} {vdd} {tcode+28*tseg-0.3*tper+50p} 0)
Vcode8 code8 0 pwl(0 {vdd} {tcode+27*tseg-0.3*tper} {vdd} {tcode+27*tseg-0.3*tper+50p} 0)
Vcode9 code9 0 pwl(0 {vdd} {tcode+26*tseg-0.3*tper} {vdd} {tcode+26*tseg-0.3*tper+50p} 0)
Vcode10 code10 0 pwl(0 {vdd} {tcode+25*tseg-0.3*tper} {vdd} {tcode+25*tseg-0.3*tper+50p} 0)
Vcode11 code11 0 pwl(0 {vdd} {tcode+24*tseg-0.3*tper} {vdd} {tcode+24*tseg-0.3*tper+50p} 0)
Vcode12 code12 0 pwl(0 {vdd} {tcode+23*tseg-0.3*tper} {vdd} {tcode+23*tseg-0.3*tper+50p} 0)
Vcode13 code13 0 pwl(0 {vdd} {tcode+22*tseg-0.3*tper} {vdd} {tcode+22*tseg-0.3*tper+50p} 0)
Vcode14 code14 0 pwl(0 {vdd} {tcode+21*tseg-0.3*tper} {vdd} {tcode+21*tseg-0.3*tper+50p} 0)
Vcode15 code15 0 pwl(0 {vdd} {tcode+20*tseg-0.3*tper} {vdd} {tcode+20*tseg-0.3*tper+50p} 0)
Vcode16 code16 0 pwl(0 {vdd} {tcode+19*tseg-0.3*tper} {vdd} {tcode+19*tseg-0.3*tper+50p} 0)
Vcode17 code17 0 pwl(0 {vdd} {tcode+18*tseg-0.3*tper} {vdd} {tcode+18*tseg-0.3*tper+50p} 0)
Vcode18 code18 0 pwl(0 {vdd} {tcode+17*tseg-0.3*tper} {vdd} {tcode+17*tseg-0.3*tper+50p} 0)
Vcode19 code19 0 pwl(0 {vdd} {tcode+16*tseg-0.3*tper} {vdd} {tcode+16*tseg-0.3*tper+50p} 0)
Vcode20 code20 0 pwl(0 {vdd} {tcode+15*tseg-0.3*tper} {vdd} {tcode+15*tseg-0.3*tper+50p} 0)
Vcode21 code21 0 pwl(0 {vdd} {tcode+14*tseg-0.3*tper} {vdd} {tcode+14*tseg-0.3*tper+50p} 0)
Vcode22 code22 0 pwl(0 {vdd} {tcode+13*tseg-0.3*tper} {vdd} {tcode+13*tseg-0.3*tper+50p} 0)
Vcode23 code23 0 pwl(0 {vdd} {tcode+12*tseg-0.3*tper} {vdd} {tcode+12*tseg-0.3*tper+50p} 0)
Vcode24 code24 0 pwl(0 {vdd} {tcode+11*tseg-0.3*tper} {vdd} {tcode+11*tseg-0.3*tper+50p} 0)
Vcode25 code25 0 pwl(0 {vdd} {tcode+10*tseg-0.3*tper} {vdd} {tcode+10*tseg-0.3*tper+50p} 0)
Vcode26 code26 0 pwl(0 {vdd} {tcode+9*tseg-0.3*tper} {vdd} {tcode+9*tseg-0.3*tper+50p} 0)
Vcode27 code27 0 pwl(0 {vdd} {tcode+8*tseg-0.3*tper} {vdd} {tcode+8*tseg-0.3*tper+50p} 0)
Vcode28 code28 0 pwl(0 {vdd} {tcode+7*tseg-0.3*tper} {vdd} {tcode+7*tseg-0.3*tper+50p} 0)
Vcode29 code29 0 pwl(0 {vdd} {tcode+6*tseg-0.3*tper} {vdd} {tcode+6*tseg-0.3*tper+50p} 0)
Vcode30 code30 0 pwl(0 {vdd} {tcode+5*tseg-0.3*tper} {vdd} {tcode+5*tseg-0.3*tper+50p} 0)
Vcode31 code31 0 pwl(0 {vdd} {tcode+4*tseg-0.3*tper} {vdd} {tcode+4*tseg-0.3*tper+50p} 0)
Vcode32 code32 0 pwl(0 {vdd} {tcode+3*tseg-0.3*tper} {vdd} {tcode+3*tseg-0.3*tper+50p} 0)
Vcode33 code33 0 pwl(0 {vdd} {tcode+2*tseg-0.3*tper} {vdd} {tcode+2*tseg-0.3*tper+50p} 0)
Vcode34 code34 0 pwl(0 {vdd} {tcode+1*tseg-0.3*tper} {vdd} {tcode+1*tseg-0.3*tper+50p} 0)
Xbuf0 code0 0 0 vlogic vlogic en0 sky130_fd_sc_hd__buf_1
Xbuf1 code1 0 0 vlogic vlogic en1 sky130_fd_sc_hd__buf_1
Xbuf2 code2 0 0 vlogic vlogic en2 sky130_fd_sc_hd__buf_1
Xbuf3 code3 0 0 vlogic vlogic en3 sky130_fd_sc_hd__buf_1
Xbuf4 code4 0 0 vlogic vlogic en4 sky130_fd_sc_hd__buf_1
Xbuf5 code5 0 0 vlogic vlogic en5 sky130_fd_sc_hd__buf_1
Xbuf6 code6 0 0 vlogic vlogic en6 sky130_fd_sc_hd__buf_1
Xbuf7 code7 0 0 vlogic vlogic en7 sky130_fd_sc_hd__buf_1
Xbuf8 code8 0 0 vlogic vlogic en8 sky130_fd_sc_hd__buf_1
Xbuf9 code9 0 0 vlogic vlogic en9 sky130_fd_sc_hd__buf_1
Xbuf10 code10 0 0 vlogic vlogic en10 sky130_fd_sc_hd__buf_1
Xbuf11 code11 0 0 vlogic vlogic en11 sky130_fd_sc_hd__buf_1
Xbuf12 code12 0 0 vlogic vlogic en12 sky130_fd_sc_hd__buf_1
Xbuf13 code13 0 0 vlogic vlogic en13 sky130_fd_sc_hd__buf_1
Xbuf14 code14 0 0 vlogic vlogic en14 sky130_fd_sc_hd__buf_1
Xbuf15 code15 0 0 vlogic vlogic en15 sky130_fd_sc_hd__buf_1
Xbuf16 code16 0 0 vlogic vlogic en16 sky130_fd_sc_hd__buf_1
Xbuf17 code17 0 0 vlogic vlogic en17 sky130_fd_sc_hd__buf_1
Xbuf18 code18 0 0 vlogic vlogic en18 sky130_fd_sc_hd__buf_1
Xbuf19 code19 0 0 vlogic vlogic en19 sky130_fd_sc_hd__buf_1
Xbuf20 code20 0 0 vlogic vlogic en20 sky130_fd_sc_hd__buf_1
Xbuf21 code21 0 0 vlogic vlogic en21 sky130_fd_sc_hd__buf_1
Xbuf22 code22 0 0 vlogic vlogic en22 sky130_fd_sc_hd__buf_1
Xbuf23 code23 0 0 vlogic vlogic en23 sky130_fd_sc_hd__buf_1
Xbuf24 code24 0 0 vlogic vlogic en24 sky130_fd_sc_hd__buf_1
Xbuf25 code25 0 0 vlogic vlogic en25 sky130_fd_sc_hd__buf_1
Xbuf26 code26 0 0 vlogic vlogic en26 sky130_fd_sc_hd__buf_1
Xbuf27 code27 0 0 vlogic vlogic en27 sky130_fd_sc_hd__buf_1
Xbuf28 code28 0 0 vlogic vlogic en28 sky130_fd_sc_hd__buf_1
Xbuf29 code29 0 0 vlogic vlogic en29 sky130_fd_sc_hd__buf_1
Xbuf30 code30 0 0 vlogic vlogic en30 sky130_fd_sc_hd__buf_1
Xbuf31 code31 0 0 vlogic vlogic en31 sky130_fd_sc_hd__buf_1
Xbuf32 code32 0 0 vlogic vlogic en32 sky130_fd_sc_hd__buf_1
Xbuf33 code33 0 0 vlogic vlogic en33 sky130_fd_sc_hd__buf_1
Xbuf34 code34 0 0 vlogic vlogic en34 sky130_fd_sc_hd__buf_1
* drain of the kit buffer and about 10 um of wire
Cen0 en0 0 3f
Cen1 en1 0 3f
Cen2 en2 0 3f
Cen3 en3 0 3f
Cen4 en4 0 3f
Cen5 en5 0 3f
Cen6 en6 0 3f
Cen7 en7 0 3f
Cen8 en8 0 3f
Cen9 en9 0 3f
Cen10 en10 0 3f
Cen11 en11 0 3f
Cen12 en12 0 3f
Cen13 en13 0 3f
Cen14 en14 0 3f
Cen15 en15 0 3f
Cen16 en16 0 3f
Cen17 en17 0 3f
Cen18 en18 0 3f
Cen19 en19 0 3f
Cen20 en20 0 3f
Cen21 en21 0 3f
Cen22 en22 0 3f
Cen23 en23 0 3f
Cen24 en24 0 3f
Cen25 en25 0 3f
Cen26 en26 0 3f
Cen27 en27 0 3f
Cen28 en28 0 3f
Cen29 en29 0 3f
Cen30 en30 0 3f
Cen31 en31 0 3f
Cen32 en32 0 3f
Cen33 en33 0 3f
Cen34 en34 0 3f

* line under test
Xdut in out en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 vline 0 fine_line

* clock buffer as the load, tree root wire on its output
Cwire out 0 3f
Xload out bufout vline 0 clock_buffer
Croot bufout 0 20f

* Run at half the step limit: with the widened devices the delays at 15 ps read 1 to 2.5 ps longer than at
* 7.5 ps, over the 1 % of absolute delays (make converge).
.tran 10p 94.75n 0 {max_step/2}

.control
run

* levels and timing
let period = 1.25e-9
let tcode = 3.5e-9
let tseg = 2 * period
let vh = 0.5 * v(vsup)[0]
let ncodes = 36
let nnodes = 7
let rise = vector(ncodes)
let fall = vector(ncodes)
let riseout = vector(ncodes)
let duty = vector(ncodes)
let dutyin = vector(ncodes)
let stagerise = vector(ncodes * 6)
let stagefall = vector(ncodes * 6)
let fails = 0

* follow both edges of each segment's last period along the chain
* A light stage can cross mid-supply before its slow input does, so each node is searched from 150 ps
* before the node ahead of it.
let lookback = 150e-12
let halfperiod = period / 2
let j = 0
while j < ncodes
  let tr = tcode + j * tseg + period - 0.2e-9
  let r0 = -1
  let f0 = -1
  meas tran r0 when v(in)=$&vh rise=1 td=$&tr
  meas tran f0 when v(in)=$&vh fall=1 td=$&r0
  let r1 = -1
  let f1 = -1
  let look = r0 - lookback
  meas tran r1 when v(xdut.n1)=$&vh fall=1 td=$&look
  let look = f0 - lookback
  meas tran f1 when v(xdut.n1)=$&vh rise=1 td=$&look
  let r2 = -1
  let f2 = -1
  let look = r1 - lookback
  meas tran r2 when v(xdut.n2)=$&vh rise=1 td=$&look
  let look = f1 - lookback
  meas tran f2 when v(xdut.n2)=$&vh fall=1 td=$&look
  let r3 = -1
  let f3 = -1
  let look = r2 - lookback
  meas tran r3 when v(xdut.n3)=$&vh fall=1 td=$&look
  let look = f2 - lookback
  meas tran f3 when v(xdut.n3)=$&vh rise=1 td=$&look
  let r4 = -1
  let f4 = -1
  let look = r3 - lookback
  meas tran r4 when v(out)=$&vh rise=1 td=$&look
  let look = f3 - lookback
  meas tran f4 when v(out)=$&vh fall=1 td=$&look
  let r5 = -1
  let f5 = -1
  let look = r4 - lookback
  meas tran r5 when v(xload.mid)=$&vh fall=1 td=$&look
  let look = f4 - lookback
  meas tran f5 when v(xload.mid)=$&vh rise=1 td=$&look
  let r6 = -1
  let f6 = -1
  let look = r5 - lookback
  meas tran r6 when v(bufout)=$&vh rise=1 td=$&look
  let look = f5 - lookback
  meas tran f6 when v(bufout)=$&vh fall=1 td=$&look
  let m = j - 1
  if r0 <= 0 | f0 <= r0 | r1 <= r0 - lookback | r1 >= r0 + halfperiod | r2 <= r1 - lookback | r2 >= r1 + halfperiod | r3 <= r2 - lookback | r3 >= r2 + halfperiod | r4 <= r3 - lookback | r4 >= r3 + halfperiod | r5 <= r4 - lookback | r5 >= r4 + halfperiod | r6 <= r5 - lookback | r6 >= r5 + halfperiod | f1 <= f0 - lookback | f1 >= f0 + halfperiod | f2 <= f1 - lookback | f2 >= f1 + halfperiod | f3 <= f2 - lookback | f3 >= f2 + halfperiod | f4 <= f3 - lookback | f4 >= f3 + halfperiod | f5 <= f4 - lookback | f5 >= f4 + halfperiod | f6 <= f5 - lookback | f6 >= f5 + halfperiod
    let fails = fails + 1
    echo error: measure failed at m = $&m
  end

* delay of each stage for a rising and a falling output
* Stages 0 and 2 and the first buffer inverter turn the rising input edge into a falling output.
  let i = 6 * j
  let stagerise[i] = f1 - f0
  let stagefall[i] = r1 - r0
  let i = i + 1
  let stagerise[i] = r2 - r1
  let stagefall[i] = f2 - f1
  let i = i + 1
  let stagerise[i] = f3 - f2
  let stagefall[i] = r3 - r2
  let i = i + 1
  let stagerise[i] = r4 - r3
  let stagefall[i] = f4 - f3
  let i = i + 1
  let stagerise[i] = f5 - f4
  let stagefall[i] = r5 - r4
  let i = i + 1
  let stagerise[i] = r6 - r5
  let stagefall[i] = f6 - f5
  let rise[j] = r4 - r0
  let riseout[j] = r6 - r0
  let fall[j] = f4 - f0
  let duty[j] = 100 * (f6 - r6) / period
  let dutyin[j] = 100 * (f0 - r0) / period
  let j = j + 1
end

* steps over m = 0 to 34, both edges at the line output and the rising edge at the buffer output
let step_max_ps = -1e6
let step_min_ps = 1e6
let step_rise_max_ps = -1e6
let step_rise_min_ps = 1e6
let step_buffer_max_ps = -1e6
let step_buffer_min_ps = 1e6
let j = 2
while j < ncodes
  let sr = 1e12 * (rise[j] - rise[j-1])
  let sf = 1e12 * (fall[j] - fall[j-1])
  if sr > step_max_ps
    let step_max_ps = sr
  end
  if sf > step_max_ps
    let step_max_ps = sf
  end
  if sr < step_min_ps
    let step_min_ps = sr
  end
  if sf < step_min_ps
    let step_min_ps = sf
  end
  if sr > step_rise_max_ps
    let step_rise_max_ps = sr
  end
  if sr < step_rise_min_ps
    let step_rise_min_ps = sr
  end
  let sb = 1e12 * (riseout[j] - riseout[j-1])
  if sb > step_buffer_max_ps
    let step_buffer_max_ps = sb
  end
  if sb < step_buffer_min_ps
    let step_buffer_min_ps = sb
  end
  let j = j + 1
end

* per-stage distortion over every code
let dist = 1e12 * (stagerise - stagefall)
let lowest = vector(6)
let highest = vector(6)
let k = 0
while k < 6
  let lowest[k] = 1e6
  let highest[k] = -1e6
  let j = 0
  while j < ncodes
    let i = 6 * j + k
    let d = dist[i]
    if d < lowest[k]
      let lowest[k] = d
    end
    if d > highest[k]
      let highest[k] = d
    end
    let j = j + 1
  end
  let k = k + 1
end

* delays and supply power
let delay_override_ps = 1e12 * (rise[0] + fall[0]) / 2
let delay0_ps = 1e12 * (rise[1] + fall[1]) / 2
let delay34_ps = 1e12 * (rise[35] + fall[35]) / 2
let delay0_rise_ps = 1e12 * rise[1]
let delay34_rise_ps = 1e12 * rise[35]
let range_ps = delay34_ps - delay0_ps
let range_rise_ps = 1e12 * (rise[35] - rise[1])
let range_buffer_ps = 1e12 * (riseout[35] - riseout[1])
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
let duty_in_pct = mean(dutyin)
let tend = tcode + ncodes * tseg
let iline = 1
meas tran iline avg i(vline) from=$&tcode to=$&tend
if iline >= 0
  let fails = fails + 1
  echo error: supply current measure failed
end
let power_mw = -1e3 * iline * v(vsup)[0]

* print the table, then the figures when every measure held
echo
echo code, rising and falling delay in ps, duty in percent, each stage's rise minus fall in ps
let j = 0
while j < ncodes
  let m = j - 1
  let a = 1e12 * rise[j]
  let b = 1e12 * fall[j]
  let c = duty[j]
  let i = 6 * j
  let d0 = dist[i]
  let i = i + 1
  let d1 = dist[i]
  let i = i + 1
  let d2 = dist[i]
  let i = i + 1
  let d3 = dist[i]
  let i = i + 1
  let d4 = dist[i]
  let i = i + 1
  let d5 = dist[i]
  echo code $&m rise $&a fall $&b duty $&c stages $&d0 $&d1 $&d2 $&d3 buffer $&d4 $&d5
  let j = j + 1
end
if fails > 0
  echo error: $&fails measures failed, no figures printed
  quit
end
echo delay_override_ps = $&delay_override_ps
echo delay0_ps = $&delay0_ps
echo delay34_ps = $&delay34_ps
echo delay0_rise_ps = $&delay0_rise_ps
echo delay34_rise_ps = $&delay34_rise_ps
echo range_ps = $&range_ps
echo range_rise_ps = $&range_rise_ps
echo step_max_ps = $&step_max_ps
echo step_min_ps = $&step_min_ps
echo step_rise_max_ps = $&step_rise_max_ps
echo step_rise_min_ps = $&step_rise_min_ps
echo range_buffer_ps = $&range_buffer_ps
echo step_buffer_max_ps = $&step_buffer_max_ps
echo step_buffer_min_ps = $&step_buffer_min_ps
let a = lowest[0]
let b = highest[0]
echo distortion_stage0_min_ps = $&a
echo distortion_stage0_max_ps = $&b
let a = lowest[1]
let b = highest[1]
echo distortion_stage1_min_ps = $&a
echo distortion_stage1_max_ps = $&b
let a = lowest[2]
let b = highest[2]
echo distortion_stage2_min_ps = $&a
echo distortion_stage2_max_ps = $&b
let a = lowest[3]
let b = highest[3]
echo distortion_stage3_min_ps = $&a
echo distortion_stage3_max_ps = $&b
let a = lowest[4]
let b = highest[4]
echo distortion_buffer1_min_ps = $&a
echo distortion_buffer1_max_ps = $&b
let a = lowest[5]
let b = highest[5]
echo distortion_buffer2_min_ps = $&a
echo distortion_buffer2_max_ps = $&b
echo duty_min_pct = $&duty_min_pct
echo duty_max_pct = $&duty_max_pct
echo duty_in_pct = $&duty_in_pct
let j = 0
while j < ncodes
  let c = duty[j]
  echo duty_pct = $&c
  let j = j + 1
end
echo power_mw = $&power_mw
.endc

.end
