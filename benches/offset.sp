untrimmed offset and trim step of the conversion, OTA to comparator
* ----------------------------------------------------------------------------
* offset.sp -- conversion offset from the charge amplifier on, bisection
* ----------------------------------------------------------------------------
* The bias, the OTA with its line and feedback units, the CDAC and the
* comparator run one column operation in short: reset, reset open, N sample,
* a level step on the compute units, P sample and the first decision (code 16,
* level 7.5) after half a CLK cycle of DAC settling. The level is found by
* bisection, first at trim code 8 and then at code 15 for the trim step. The
* OTA's own offset is read in reset, so each sample prints it beside the
* conversion's offset that the N and P samples leave. The kit's mismatch
* models come from the corner's mismatch sections, which signoff selects for
* a row with samples.
.param level=7.5 dcode=16 tcode=8
.param b4={floor(dcode/16)}
.param b3={floor(dcode/8)-2*floor(dcode/16)}
.param b2={floor(dcode/4)-2*floor(dcode/8)}
.param b1={floor(dcode/2)-2*floor(dcode/4)}
.param b0={dcode-2*floor(dcode/2)}
.param t3={floor(tcode/8)}
.param t2={floor(tcode/4)-2*floor(tcode/8)}
.param t1={floor(tcode/2)-2*floor(tcode/4)}
.param t0={tcode-2*floor(tcode/2)}
* reltol 1e-4, as in the thresholds bench, whose step collapsed at 1e-3 in one crossing run
.option method=gear reltol=1e-4

vdd   vdd   0 {vdd}
vrs   vrefs 0 {vref}
rref  vrefs vref 100
vpd   pds   0 0
rpd   pds   pd 100

* ---------------------------------------------------------------- compute units
* Sixteen units of Cu on the line, bottom plates stepped down from VREF by the
* level through 2 kohm, as counted cells do, and Cf of sixteen units.
vbp   bps 0 pwl(0 {vref} 40n {vref} 42n {vref-level*vref/16})
rbp   bps bp 2k
xcu0  line bp  cap_cmim w=3.3u l=3.3u
xcu1  line bp  cap_cmim w=3.3u l=3.3u
xcu2  line bp  cap_cmim w=3.3u l=3.3u
xcu3  line bp  cap_cmim w=3.3u l=3.3u
xcu4  line bp  cap_cmim w=3.3u l=3.3u
xcu5  line bp  cap_cmim w=3.3u l=3.3u
xcu6  line bp  cap_cmim w=3.3u l=3.3u
xcu7  line bp  cap_cmim w=3.3u l=3.3u
xcu8  line bp  cap_cmim w=3.3u l=3.3u
xcu9  line bp  cap_cmim w=3.3u l=3.3u
xcu10 line bp  cap_cmim w=3.3u l=3.3u
xcu11 line bp  cap_cmim w=3.3u l=3.3u
xcu12 line bp  cap_cmim w=3.3u l=3.3u
xcu13 line bp  cap_cmim w=3.3u l=3.3u
xcu14 line bp  cap_cmim w=3.3u l=3.3u
xcu15 line bp  cap_cmim w=3.3u l=3.3u
xcf0  line out cap_cmim w=3.3u l=3.3u
xcf1  line out cap_cmim w=3.3u l=3.3u
xcf2  line out cap_cmim w=3.3u l=3.3u
xcf3  line out cap_cmim w=3.3u l=3.3u
xcf4  line out cap_cmim w=3.3u l=3.3u
xcf5  line out cap_cmim w=3.3u l=3.3u
xcf6  line out cap_cmim w=3.3u l=3.3u
xcf7  line out cap_cmim w=3.3u l=3.3u
xcf8  line out cap_cmim w=3.3u l=3.3u
xcf9  line out cap_cmim w=3.3u l=3.3u
xcf10 line out cap_cmim w=3.3u l=3.3u
xcf11 line out cap_cmim w=3.3u l=3.3u
xcf12 line out cap_cmim w=3.3u l=3.3u
xcf13 line out cap_cmim w=3.3u l=3.3u
xcf14 line out cap_cmim w=3.3u l=3.3u
xcf15 line out cap_cmim w=3.3u l=3.3u

