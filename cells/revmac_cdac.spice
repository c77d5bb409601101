* ----------------------------------------------------------------------------
* revmac_cdac.spice -- pseudo-differential capacitor DAC with bottom-plate sampling
* ----------------------------------------------------------------------------
* The unit is one cap_cmim of 1.8 um x 1.8 um (about 5.1 fF). The offset capacitor
* of 7.5 units is seven units and one square of 1.27 um, whose ratio to the unit is
* 0.509 with its perimeter term, so every threshold moves by less than 0.01 LSB.
* The pull-ups on the VREF rail have their bulk at VREF, because with the bulk at
* VDD their body effect left the VREF-side plates too soft against the comparator
* kickback (0.1 LSB of code-dependent threshold error). While a plate tracks OUT
* above VREF their drain junction is forward biased by at most 0.26 V, which
* passes only femtoamperes.

.subckt revmac_cdac out vtp vtn smpp smpn dac0 dac1 dac2 dac3 dac4 vcmp vref vdd vss

* ---------------------------------------------------------------- side P timing
* The top switch takes smpp directly and opens on its edge. The bottom plates leave
* OUT only after the slow pair of inverters below, about 0.3 ns or more. The
* pull-downs are enabled a few ns after the pull-ups (psdn, weak pull-up), because
* plates that fell fast while the offset plate rose slowly pulled the top plate to
* -0.24 V at the sample of level 16 at ss. Plates that wait for their pull-down
* float up with the top plate for those few ns.
xmpsd1n  psd1 smpp vss  vss sg13_lv_nmos w=0.3u l=1u    $ L 1 for delay
xmpsd1p  psd1 smpp vdd  vdd sg13_lv_pmos w=0.3u l=1u    $ L 1 for delay
xmpsd2n  psd2 psd1 vss  vss sg13_lv_nmos w=0.3u l=1u    $ L 1 for delay
xmpsd2p  psd2 psd1 vdd  vdd sg13_lv_pmos w=0.3u l=1u    $ L 1 for delay
xmpslbn  pslb psd2 vss  vss sg13_lv_nmos w=0.5u l=0.13u $ sharp edge for late pair
xmpslbp  pslb psd2 vdd  vdd sg13_lv_pmos w=1u l=0.13u   $ sharp edge for late pair
xmpsln   psl  pslb vss  vss sg13_lv_nmos w=1u l=0.13u   $ drives 15 switch gates
xmpslp   psl  pslb vdd  vdd sg13_lv_pmos w=2u l=0.13u   $ drives 15 switch gates
xmpsdn   psdn psl  vss  vss sg13_lv_nmos w=0.5u l=0.13u $ drives 6 pull-down gates
xmpsdp   psdn psl  vdd  vdd sg13_lv_pmos w=0.3u l=4u    $ weak, pull-downs follow in ns

* ---------------------------------------------------------------- side N timing
xmnsd1n  nsd1 smpn vss  vss sg13_lv_nmos w=0.3u l=1u    $ L 1 for delay
xmnsd1p  nsd1 smpn vdd  vdd sg13_lv_pmos w=0.3u l=1u    $ L 1 for delay
xmnsd2n  nsd2 nsd1 vss  vss sg13_lv_nmos w=0.3u l=1u    $ L 1 for delay
xmnsd2p  nsd2 nsd1 vdd  vdd sg13_lv_pmos w=0.3u l=1u    $ L 1 for delay
xmnslbn  nslb nsd2 vss  vss sg13_lv_nmos w=0.5u l=0.13u $ sharp edge for late pair
xmnslbp  nslb nsd2 vdd  vdd sg13_lv_pmos w=1u l=0.13u   $ sharp edge for late pair
xmnsln   nsl  nslb vss  vss sg13_lv_nmos w=1u l=0.13u   $ drives 15 switch gates
xmnslp   nsl  nslb vdd  vdd sg13_lv_pmos w=2u l=0.13u   $ drives 15 switch gates
xmnsdn   nsdn nsl  vss  vss sg13_lv_nmos w=0.5u l=0.13u $ drives 5 pull-down gates
xmnsdp   nsdn nsl  vdd  vdd sg13_lv_pmos w=0.3u l=4u    $ weak, pull-downs follow in ns

* ---------------------------------------------------------------- top switches
xmtp     vtp  smpp vcmp vss sg13_lv_nmos w=0.5u l=0.13u $ small, for low charge injection
xmtn     vtn  smpn vcmp vss sg13_lv_nmos w=0.5u l=0.13u $ small, for low charge injection

