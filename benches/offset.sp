untrimmed offset and trim step of the conversion
* ----------------------------------------------------------------------------
* offset.sp -- input-referred offset of DAC and comparator, binary search
* ----------------------------------------------------------------------------
* The threshold of the first decision (code 16, level 7.5) is found by bisection
* over the level of OUT, nine short runs of sampling and one decision, first at
* trim code 8 and then at code 15 for the trim step. The kit's mismatch models
* come from the corner's mismatch sections (mos_*_mismatch, cap_*_mismatch), which
* signoff selects for a row with samples. The comparator stays in reset while both
* sides sample, as in the column.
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
.option method=gear reltol=1e-4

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
vck   clks  0 pwl(0 {vdd} 90n {vdd} 90.2n 0)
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
save v(dec) v(vdd)
let centre = 7.5

* untrimmed threshold over 6 LSB, then trim 15 within 1 LSB below it
let lo = centre - 3
let hi = centre + 3
let flips = vector(2)
let k = 0
while k < 2
  let n = 0
  while n < 9
    let mid = (lo + hi)/2
    alterparam level = $&mid
    reset
    tran 0.2n 130n
    meas tran d find v(dec) at=129n
    if d > mean(v(vdd))/2
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let flips[k] = (lo + hi)/2
  alterparam tcode = 15
  let lo = flips[0] - 1.6
  let hi = flips[0] - 0.4
  let k = k + 1
end

let offset_lsb = flips[0] - centre
let trim_step_lsb = (flips[0] - flips[1])/7
let offset_ratio = offset_lsb/(7*trim_step_lsb)
echo "offset_lsb = $&offset_lsb"
echo "trim_step_lsb = $&trim_step_lsb"
echo "offset_ratio = $&offset_ratio"
.endc
.end
