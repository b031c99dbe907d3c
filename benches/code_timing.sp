Code change timing of the line at C = 15

.param max_step=15p
.param tper=1.25n
.option klu

* supplies
Vline vsup 0 {vddl}
Rline vsup vline 2
Xdecap vline 0 line_decap
Vlogic vlogic 0 {vdd}

* mesh clock through a kit buffer
Vmesh mesh 0 pulse(0 {vdd} 0 50p 50p {tper/2-50p} {tper})
Xmesh mesh 0 0 vlogic vlogic in sky130_fd_sc_hd__buf_4
Cin in 0 3f

* static codes from kit buffers, C = 15 and m = 34
Xhigh vlogic 0 0 vlogic vlogic high sky130_fd_sc_hd__buf_8
Xlow 0 0 0 vlogic vlogic low sky130_fd_sc_hd__buf_8
Chigh high 0 20f
Clow low 0 20f
Vclear clearsrc 0 pwl(0 {vdd} 20p {vdd} 50p 0)
Xclear clearsrc 0 0 vlogic vlogic clr sky130_fd_sc_hd__buf_1
Cclr clr 0 13f

* line and buffer
Xdut in out high high high high high high high high high high high high high high high low clr vline 0 coarse_line
Xfine out fine low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low low vline 0 fine_line
Xbuffer fine leafin vline 0 clock_buffer
Cleafin leafin 0 20f

.tran 10p 26n 0 {max_step}

.control
set num_threads=1
run

* follow one rising and one falling edge of the mesh through every node, after the fill
let failures = 0
let levelin = v(vlogic)[0] / 2
let levelline = v(vsup)[0] / 2
let edge = 0
while edge < 2
  let tin = -1
  if edge = 0
    meas tran tin when v(in)=$&levelin rise=1 td=20n
  else
    meas tran tin when v(in)=$&levelin fall=1 td=20n
  end
  if tin < 0
    let failures = failures + 1
  end
  let t = tin
  let j = 1
  while j < 16
    let tnode = -1
    meas tran tnode when v(xdut.f$&j)=$&levelline cross=1 td=$&t
    if tnode < 0
      let failures = failures + 1
    end
    let t = tnode
    let forward = (tnode - tin) * 1e12
    echo "edge $&edge forward $&j $&forward"
    let j = j + 1
  end
  let j = 15
  while j > 0
    let tnode = -1
    meas tran tnode when v(xdut.r$&j)=$&levelline cross=1 td=$&t
    if tnode < 0
      let failures = failures + 1
    end
    let t = tnode
    let back = (tnode - tin) * 1e12
    echo "edge $&edge return $&j $&back"
    let j = j - 1
  end
  let tout = -1
  meas tran tout when v(out)=$&levelline cross=1 td=$&t
  if tout < 0
    let failures = failures + 1
  end
  let outps = (tout - tin) * 1e12
  echo "edge $&edge out $&outps"

* the strobe follows rising edges only
  if edge = 0
    let tstrobe = -1
    meas tran tstrobe when v(xfine.strobe)=$&levelline rise=1 td=$&tout
    if tstrobe < 0
      let failures = failures + 1
    end
    let strobeps = (tstrobe - tout) * 1e12
    echo "strobe_ps = $&strobeps"
  end
  let edge = edge + 1
end
echo "measure_failures = $&failures"
.endc

.end