* ---------------------------------------------------------------- controls
vrt   rsts  0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vsn   smpns 0 pwl(0 {vdd} 35n {vdd} 35.2n 0)
vsp   smpps 0 pwl(0 {vdd} 150n {vdd} 150.2n 0)
vck   clks  0 pwl(0 {vdd} 212.5n {vdd} 212.7n 0)
vd4   d4s   0 {vdd*b4}
vd3   d3s   0 {vdd*b3}
vd2   d2s   0 {vdd*b2}
vd1   d1s   0 {vdd*b1}
vd0   d0s   0 {vdd*b0}
vt3   t3s   0 {vdd*t3}
vt2   t2s   0 {vdd*t2}
vt1   t1s   0 {vdd*t1}
vt0   t0s   0 {vdd*t0}
xbrt  rst   rsts  vdd 0 sg13g2_buf_1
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

* ---------------------------------------------------------------- bias, OTA, DAC and comparator
xbias pd vcm vcmp ibias vdd 0 vbn vcn vcp vfold vref revmac_bias
xota  line out vcm rst pd ibias vdd 0 vbn vcn vcp vfold revmac_ota
xdac  out vtp vtn smpp smpn dac0 dac1 dac2 dac3 dac4 vcmp vref vdd 0 revmac_cdac
xcmp  vtn vtp clk smpp trim0 trim1 trim2 trim3 dec vref vdd 0 revmac_comparator
cdec  dec 0 5f

.control
set num_threads=1
save v(dec) v(vdd) v(line) v(vcm) v(out) v(vref)
let centre = 7.5

* ---------------------------------------------------------------- bisection
* Each search halves a window down to one cell of the grid that the full ranges
* (6 to 9, then 1.6 to 0.4 below the untrimmed level) give after eight and seven
* halvings. Every window splits on nodes of that bisection tree, so every probe
* is one that the full search makes and the results are the same. The windows
* hold the untrimmed level within 0.375 LSB of 7.5 and the trim step within
* 0.132 to 0.143 LSB. A window edge that no probe has passed is probed last,
* and the full range is searched when the level lies past it. Only a probed
* edge makes the last transient, which d, outp and step_error_lsb are read
* from, differ from that of the full search.
let cell = 3/256
let first = centre - 1.5
let last = centre + 1.5
let lo = centre - 32*cell
let hi = centre + 32*cell
let flips = vector(2)
let k = 0
while k < 2
  let below = lo le first
  let above = hi ge last
  let searching = 1
  while searching
    let side = 0
    if hi - lo > 1.5*cell
      let mid = (lo + hi)/2
    else
      if below eq 0
        let side = -1
        let mid = lo
      else
        if above eq 0
          let side = 1
          let mid = hi
        else
          let searching = 0
        end
      end
    end
    if searching
      alterparam level = $&mid
      reset
      * the latch has settled by 222 ns, 0.002 LSB from the level, so the run ends at 232 ns
      tran 0.2n 232n
      meas tran d find v(dec) at=231.5n
      meas tran lineat find v(line) at=18n
      meas tran vcmat find v(vcm) at=18n
      meas tran vrefat find v(vref) at=18n
      meas tran outn find v(out) at=34.9n
      meas tran outp find v(out) at=149.9n
      if d > mean(v(vdd))/2
        let hi = mid
        let above = 1
      else
        let lo = mid
        let below = 1
      end
      if side * (d - mean(v(vdd))/2) lt 0
        let lo = first
        let hi = last
        let below = 1
        let above = 1
      end
    end
  end
  let flips[k] = (lo + hi)/2
  alterparam tcode = 15
  let cell = 1.2/128
  let first = flips[0] - 1.6
  let last = flips[0] - 0.4
  let lo = first + 64*cell
  let hi = first + 72*cell
  let k = k + 1
end

* The reset holds LINE at the OTA's own offset from VCM until 20 ns. Both
* samples of OUT carry it, and their difference is the level step alone.
let lsb = vrefat/16
let ota_offset_mv = 1000*(lineat - vcmat)
let ota_offset_lsb = (lineat - vcmat)/lsb
let n_sample_offset_lsb = (outn - vcmat)/lsb
let step_error_lsb = (outp - outn)/lsb - mid
let offset_lsb = flips[0] - centre
let trim_step_lsb = (flips[0] - flips[1])/7
let offset_ratio = offset_lsb/(7*trim_step_lsb)
echo "ota_offset_mv = $&ota_offset_mv"
echo "ota_offset_lsb = $&ota_offset_lsb"
echo "n_sample_offset_lsb = $&n_sample_offset_lsb"
echo "step_error_lsb = $&step_error_lsb"
echo "offset_lsb = $&offset_lsb"
echo "trim_step_lsb = $&trim_step_lsb"
echo "offset_ratio = $&offset_ratio"
.endc
.end
