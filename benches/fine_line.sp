Fine line delay per code

.param tper=1.25n
.param tstart=1n
.param tcode={tstart+2*tper}
.param tseg={2*tper}

* supplies, line through 2 ohm, drivers on their own source
Vline vsup 0 {vddl}
Rline vsup vline 2
Xdecap vline 0 line_decap
Vdrv vdrv 0 {vddl}
Vlogic vlogic 0 {vdd}

* 800 MHz source with 50 ps edges
Vclk src 0 pulse(0 {vddl} {tstart} 50p 50p {tper/2-50p} {tper})

* inverter and NAND driver standing in for the coarse line's output gate
XMN1 drv src 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1 drv src vdrv vdrv sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN2 in drv nand 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 nand vdrv 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 in drv vdrv vdrv sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3 in vdrv vdrv vdrv sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cdrv drv 0 2f
Cnand nand 0 0.5f
Cin in 0 3f

* fine code from kit buffers, m from -1 up to 34, one step a segment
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
Cen0 en0 0 2f
Cen1 en1 0 2f
Cen2 en2 0 2f
Cen3 en3 0 2f
Cen4 en4 0 2f
Cen5 en5 0 2f
Cen6 en6 0 2f
Cen7 en7 0 2f
Cen8 en8 0 2f
Cen9 en9 0 2f
Cen10 en10 0 2f
Cen11 en11 0 2f
Cen12 en12 0 2f
Cen13 en13 0 2f
Cen14 en14 0 2f
Cen15 en15 0 2f
Cen16 en16 0 2f
Cen17 en17 0 2f
Cen18 en18 0 2f
Cen19 en19 0 2f
Cen20 en20 0 2f
Cen21 en21 0 2f
Cen22 en22 0 2f
Cen23 en23 0 2f
Cen24 en24 0 2f
Cen25 en25 0 2f
Cen26 en26 0 2f
Cen27 en27 0 2f
Cen28 en28 0 2f
Cen29 en29 0 2f
Cen30 en30 0 2f
Cen31 en31 0 2f
Cen32 en32 0 2f
Cen33 en33 0 2f
Cen34 en34 0 2f

* line under test
Xdut in out en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 vline 0 fine_line

* clock buffer and its wire as the load, tree root wire on the buffer
Cwire out 0 3f
Xload out bufout vline 0 clock_buffer
Croot bufout 0 20f

.tran 25p 94.75n

.control
run
let period = 1.25e-9
let tcode = 3.5e-9
let tseg = 2 * period
let vh = 0.5 * v(vsup)[0]
let ncodes = 36
let rise = vector(ncodes)
let fall = vector(ncodes)
let duty = vector(ncodes)
let fails = 0
let tend = tcode + ncodes * tseg

* measure the last cycle of each segment
let j = 0
while j < ncodes
  let tr = tcode + j * tseg + 1 * period - 0.2e-9
  let tf = tr + period / 2
  let dr = -1
  let df = -1
  let ro = -1
  let fo = -1
  meas tran dr trig v(in) val=$&vh rise=1 td=$&tr targ v(out) val=$&vh rise=1 td=$&tr
  meas tran df trig v(in) val=$&vh fall=1 td=$&tf targ v(out) val=$&vh fall=1 td=$&tf
  meas tran ro when v(bufout)=$&vh rise=1 td=$&tr
  meas tran fo when v(bufout)=$&vh fall=1 td=$&ro
  if dr <= 0 | df <= 0 | ro <= 0 | fo <= ro
    let fails = fails + 1
    let m = j - 1
    echo error: measure failed at m = $&m
  end
  let rise[j] = dr
  let fall[j] = df
  let duty[j] = 100 * (fo - ro) / period
  let j = j + 1
end

* steps over m = 0 to 34, rise and fall
let step_max_ps = -1e6
let step_min_ps = 1e6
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
  let j = j + 1
end
let delay0_ps = 1e12 * (rise[1] + fall[1]) / 2
let range_ps = 1e12 * ((rise[35] + fall[35]) - (rise[1] + fall[1])) / 2
let override_ps = 1e12 * (rise[0] + fall[0]) / 2
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
let iline = 1
meas tran iline avg i(vline) from=$&tcode to=$&tend
if iline >= 0
  let fails = fails + 1
  echo error: supply current measure failed
end
let power_mw = -1e3 * iline * v(vsup)[0]

echo
let j = 0
while j < ncodes
  let m = j - 1
  let a = 1e12 * rise[j]
  let b = 1e12 * fall[j]
  let c = duty[j]
  echo code $&m rise_ps $&a fall_ps $&b duty_pct $&c
  let j = j + 1
end
if fails > 0
  echo error: $&fails measures failed, no figures printed
  quit
end
echo delay0_ps = $&delay0_ps
echo range_ps = $&range_ps
echo override_ps = $&override_ps
echo step_max_ps = $&step_max_ps
echo step_min_ps = $&step_min_ps
echo duty_min_pct = $&duty_min_pct
echo duty_max_pct = $&duty_max_pct
echo power_mw = $&power_mw
.endc

.end
