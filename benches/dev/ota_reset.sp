revmac_ota reset loop, step response with the switch closed
vdd  vdd  0 {vdd}
vref vref 0 {vref}
vpd  pd   0 0
xbias pd vcm vcmp ibias vdd 0 vbn vcn vcp vfold vref revmac_bias
vrstin rstin 0 {vdd}
xbrst  rst rstin vdd 0 sg13g2_buf_1
vstep  vcmota vcm pwl(0 0 100n 0 100.5n 10m)
xota   line out vcmota rst pd ibias vdd 0 vbn vcn vcp vfold revmac_ota

* ---------------------------------------------------------------- reset-phase load
* Both CDACs track OUT, Cf is shorted by the switch. cu is 280 fF (weights 1) or 29 fF (weights 0).
.param cu=280f
cu     line 0 {cu}
cwire  line 0 30f
cf     line out 280f
cdac   out  0 200f

.option method=gear reltol=1e-4
.control
set num_threads=1
foreach load 280f 29f
  alter cu = $load
  tran 0.05n 400n
  meas tran o0 find v(out) at=99n
  meas tran o1 find v(out) at=390n
  meas tran omax max v(out) from=100n to=390n
  let dev = o1 - o0
  let dev_mv = 1000*dev
  let peak = omax - o0
  let os = peak/dev - 1
  let lnos = ln(max(os, 1e-6))
  let zeta = -lnos/sqrt(pi*pi + lnos*lnos)
  let pm = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
  echo "cu = $load step_mv = $&dev_mv overshoot = $&os pm_estimate_deg = $&pm"
  destroy all
end
.endc
.end
