switching points of the conversion at the 17 half levels
* ----------------------------------------------------------------------------
* thresholds.sp -- CDAC and comparator switching points, bisection
* ----------------------------------------------------------------------------
* Each half level h from -0.5 to 16.5 bounds two level bins, and the SAR sets
* it with the trial code h + 8.5 on the DAC. Its switching point is found by
* bisection of OUT over h - 0.5 to h + 0.5, in seven short runs of sampling and
* one decision at trim code 8. The DAC settles for half a CLK cycle before the
* comparator evaluates, as in the column. The error is in LSB of VREF/16, and
* the common mode of the comparator's inputs is read just before it evaluates.
.param level=7.5 dcode=16 tcode=8 vcm=0.26 vcmpv=0.27
.param b4={floor(dcode/16)}
.param b3={floor(dcode/8)-2*floor(dcode/16)}
.param b2={floor(dcode/4)-2*floor(dcode/8)}
.param b1={floor(dcode/2)-2*floor(dcode/4)}
.param b0={dcode-2*floor(dcode/2)}
.param t3={floor(tcode/8)}
.param t2={floor(tcode/4)-2*floor(tcode/8)}
.param t1={floor(tcode/2)-2*floor(tcode/4)}
.param t0={tcode-2*floor(tcode/2)}
* Without KLU the step collapsed at vref at fs 1.08 V 85 C (reltol 1e-4) and at one crossing (1e-3)
.option method=gear reltol=1e-4 klu

vdd   vdd   0 {vdd}
vrs   vrefs 0 {vref}
rref  vrefs vref 100
vcp   vcmps 0 {vcmpv}
rcmp  vcmps vcmp 5k

* ---------------------------------------------------------------- OUT stand-in
vout  outs 0 pwl(0 {vcm} 25n {vcm} 27n {vcm+level*vref/16})
rout  outs out 2k

* ---------------------------------------------------------------- controls
vsp   smpps 0 pwl(0 {vdd} 60n {vdd} 60.2n 0)
vsn   smpns 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vck   clks  0 pwl(0 {vdd} 122.5n {vdd} 122.7n 0)
vd4   d4s   0 {vdd*b4}
vd3   d3s   0 {vdd*b3}
vd2   d2s   0 {vdd*b2}
vd1   d1s   0 {vdd*b1}
vd0   d0s   0 {vdd*b0}
vt3   t3s   0 {vdd*t3}
vt2   t2s   0 {vdd*t2}
vt1   t1s   0 {vdd*t1}
vt0   t0s   0 {vdd*t0}
xbsp  smpp  smpps vdd 0 sg13g2_buf_1
xbsn  smpn  smpns vdd 0 sg13g2_buf_1
xbck  clk   clks  vdd 0 sg13g2_buf_1
xbd4  dac4  d4s   vdd 0 sg13g2_buf_1
xbd3  dac3  d3s   vdd 0 sg13g2_buf_1
xbd2  dac2  d2s   vdd 0 sg13g2_buf_1
xbd1  dac1  d1s   vdd 0 sg13g2_buf_1
xbd0  dac0  d0s   vdd 0 sg13g2_buf_1
xbt3  trim3 t3s   vdd 0 sg13g2_buf_1
xbt2  trim2 t2s   vdd 0 sg13g2_buf_1
xbt1  trim1 t1s   vdd 0 sg13g2_buf_1
xbt0  trim0 t0s   vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- DAC and comparator
xdac  out vtp vtn smpp smpn dac0 dac1 dac2 dac3 dac4 vcmp vref vdd 0 revmac_cdac
xcmp  vtn vtp clk smpp trim0 trim1 trim2 trim3 dec vref vdd 0 revmac_comparator
cdec  dec 0 5f

.control
set num_threads=1
save v(dec) v(vdd) v(vtp) v(vtn)
let worst = 0
let worst_raw = 0
let errors = vector(17)

* ---------------------------------------------------------------- bisection
let k = 0
while k < 17
  let half = k - 0.5
  let code = k + 8
  alterparam dcode = $&code
  let lo = half - 0.5
  let hi = half + 0.5
  let n = 0
  while n < 7
    let mid = (lo + hi)/2
    alterparam level = $&mid
    reset
    tran 0.2n 162n
    meas tran d find v(dec) at=161.5n
    if d > mean(v(vdd))/2
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  meas tran sidep find v(vtp) at=122n
  meas tran siden find v(vtn) at=122n
  let errors[k] = (lo + hi)/2 - half
  let common = (sidep + siden)/2
  let error = errors[k]
  echo "error_code$&code = $&error"
  echo "vcm_in_code$&code = $&common"
  let size = abs(error)
  if size > worst_raw
    let worst_raw = size
  end
  let k = k + 1
end

* ---------------------------------------------------------------- worst errors
* The trim removes the mean error of the two points that bound level 8, so the
* worst error is taken after that offset.
let offset = (errors[8] + errors[9])/2
let k = 0
while k < 17
  let size = abs(errors[k] - offset)
  if size > worst
    let worst = size
  end
  let k = k + 1
end
echo "level8_offset_lsb = $&offset"
echo "worst_raw_error_lsb = $&worst_raw"
echo "worst_error_lsb = $&worst"
.endc
.end
