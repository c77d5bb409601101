revmac startup: bias after power-down release and after a supply ramp
* ----------------------------------------------------------------------------
* startup.sp -- bias start-up after PD release and supply ramp
* ----------------------------------------------------------------------------
* Two copies of the bias with the OTA as its load run side by side. Copy a keeps
* VDD and releases PD at 1 us. Copy b holds PD low and ramps VDD from 0 over 1 us,
* and its times count from the end of the ramp (VDD at its final value at 1.1 us).

.param trel = 1u
.param tramp = 1.1u

vref  vref 0 {vref}

* ---------------------------------------------------------------- copy a, power-down release
vdda  vdda 0 {vdd}
vpda  pdsrca 0 pwl(0 {vdd} {trel} {vdd} {trel+1n} 0)
rpda  pdsrca pdina 1k
xbpda pda pdina vdda 0 sg13g2_buf_1
vrsta rstina 0 {vdd}
xbra  rsta rstina vdda 0 sg13g2_buf_1
xbiasa pda vcma vcmpa ibiasa vdda 0 vbna vcna vcpa vfolda vref revmac_bias
vsensa ibiasa ibiasota 0
xotaa  linea outa vcma rsta pda ibiasota vdda 0 vbna vcna vcpa vfolda revmac_ota
clinea linea 0 310f
couta  outa  0 200f
ccmpa  vcmpa 0 250f

* ---------------------------------------------------------------- copy b, supply ramp
vddb  vddb 0 pwl(0 0 100n 0 {tramp} {vdd})
vpdb  pdinb 0 0
xbpdb pdb pdinb vddb 0 sg13g2_buf_1
xbrb  rstb vddb vddb 0 sg13g2_buf_1
xbiasb pdb vcmb vcmpb ibiasb vddb 0 vbnb vcnb vcpb vfoldb vref revmac_bias
vsensb ibiasb ibiasotb 0
xotab  lineb outb vcmb rstb pdb ibiasotb vddb 0 vbnb vcnb vcpb vfoldb revmac_ota
clineb lineb 0 310f
coutb  outb  0 200f
ccmpb  vcmpb 0 250f

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vsensa) i(vsensb) v(vcma) v(vcmpa) v(vbna) v(vcna) v(vcpa) v(vfolda) v(ibiasa) v(vcmb) v(vcmpb) v(vbnb) v(vcnb) v(vcpb) v(vfoldb) v(ibiasb) v(pda) v(vddb)
tran 1n 3.1u uic

* ---------------------------------------------------------------- copy a
meas tran ia_end find i(vsensa) at=3u
let erra = abs(i(vsensa) - ia_end)/abs(ia_end)
meas tran ta_band when erra=0.05 fall=last
let ta_us = 1e6*(ta_band - 1u)
foreach node vcma vcmpa vbna vcna vcpa vfolda ibiasa
  meas tran end_$node find v($node) at=3u
  let err_$node = abs(v($node) - end_$node)
  meas tran t1_$node when err_$node=1m fall=last
end
let ta_1mv_us = 1e6*(vecmax(t1_vbna) - 1u)
let ta_1mv_us = 1e6*(max(max(max(t1_vbna, t1_vcna), max(t1_vcpa, t1_vfolda)), t1_ibiasa) - 1u)
let tcma_1mv_us = 1e6*(t1_vcma - 1u)
let tcmpa_1mv_us = 1e6*(t1_vcmpa - 1u)

* ---------------------------------------------------------------- copy b
meas tran ib_end find i(vsensb) at=3u
let errb = abs(i(vsensb) - ib_end)/abs(ib_end)
meas tran tb_band when errb=0.05 fall=last
let tb_us = 1e6*(tb_band - 1.1u)
foreach node vcmb vcmpb vbnb vcnb vcpb vfoldb ibiasb
  meas tran end_$node find v($node) at=3u
  let err_$node = abs(v($node) - end_$node)
  meas tran t1_$node when err_$node=1m fall=last
end
let tb_1mv_us = 1e6*(max(max(max(t1_vbnb, t1_vcnb), max(t1_vcpb, t1_vfoldb)), t1_ibiasb) - 1.1u)
let tcmb_1mv_us = 1e6*(t1_vcmb - 1.1u)
let tcmpb_1mv_us = 1e6*(t1_vcmpb - 1.1u)

let startup = max(max(ta_us, tb_us), 0)
let ibias_ua = -1e6*ia_end
echo "startup_us = $&startup"
echo "release_band_us = $&ta_us"
echo "ramp_band_us = $&tb_us"
echo "vcm_v = $&end_vcma"
echo "vcmp_v = $&end_vcmpa"
echo "ibias_ua = $&ibias_ua"
echo "release_bias_1mv_us = $&ta_1mv_us"
echo "release_vcm_1mv_us = $&tcma_1mv_us"
echo "release_vcmp_1mv_us = $&tcmpa_1mv_us"
echo "ramp_bias_1mv_us = $&tb_1mv_us"
echo "ramp_vcm_1mv_us = $&tcmb_1mv_us"
echo "ramp_vcmp_1mv_us = $&tcmpb_1mv_us"
.endc
.end
