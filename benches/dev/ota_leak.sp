revmac_ota line pin leakage at VCM
vdd  vdd  0 {vdd}
vref vref 0 {vref}
vpd  pd   0 0
vrst rst  0 0
xbias pd vcm vcmp ibias vdd 0 vbn vcn vcp vfold vref revmac_bias
xota  line out vcm rst pd ibias vdd 0 vbn vcn vcp vfold revmac_ota
vline line 0 0.26
vout  out  0 0.26
.control
set num_threads=1
op
print i(vline) @n.xota.xmr.nsg13_lv_nmos[ids]
alter vout dc=0.81
op
print i(vline) @n.xota.xmr.nsg13_lv_nmos[ids]
.endc
.end
