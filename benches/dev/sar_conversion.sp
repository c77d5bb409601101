one 5-bit conversion through DAC and comparator
* ----------------------------------------------------------------------------
* sar_conversion.sp -- whole conversion with a stepped source for OUT
* ----------------------------------------------------------------------------
.param level=0 cpar=0 cparn=0 hold=0 vcm=0.26 vcmpv=0.27
.param code={level+8}
.param b4={floor(code/16)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
.option method=gear reltol=1e-4

vdd   vdd   0 {vdd}
vrs   vrefs 0 {vref}
rref  vrefs vref 100
vcp   vcmps 0 {vcmpv}
rcmp  vcmps vcmp 5k

* ---------------------------------------------------------------- OUT stand-in
* The charge amplifier is replaced by a source that steps by level x VREF/16 at the
* falling edge of cycle 1, through 2 kohm.
vout  outs 0 pwl(0 {vcm} 187.5n {vcm} 192.5n {vcm+level*vref/16})
rout  outs out 2k

* ---------------------------------------------------------------- controls
* DAC bits follow the binary search of the expected code, one logic delay after
* each rising edge, so every decision can be compared with its expected bit.
vsp   smpps 0 pwl(0 {vdd} 375n {vdd} 375.2n 0)
vsn   smpns 0 pwl(0 {vdd} 125n {vdd} 125.2n 0)
vck   clks  0 pulse({vdd} {vdd*hold} 437.5n 0.2n 0.2n 62.3n 125n)
vd4   d4s   0 pwl(0 {vdd} 501n {vdd} 501.2n {vdd*b4})
vd3   d3s   0 pwl(0 0 501n 0 501.2n {vdd} 626n {vdd} 626.2n {vdd*b3})
vd2   d2s   0 pwl(0 0 626n 0 626.2n {vdd} 751n {vdd} 751.2n {vdd*b2})
vd1   d1s   0 pwl(0 0 751n 0 751.2n {vdd} 876n {vdd} 876.2n {vdd*b1})
vd0   d0s   0 pwl(0 0 876n 0 876.2n {vdd} 1001n {vdd} 1001.2n {vdd*b0})
xbsp  smpp  smpps vdd 0 sg13g2_buf_1
xbsn  smpn  smpns vdd 0 sg13g2_buf_1
xbck  clk   clks  vdd 0 sg13g2_buf_1
xbd4  dac4  d4s   vdd 0 sg13g2_buf_1
xbd3  dac3  d3s   vdd 0 sg13g2_buf_1
xbd2  dac2  d2s   vdd 0 sg13g2_buf_1
xbd1  dac1  d1s   vdd 0 sg13g2_buf_1
xbd0  dac0  d0s   vdd 0 sg13g2_buf_1
vt0   trim0 0 0
vt1   trim1 0 0
vt2   trim2 0 0
vt3   trim3 0 {vdd}

* ---------------------------------------------------------------- DAC and comparator
xdac  out vtp vtn smpp smpn dac0 dac1 dac2 dac3 dac4 vcmp vref vdd 0 revmac_cdac
xcmp  vtn vtp clk smpp trim0 trim1 trim2 trim3 dec vref vdd 0 revmac_comparator
cdec  dec 0 5f
cptp  vtp 0 {cpar}
cptn  vtn 0 {cpar+cparn}

.control
set num_threads=1
save v(vtp) v(vtn) v(dec) v(clk) v(vdd) v(xcmp.son) v(xcmp.sop) v(xdac.bp4) v(xdac.bn4)
let worst_centre = 0
let worst_time = 0
let wrong = 0
let cases = vector(5)
let cases[0] = 0
let cases[1] = 8
let cases[2] = 16
let cases[3] = 1
let cases[4] = 15
let parasitic = vector(5)*0
let parasitic[3] = 30e-15
let parasitic[4] = 30e-15
let k = 0
while k < 5
  let lv = cases[k]
  let cp = parasitic[k]
  alterparam level = $&lv
  alterparam cpar = $&cp
  reset
  tran 50p 1020n
  let vh = mean(v(vdd))/2
  let diff = v(vtn) - v(vtp)
  let split = abs(v(xcmp.son)-v(xcmp.sop))
  meas tran d4 find diff at=437n
  meas tran d3 find diff at=562n
  meas tran d2 find diff at=687n
  meas tran d1 find diff at=812n
  meas tran d0 find diff at=937n
  meas tran e4 find v(dec) at=499n
  meas tran e3 find v(dec) at=624n
  meas tran e2 find v(dec) at=749n
  meas tran e1 find v(dec) at=874n
  meas tran e0 find v(dec) at=999n
  meas tran cm1 find v(vtp) at=812n
  meas tran cm0 find v(vtp) at=937n
  meas tran cn1 find v(vtn) at=812n
  meas tran cn0 find v(vtn) at=937n
  meas tran tlo min v(vtp) from=100n to=1000n
  meas tran thi max v(vtp) from=100n to=1000n
  meas tran nlo min v(vtn) from=100n to=1000n
  meas tran nhi max v(vtn) from=100n to=1000n
  meas tran blo min v(xdac.bp4) from=100n to=1000n
  meas tran bhi max v(xdac.bp4) from=100n to=1000n
  let got = 16*(e4 gt vh) + 8*(e3 gt vh) + 4*(e2 gt vh) + 2*(e1 gt vh) + (e0 gt vh)
  let lsb = abs(d3 - d4)/8
  let c3 = 8 + 16*(e4 gt vh)
  let c2 = 4 + 16*(e4 gt vh) + 8*(e3 gt vh)
  let c1 = 2 + 16*(e4 gt vh) + 8*(e3 gt vh) + 4*(e2 gt vh)
  let c0 = 1 + 16*(e4 gt vh) + 8*(e3 gt vh) + 4*(e2 gt vh) + 2*(e1 gt vh)
  let m4 = d4/lsb - (lv + 8.5 - 16)
  let m3 = d3/lsb - (lv + 8.5 - c3)
  let m2 = d2/lsb - (lv + 8.5 - c2)
  let m1 = d1/lsb - (lv + 8.5 - c1)
  let m0 = d0/lsb - (lv + 8.5 - c0)
  let centre = max(max(max(abs(m4),abs(m3)),max(abs(m2),abs(m1))),abs(m0))
  let last = d0/lsb
  let lsbmv = lsb*1e3
  set lsbv = $&lsb
  let cmclose = (cm1 + cm0 + cn1 + cn0)/4
  meas tran tck4 when v(clk)=$&vh fall=1 td=430n
  meas tran tdc4 when split=$&vh rise=1 td=430n
  meas tran tck0 when v(clk)=$&vh fall=1 td=930n
  meas tran tdc0 when split=$&vh rise=1 td=930n
  let tdec = max(tdc4 - tck4, tdc0 - tck0)*1e9
  let wrong = wrong + (got ne (lv + 8))
  let worst_centre = max(worst_centre, centre)
  let worst_time = max(worst_time, tdec)
  echo "level = $&lv top_parasitic_f = $&cp"
  echo "code = $&got"
  echo "lsb_mv = $&lsbmv"
  echo "last_margin_lsb = $&last"
  echo "centre_error_lsb = $&centre"
  echo "cm_close_v = $&cmclose"
  echo "vtp_range_v = $&tlo $&thi"
  echo "vtn_range_v = $&nlo $&nhi"
  echo "bottom_range_v = $&blo $&bhi"
  echo "decision_ns = $&tdec"
  let k = k + 1
end
echo "wrong_levels = $&wrong"
echo "worst_centre_lsb = $&worst_centre"
echo "worst_decision_ns = $&worst_time"

* settling with the comparator held in reset, level 0: the sample at 375 ns and
* the swap of the two largest bits at 501 ns
alterparam level = 0
alterparam cpar = 0
alterparam hold = 1
reset
tran 50p 700n
let diff = v(vtn) - v(vtp)
meas tran s_sample find diff at=437n
meas tran f_sample find diff at=499n
meas tran s_swap find diff at=562n
meas tran f_swap find diff at=624n
meas tran p_swap find v(vtp) at=562n
meas tran pf_swap find v(vtp) at=624n
let err_sample = (s_sample - f_sample)/$lsbv
let err_swap = (s_swap - f_swap)/$lsbv
let err_swap_p = (p_swap - pf_swap)/$lsbv
meas tran h_swap find diff at=521n
let err_swap_20 = (h_swap - f_swap)/$lsbv
echo "settle_error_sample_lsb = $&err_sample"
echo "settle_error_swap_lsb = $&err_swap"
echo "settle_error_swap_vtp_lsb = $&err_swap_p"
echo "settle_error_swap_20ns_lsb = $&err_swap_20"
.endc
.end