* ---------------------------------------------------------------- side P bit inverses
xmib4n   ib4 dac4 vss vss sg13_lv_nmos w=0.3u l=0.13u   $ minimum logic
xmib4p   ib4 dac4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ minimum logic
xmib3n   ib3 dac3 vss vss sg13_lv_nmos w=0.3u l=0.13u   $ minimum logic
xmib3p   ib3 dac3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ minimum logic
xmib2n   ib2 dac2 vss vss sg13_lv_nmos w=0.3u l=0.13u   $ minimum logic
xmib2p   ib2 dac2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ minimum logic
xmib1n   ib1 dac1 vss vss sg13_lv_nmos w=0.3u l=0.13u   $ minimum logic
xmib1p   ib1 dac1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ minimum logic

* ---------------------------------------------------------------- side P bottom switches
* Each bit has a transmission gate to OUT and a tristate inverter on the VREF rail.
* The pull-up only has VSG = VREF, so it is the wide side. The pull-up and pull-down
* impedances differ, and the comparator kickback then moves the two top plates
* unequally, so neither side may be made weaker than here.
xmp4tn   bp4 psl  out  vss sg13_lv_nmos w=1u l=0.13u    $ tracks low OUT
xmp4tp   bp4 pslb out  vdd sg13_lv_pmos w=1u l=0.13u    $ tracks high OUT
xmp4ua   up4 ib4  vref vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55, settles 8 units
xmp4ue   bp4 psl  up4  vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55, settles 8 units
xmp4de   bp4 psdn dp4  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS, strong enough
xmp4da   dp4 ib4  vss  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS, strong enough

xmp3tn   bp3 psl  out  vss sg13_lv_nmos w=1u l=0.13u    $ tracks low OUT
xmp3tp   bp3 pslb out  vdd sg13_lv_pmos w=1u l=0.13u    $ tracks high OUT
xmp3ua   up3 ib3  vref vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55
xmp3ue   bp3 psl  up3  vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55
xmp3de   bp3 psdn dp3  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS
xmp3da   dp3 ib3  vss  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS

xmp2tn   bp2 psl  out  vss sg13_lv_nmos w=1u l=0.13u    $ tracks low OUT
xmp2tp   bp2 pslb out  vdd sg13_lv_pmos w=1u l=0.13u    $ tracks high OUT
xmp2ua   up2 ib2  vref vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55
xmp2ue   bp2 psl  up2  vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55
xmp2de   bp2 psdn dp2  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS
xmp2da   dp2 ib2  vss  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS

xmp1tn   bp1 psl  out  vss sg13_lv_nmos w=1u l=0.13u    $ tracks low OUT
xmp1tp   bp1 pslb out  vdd sg13_lv_pmos w=1u l=0.13u    $ tracks high OUT
xmp1ua   up1 ib1  vref vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55
xmp1ue   bp1 psl  up1  vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55
xmp1de   bp1 psdn dp1  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS
xmp1da   dp1 ib1  vss  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS

* extra unit, grounded after the sample
xmp0tn   bp0 psl  out  vss sg13_lv_nmos w=1u l=0.13u    $ tracks low OUT
xmp0tp   bp0 pslb out  vdd sg13_lv_pmos w=1u l=0.13u    $ tracks high OUT
xmp0d    bp0 psdn vss  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS

* offset capacitor, ground while tracking and VREF after
xmpou    bpo  psl  vref vref sg13_lv_pmos w=4u l=0.13u   $ VSG 0.55, matches side N
xmpod    bpo  psl  vss  vss sg13_lv_nmos w=1u l=0.13u   $ full VGS

* ---------------------------------------------------------------- side N bottom switches
* The offset capacitor of side N holds VREF through a device like that of side P,
* so both top plates see the same impedance when the comparator kicks them.
xmnou    bno  vss  vref vref sg13_lv_pmos w=4u l=0.13u   $ VSG 0.55, matches side P

xmn4tn   bn4 nsl  out  vss sg13_lv_nmos w=1u l=0.13u    $ tracks low OUT
xmn4tp   bn4 nslb out  vdd sg13_lv_pmos w=1u l=0.13u    $ tracks high OUT
xmn4ua   un4 dac4 vref vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55, settles 8 units
xmn4ue   bn4 nsl  un4  vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55, settles 8 units
xmn4de   bn4 nsdn dn4  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS
xmn4da   dn4 dac4 vss  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS

xmn3tn   bn3 nsl  out  vss sg13_lv_nmos w=1u l=0.13u    $ tracks low OUT
xmn3tp   bn3 nslb out  vdd sg13_lv_pmos w=1u l=0.13u    $ tracks high OUT
xmn3ua   un3 dac3 vref vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55
xmn3ue   bn3 nsl  un3  vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55
xmn3de   bn3 nsdn dn3  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS
xmn3da   dn3 dac3 vss  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS

xmn2tn   bn2 nsl  out  vss sg13_lv_nmos w=1u l=0.13u    $ tracks low OUT
xmn2tp   bn2 nslb out  vdd sg13_lv_pmos w=1u l=0.13u    $ tracks high OUT
xmn2ua   un2 dac2 vref vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55
xmn2ue   bn2 nsl  un2  vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55
xmn2de   bn2 nsdn dn2  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS
xmn2da   dn2 dac2 vss  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS

