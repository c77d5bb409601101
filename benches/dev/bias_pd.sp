revmac bias and OTA supply currents, active and in power-down
vref  vref 0 {vref}

* ---------------------------------------------------------------- copy a, power-down
vdba  vdba 0 {vdd}
vdoa  vdoa 0 {vdd}
vrfa  vref refa 0
vpda  pdina 0 {vdd}
xbpda pda pdina vdba 0 sg13g2_buf_1
xbiasa pda vcma vcmpa ibiasa vdba 0 vbna vcna vcpa vfolda refa revmac_bias
xotaa  linea outa vcma 0 pda ibiasa vdoa 0 vbna vcna vcpa vfolda revmac_ota
clinea linea 0 310f
couta  outa  0 200f

* ---------------------------------------------------------------- copy b, active
vdbb  vdbb 0 {vdd}
vdob  vdob 0 {vdd}
vrfb  vref refb 0
vpdb  pdinb 0 0
xbpdb pdb pdinb vdbb 0 sg13g2_buf_1
vrstb rstb 0 {vdd}
xbiasb pdb vcmb vcmpb ibiasb vdbb 0 vbnb vcnb vcpb vfoldb refb revmac_bias
xotab  lineb outb vcmb rstb pdb ibiasb vdob 0 vbnb vcnb vcpb vfoldb revmac_ota
clineb lineb 0 310f
coutb  outb  0 200f

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 2u
* the buffer's own leakage is part of the driver budget, so it stays on vdba only in copy a
meas tran ibpd avg i(vdba) from=1.5u to=2u
meas tran iopd avg i(vdoa) from=1.5u to=2u
meas tran irpd avg i(vrfa) from=1.5u to=2u
meas tran iba avg i(vdbb) from=1.5u to=2u
meas tran ioa avg i(vdob) from=1.5u to=2u
meas tran ira avg i(vrfb) from=1.5u to=2u
meas tran outpd find v(outa) at=2u
meas tran linepd find v(linea) at=2u
let pd_bias_ua = -1e6*ibpd + 1e6*irpd
let pd_ota_ua = -1e6*iopd
let pd_total_ua = pd_bias_ua + pd_ota_ua
let bias_ua = -1e6*iba + 1e6*ira
let bias_vref_ua = 1e6*ira
let ota_ua = -1e6*ioa
echo "pd_bias_ua = $&pd_bias_ua"
echo "pd_ota_ua = $&pd_ota_ua"
echo "pd_total_ua = $&pd_total_ua"
echo "bias_ua = $&bias_ua"
echo "bias_vref_ua = $&bias_vref_ua"
echo "ota_ua = $&ota_ua"
echo "out_pd_v = $&outpd"
echo "line_pd_v = $&linepd"
.endc
.end
