revmac_ota operating point in reset
vdd  vdd  0 {vdd}
vref vref 0 {vref}
vpd  pd   0 0
vrst rst  0 {vdd}
xbias pd vcm vcmp ibias vdd 0 vbn vcn vcp vfold vref revmac_bias
xota  line out vcm rst pd ibias vdd 0 vbn vcn vcp vfold revmac_ota
cl   out  0 100f
cline line 0 310f
.option method=gear reltol=1e-4
.control
set num_threads=1
op
print v(vdd) v(vcm) v(vcmp) v(out) v(line) v(vbn) v(vcn) v(vcp) v(ibias) v(xbias.pb) v(xota.foldl) v(xota.foldr) v(xota.mirror) v(xota.tail) v(xota.topl) v(xota.topr) v(vfold) v(xota.boost) v(xbias.cpb) v(xbias.kick) v(xbias.deg)
print i(vdd) i(vref)
print @n.xota.xm0.nsg13_lv_pmos[ids] @n.xota.xm3.nsg13_lv_nmos[ids] @n.xota.xm6.nsg13_lv_nmos[ids] @n.xbias.xmn1.nsg13_lv_nmos[ids] @n.xbias.xmn2.nsg13_lv_nmos[ids] @n.xbias.xmp1.nsg13_lv_pmos[ids] @n.xbias.xmp2.nsg13_lv_pmos[ids] @n.xbias.xms5.nsg13_lv_pmos[ids] @n.xbias.xmca.nsg13_lv_nmos[ids] @n.xbias.xmda.nsg13_lv_pmos[ids] @n.xbias.xmno.nsg13_lv_nmos[ids] @n.xbias.xms3.nsg13_lv_nmos[ids] @n.xbias.xmbt.nsg13_lv_pmos[ids]
let gm2 = @n.xota.xm2.nsg13_lv_pmos[gm]
let gds2 = @n.xota.xm2.nsg13_lv_pmos[gds]
let gds4 = @n.xota.xm4.nsg13_lv_nmos[gds]
let gm6 = @n.xota.xm6.nsg13_lv_nmos[gm]
let gmb6 = @n.xota.xm6.nsg13_lv_nmos[gmb]
let gds6 = @n.xota.xm6.nsg13_lv_nmos[gds]
let gds8 = @n.xota.xm8.nsg13_lv_pmos[gds]
let gm10 = @n.xota.xm10.nsg13_lv_pmos[gm]
let gmb10 = @n.xota.xm10.nsg13_lv_pmos[gmb]
let gds10 = @n.xota.xm10.nsg13_lv_pmos[gds]
let rn = (gm6+gmb6)/gds6/(gds4+gds2)
let rp = (gm10+gmb10)/gds10/gds8
let a = gm2*rn*rp/(rn+rp)
let gbst = @n.xota.xmg2.nsg13_lv_pmos[gm]
let gobst = @n.xota.xmg2.nsg13_lv_pmos[gds]+@n.xota.xmg4.nsg13_lv_nmos[gds]
print gbst gobst v(xota.gtail)
print gm2 gds2 gds4 gm6 gmb6 gds6 gds8 gm10 gmb10 gds10 rn rp a
.endc
.end
