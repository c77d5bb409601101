comparator decision time and kickback
* ----------------------------------------------------------------------------
* cmp_time.sp -- comparator decision time against input difference
* ----------------------------------------------------------------------------
.param vcmp=0.27 dvin=1m
.option method=gear reltol=1e-4

vdd   vdd   0 {vdd}
vrs   vrefs 0 {vref}
rref  vrefs vref 100

* ---------------------------------------------------------------- inputs
* Each input is held through 100 kohm on a load like the DAC side, so kickback
* stays on the node for the length of one evaluation.
vip   ips 0 {vcmp+dvin/2}
vin   ins 0 {vcmp-dvin/2}
rip   ips inp 100k
rin   ins inn 100k
cip   inp 0 125f
cin   inn 0 125f

* ---------------------------------------------------------------- controls
vclk  clks 0 pulse(0 {vdd} 62.5n 0.2n 0.2n 62.3n 125n)
vtrk  trks 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
xbclk clk  clks vdd 0 sg13g2_buf_1
xbtrk trk  trks vdd 0 sg13g2_buf_1
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 {vdd}

xcmp inp inn clk trk trim0 trim1 trim2 trim3 dec vref vdd 0 revmac_comparator
cdec dec 0 5f

.control
set num_threads=1
save v(inp) v(inn) v(clk) v(dec) v(xcmp.son) v(xcmp.sop) v(vdd)
foreach dv 2m 0.2m -0.2m -2m
  alterparam dvin = $dv
  reset
  tran 20p 260n
  let vh = mean(v(vdd))/2
  meas tran tclk when v(clk)=$&vh fall=1 td=100n
  let split = abs(v(xcmp.son)-v(xcmp.sop))
  meas tran tdec when split=$&vh rise=1 td=100n
  let tdn = (tdec - tclk)*1e9
  meas tran dmax max v(dec) from=240n to=250n
  meas tran kickp max v(inp) from=187n to=250n
  meas tran kickn max v(inn) from=187n to=250n
  meas tran lowp min v(inp) from=187n to=250n
  meas tran lown min v(inn) from=187n to=250n
  meas tran basep avg v(inp) from=170n to=185n
  meas tran basen avg v(inn) from=170n to=185n
  let kp = (kickp - basep)*1e3
  let kn = (kickn - basen)*1e3
  let kpl = (lowp - basep)*1e3
  let knl = (lown - basen)*1e3
  echo "dv = $dv"
  echo "decision_ns = $&tdn"
  echo "dec = $&dmax"
  echo "kick_inp_mv = $&kp"
  echo "kick_inn_mv = $&kn"
  echo "kick_inp_low_mv = $&kpl"
  echo "kick_inn_low_mv = $&knl"
end
.endc
.end
