Detector offset bench

.param tper=1.25n
.param tstart=0.3n
.param skew=0

* Feed the detector from its own supply for power
Vdrv vdrv 0 {vdd}
Vdet vdet 0 {vdd}

* Make 800 MHz clocks with 50 ps edges
Vmesh msrc 0 pulse(0 {vdd} {tstart} 50p 50p {tper/2-50p} {tper})
Vleaf lsrc 0 pulse(0 {vdd} {tstart+skew} 50p 50p {tper/2-50p} {tper})

* Drive both ports through identical kit inverters, as the tree's leaf does
Xm1 msrc 0 0 vdrv vdrv mdrv sky130_fd_sc_hd__clkinv_1
Xm2 mdrv 0 0 vdrv vdrv mesh sky130_fd_sc_hd__clkinv_2
Xl1 lsrc 0 0 vdrv vdrv ldrv sky130_fd_sc_hd__clkinv_1
Xl2 ldrv 0 0 vdrv vdrv leaf sky130_fd_sc_hd__clkinv_2
Cmdrv mdrv 0 1f
Cldrv ldrv 0 1f
Cmesh mesh 0 4f
Cleaf leaf 0 4f

* Tie hold high and load early with the logic's input buffer
Xdut mesh leaf vdet early vdet 0 detector
Xlogic early 0 0 vdrv vdrv logic_in sky130_fd_sc_hd__buf_1
Cearly early 0 2f
Clogic logic_in 0 2f

.control
set num_threads=1
set half = 0.9

* Decide at one skew over six mesh edges and read early after the last
* The first two edges flush the power-up state, so the read decision is from edge four.

* Check the sign far from the lock point
alterparam skew = -50e-12
reset
tran 2p 7.4n 0 25p
let n = length(v(early))
let e_lead = v(early)[n-1] / v(vdet)[n-1]
set e_lead = $&e_lead
alterparam skew = 50e-12
reset
tran 2p 7.4n 0 25p
let n = length(v(early))
let e_lag = v(early)[n-1] / v(vdet)[n-1]
set e_lag = $&e_lag
echo early_when_leaf_early = $e_lead
echo early_when_leaf_late = $e_lag
if $e_lead < $half
  echo error: early is not set with the leaf 50 ps early
  quit
end
if $e_lag > 1 - $half
  echo error: early is set with the leaf 50 ps late
  quit
end

* Bisect the skew at which early clears, to 0.025 ps
set lead = -50e-12
set lag = 50e-12
set step = 0
while $step < 12
  let mid = ($lead + $lag) / 2
  set mid = $&mid
  alterparam skew = $mid
  reset
  tran 2p 7.4n 0 25p
  let n = length(v(early))
  let e_mid = v(early)[n-1] / v(vdet)[n-1]
  if e_mid > $half
    set lead = $mid
  else
    if e_mid < 1 - $half
      set lag = $mid
    else
      echo error: early unresolved at the end of a cycle
      quit
    end
  end
  let step = $step + 1
  set step = $&step
end

* Measure the port skew on both sides of the switching point
* The winning input's port edge is slowed by the latch's kickback, so the
* offset is the mean of the port skews of the two bracketing runs.
alterparam skew = $lead
reset
tran 2p 7.4n 0 25p
let vmid = v(vdet)[0] / 2
set vmid = $&vmid
meas tran tmesh_lead when v(mesh)=$vmid rise=4
meas tran tleaf_lead when v(leaf)=$vmid rise=4
let skew_lead = tleaf_lead - tmesh_lead
set skew_lead = $&skew_lead
alterparam skew = $lag
reset
tran 2p 7.4n 0 25p
meas tran tmesh_lag when v(mesh)=$vmid rise=4
meas tran tleaf_lag when v(leaf)=$vmid rise=4
meas tran idet avg i(vdet) from=2.8n to=6.55n
let skew_lag = tleaf_lag - tmesh_lag
let offset = ($skew_lead + skew_lag) / 2 * 1e12
let kickback = (skew_lag - $skew_lead) * 1e12
let power = -idet * v(vdet)[0] * 1e3
echo offset_ps = $&offset
echo kickback_ps = $&kickback
echo power_mw = $&power
.endc

.end
