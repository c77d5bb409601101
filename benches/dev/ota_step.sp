revmac_ota charge-amplifier step with the compute load
* ---------------------------------------------------------------- supplies and bias
vdd  vdd  0 {vdd}
vref vref 0 {vref}
vpd  pd   0 0
xbias pd vcm vcmp ibias vdd 0 vbn vcn vcp vfold vref revmac_bias

* ---------------------------------------------------------------- reset through a kit buffer
vrstin rstin 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
xbrst  rst rstin vdd 0 sg13g2_buf_1
xota   line out vcm rst pd ibias vdd 0 vbn vcn vcp vfold revmac_ota

* ---------------------------------------------------------------- array stand-in
* Every weight 1 and every input 1: the sixteen IL rows fall together, a full-scale step.
* Ideal capacitors stand in for the cap_cmim units here only.
vil    ilsrc 0 pwl(0 {vref} 200n {vref} 201n 0)
ril    ilsrc il 125
cu     il    line 280f
cf     line  out  280f
cwire  line  0    30f

* ---------------------------------------------------------------- CDAC P tracking OUT
cdacp  out   ptop 80f
rtop   ptop  vcmp 1k
cpar   out   0    20f
ctop   ptop  0    10f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(line) v(vcmp) v(vcm) v(il) i(vdd) v(rst)
tran 0.1n 500n
meas tran out0 find v(out) at=199n
meas tran out1 find v(out) at=480n
let step = out1 - out0
let err = abs(v(out) - out1)
meas tran tlast when err=1.7m fall=last
let settle = 1e9*(tlast - 200.5n)
meas tran t10 when v(out)=out0+0.1*step rise=1 from=200n
meas tran t90 when v(out)=out0+0.9*step rise=1 from=200n
let slew = 1e-6*0.8*step/(t90-t10)
meas tran cmp0 find v(vcmp) at=199n
meas tran cmp1 find v(vcmp) at=387n
meas tran cmpmax max v(vcmp) from=200n to=400n
let cmpdrift = 1000*(cmp1 - cmp0)
let cmpkick = 1000*(cmpmax - cmp0)
meas tran vcm0 find v(vcm) at=199n
meas tran vcm1 find v(vcm) at=387n
let vcmdrift = 1000*(vcm1 - vcm0)
meas tran lineerr find v(line) at=480n
meas tran idd avg i(vdd) from=150n to=195n
let idd_ua = -idd*1e6
echo "out0_v = $&out0"
echo "step_v = $&step"
echo "settle_ns = $&settle"
echo "slew_v_per_us = $&slew"
echo "vcmp_drift_mv = $&cmpdrift"
echo "vcmp_kick_mv = $&cmpkick"
echo "vcm_drift_mv = $&vcmdrift"
echo "idd_ua = $&idd_ua"
.endc
.end
