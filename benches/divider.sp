Divider bench

.param tper=1.25n
.param tstart=0.3n
.param max_step=15p
.csparam max_step_now={max_step}

* Feed the divider from its own supply for power
Vdrv vdrv 0 {vdd}
Vdiv vdiv 0 {vdd}

* Make the mesh and a leaf at a nearby frequency, 50 ps edges
Vmesh msrc 0 pulse(0 {vdd} {tstart} 50p 50p {tper/2-50p} {tper})
Vleaf lsrc 0 pulse(0 {vdd} {tstart} 50p 50p {tper*17/32-50p} {tper*17/16})

* Drive both through kit inverters
Xm1 msrc 0 0 vdrv vdrv mdrv sky130_fd_sc_hd__clkinv_1
Xm2 mdrv 0 0 vdrv vdrv mesh sky130_fd_sc_hd__clkinv_2
Xl1 lsrc 0 0 vdrv vdrv ldrv sky130_fd_sc_hd__clkinv_1
Xl2 ldrv 0 0 vdrv vdrv leaf sky130_fd_sc_hd__clkinv_2
Cmdrv mdrv 0 1f
Cldrv ldrv 0 1f
Cmesh mesh 0 4f
Cleaf leaf 0 4f

* Divide the mesh
Xdut mesh clk100 hold vdiv 0 divider

* Load clk100 with 20 fF of wire and the logic's clock tree root
Cclk clk100 0 20f
Xroot clk100 0 0 vdrv vdrv clkroot sky130_fd_sc_hd__clkbuf_4
Croot clkroot 0 10f

* Load hold with the detector and early with the logic's input buffer
Chold hold 0 3f
Xdet mesh leaf hold early vdrv 0 detector
Xlogic early 0 0 vdrv vdrv logic_in sky130_fd_sc_hd__buf_1
Cearly early 0 2f
Clogic logic_in 0 2f

.control
set num_threads=1

* Run 800 MHz for four clk100 periods
* The detector's kickback on the mesh port moves single clk100 periods by up to
* 10 ps at ss, so ratio and duty are taken over two periods.
* The leaf slips 78 ps a cycle, so early toggles at every held update.
tran 2p 40n 0 $&max_step_now
let vmid = v(vdiv)[0] / 2
set vmid = $&vmid
let t = 1.25e-9
meas tran tclk1 when v(clk100)=$vmid rise=2
meas tran tclk3 when v(clk100)=$vmid rise=4
meas tran tclkf when v(clk100)=$vmid fall=2
meas tran thold when v(hold)=$vmid rise=2
meas tran tholdf when v(hold)=$vmid fall=2
meas tran tearly when v(early)=$vmid cross=2
meas tran idiv avg i(vdiv) from=tclk1 to=tclk3
let ratio = (tclk3 - tclk1) / t / 2
let duty = (tclkf - tclk1) / (tclk3 - tclk1) * 200
let hpos = (thold - tclk1) / t
let hpos = hpos - 8 * floor(hpos / 8)
let hwidth = (tholdf - thold) / t
let epos = (tearly - tclk1) / t
let epos = epos - 8 * floor(epos / 8)
let power = -idiv * v(vdiv)[0] * 1e3
echo ratio = $&ratio
echo duty_pct = $&duty
echo hold_pos_cycles = $&hpos
echo hold_width_cycles = $&hwidth
echo early_pos_cycles = $&epos
echo power_mw = $&power

* Repeat at 1.2 GHz
alterparam tper = 0.8333333n
reset
tran 2p 30n 0 $&max_step_now
let t = 0.8333333e-9
meas tran tfast1 when v(clk100)=$vmid rise=2
meas tran tfast3 when v(clk100)=$vmid rise=4
meas tran tfastf when v(clk100)=$vmid fall=2
let ratio_fast = (tfast3 - tfast1) / t / 2
let duty_fast = (tfastf - tfast1) / (tfast3 - tfast1) * 200
echo ratio_1g2 = $&ratio_fast
echo duty_1g2_pct = $&duty_fast
.endc

.end
