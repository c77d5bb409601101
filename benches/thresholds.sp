switching points of the conversion at the 17 half levels
* ----------------------------------------------------------------------------
* thresholds.sp -- CDAC and comparator switching points, bisection
* ----------------------------------------------------------------------------
* Each half level h from -0.5 to 16.5 bounds two level bins, and the SAR sets
* it with the trial code h + 8.5 on the DAC. Its switching point is found by
* bisection of OUT in short runs of sampling and one decision at trim code 8,
* to 1/128 LSB. A last bisection at half level 7.5 and trim code 12 gives the
* trim step. The DAC settles for half a CLK cycle before the comparator
* evaluates, as in the column. The error is in LSB of VREF/16, and the common
* mode of the comparator's inputs is read just before it evaluates.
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
* Every operating point failed its plain Newton iterations on a floating DAC plate
* and ended in gmin stepping at tt, ss and ff, so noopiter starts there.
.option method=gear reltol=1e-4 klu noopiter

vdd   vdd   0 {vdd}
vrs   vrefs 0 {vref}
rref  vrefs vref 100
vcp   vcmps 0 {vcmpv}
rcmp  vcmps vcmp 5k

* ---------------------------------------------------------------- OUT stand-in
vout  outs 0 pwl(0 {vcm} 25n {vcm} 27n {vcm+level*vref/16})
rout  outs out 2k

* ---------------------------------------------------------------- controls
* The operating point can leave the comparator's output latch halfway (q and qb
* at 0.52 V at fs_1p08V_85C), and it flips about 5 ns into the run. The N sample
* waits until 20 ns, because an N sample at 5 ns moved switching points at that
* corner by a grid step and one of them by 0.5 LSB.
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
save v(dec) v(vdd) v(vtp) v(vtn) v(xcmp.sop) v(xcmp.son)
let grid = 1/128
let trim_guess = -0.139
let worst = 0
let worst_raw = 0
let errors = vector(17)
let unresolved = 0

* ---------------------------------------------------------------- bisection
* Points 0 to 16 are the half levels at trim code 8 and point 17 is half level
* 7.5 at trim code 12. Each search starts 4 grid steps either side of a guess,
* the point before it or, for point 17, the level-8 point moved by four trim
* steps of -0.139 LSB, as measured at every corner. A search that ends on an
* edge of its window runs again 16 grid steps either side of the guess, and
* then over the full window, h - 0.5 to h + 0.5 (h - 1.5 to h + 1.5 for point
* 17). The grid stays that of the full window.
let k = 0
let guess = 0
while k < 18
  if k < 17
    let half = k - 0.5
    let code = k + 8
    let full = 0.5
    let full_halvings = 7
  else
    let half = 7.5
    let code = 16
    let guess = errors[8] + 4*trim_guess
    let full = 1.5
    let full_halvings = 9
    alterparam tcode = 12
  end
  alterparam dcode = $&code
  let centre = half + grid*floor(guess/grid + 0.5)
  let width = 4*grid
  let halvings = 3
  let pass = 0
  while pass < 3
    let lo = centre - width
    let hi = centre + width
    let n = 0
    while n < halvings
      let mid = (lo + hi)/2
      alterparam level = $&mid
      reset
      * The latch split about 11.5 ns after CLK fell at ss_1p08V_m40C, and the
      * decision is read 23 ns after CLK falls. A decision still open then is counted.
      tran 0.2n 146n
      meas tran d find v(dec) at=145.5n
      meas tran sop find v(xcmp.sop) at=145.5n
      meas tran son find v(xcmp.son) at=145.5n
      if abs(sop - son) < mean(v(vdd))/2
        let unresolved = unresolved + 1
      end
      if d > mean(v(vdd))/2
        let hi = mid
      else
        let lo = mid
      end
      let n = n + 1
    end
    if lo > centre - width + grid/2
      if hi < centre + width - grid/2
        break
      end
    end
    if pass = 0
      let width = 16*grid
      let halvings = 5
    else
      let centre = half
      let width = full
      let halvings = full_halvings
    end
    let pass = pass + 1
  end
  let error = (lo + hi)/2 - half
  if k < 17
    meas tran sidep find v(vtp) at=122n
    meas tran siden find v(vtn) at=122n
    let errors[k] = error
    let guess = error
    let common = (sidep + siden)/2
    echo "error_code$&code = $&error"
    echo "vcm_in_code$&code = $&common"
    let size = abs(error)
    if size > worst_raw
      let worst_raw = size
    end
  else
    echo "trim_error_code16 = $&error"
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
echo "unresolved_decisions = $&unresolved"
.endc
.end