xmn1tn   bn1 nsl  out  vss sg13_lv_nmos w=1u l=0.13u    $ tracks low OUT
xmn1tp   bn1 nslb out  vdd sg13_lv_pmos w=1u l=0.13u    $ tracks high OUT
xmn1ua   un1 dac1 vref vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55
xmn1ue   bn1 nsl  un1  vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55
xmn1de   bn1 nsdn dn1  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS
xmn1da   dn1 dac1 vss  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS

xmn0tn   bn0 nsl  out  vss sg13_lv_nmos w=1u l=0.13u    $ tracks low OUT
xmn0tp   bn0 nslb out  vdd sg13_lv_pmos w=1u l=0.13u    $ tracks high OUT
xmn0ua   un0 dac0 vref vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55
xmn0ue   bn0 nsl  un0  vref sg13_lv_pmos w=4u l=0.13u    $ VSG 0.55
xmn0de   bn0 nsdn dn0  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS
xmn0da   dn0 dac0 vss  vss sg13_lv_nmos w=1u l=0.13u    $ full VGS

* ---------------------------------------------------------------- side P capacitors
xcp4a vtp bp4 cap_cmim w=1.8u l=1.8u
xcp4b vtp bp4 cap_cmim w=1.8u l=1.8u
xcp4c vtp bp4 cap_cmim w=1.8u l=1.8u
xcp4d vtp bp4 cap_cmim w=1.8u l=1.8u
xcp4e vtp bp4 cap_cmim w=1.8u l=1.8u
xcp4f vtp bp4 cap_cmim w=1.8u l=1.8u
xcp4g vtp bp4 cap_cmim w=1.8u l=1.8u
xcp4h vtp bp4 cap_cmim w=1.8u l=1.8u
xcp3a vtp bp3 cap_cmim w=1.8u l=1.8u
xcp3b vtp bp3 cap_cmim w=1.8u l=1.8u
xcp3c vtp bp3 cap_cmim w=1.8u l=1.8u
xcp3d vtp bp3 cap_cmim w=1.8u l=1.8u
xcp2a vtp bp2 cap_cmim w=1.8u l=1.8u
xcp2b vtp bp2 cap_cmim w=1.8u l=1.8u
xcp1a vtp bp1 cap_cmim w=1.8u l=1.8u
xcp0a vtp bp0 cap_cmim w=1.8u l=1.8u
xcpoa vtp bpo cap_cmim w=1.8u l=1.8u
xcpob vtp bpo cap_cmim w=1.8u l=1.8u
xcpoc vtp bpo cap_cmim w=1.8u l=1.8u
xcpod vtp bpo cap_cmim w=1.8u l=1.8u
xcpoe vtp bpo cap_cmim w=1.8u l=1.8u
xcpof vtp bpo cap_cmim w=1.8u l=1.8u
xcpog vtp bpo cap_cmim w=1.8u l=1.8u
xcpoh vtp bpo cap_cmim w=1.27u l=1.27u

* ---------------------------------------------------------------- side N capacitors
xcn4a vtn bn4 cap_cmim w=1.8u l=1.8u
xcn4b vtn bn4 cap_cmim w=1.8u l=1.8u
xcn4c vtn bn4 cap_cmim w=1.8u l=1.8u
xcn4d vtn bn4 cap_cmim w=1.8u l=1.8u
xcn4e vtn bn4 cap_cmim w=1.8u l=1.8u
xcn4f vtn bn4 cap_cmim w=1.8u l=1.8u
xcn4g vtn bn4 cap_cmim w=1.8u l=1.8u
xcn4h vtn bn4 cap_cmim w=1.8u l=1.8u
xcn3a vtn bn3 cap_cmim w=1.8u l=1.8u
xcn3b vtn bn3 cap_cmim w=1.8u l=1.8u
xcn3c vtn bn3 cap_cmim w=1.8u l=1.8u
xcn3d vtn bn3 cap_cmim w=1.8u l=1.8u
xcn2a vtn bn2 cap_cmim w=1.8u l=1.8u
xcn2b vtn bn2 cap_cmim w=1.8u l=1.8u
xcn1a vtn bn1 cap_cmim w=1.8u l=1.8u
xcn0a vtn bn0 cap_cmim w=1.8u l=1.8u
xcnoa vtn bno cap_cmim w=1.8u l=1.8u
xcnob vtn bno cap_cmim w=1.8u l=1.8u
xcnoc vtn bno cap_cmim w=1.8u l=1.8u
xcnod vtn bno cap_cmim w=1.8u l=1.8u
xcnoe vtn bno cap_cmim w=1.8u l=1.8u
xcnof vtn bno cap_cmim w=1.8u l=1.8u
xcnog vtn bno cap_cmim w=1.8u l=1.8u
xcnoh vtn bno cap_cmim w=1.27u l=1.27u

.ends revmac_cdac
