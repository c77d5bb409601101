* ----------------------------------------------------------------------------
* revmac_bias.spice -- constant-gm bias, VCM and VCMP
* ----------------------------------------------------------------------------
.subckt revmac_bias pd vcm vcmp ibias vdd vss vbn vcn vcp vfold vref

* ---------------------------------------------------------------- power-down inverter
xmi1 pdb  pd   vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ minimum, static input
xmi2 pdb  pd   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum

* ---------------------------------------------------------------- constant-gm core
xmn1 vbn  vbn  vss  vss  sg13_lv_nmos w=2u    l=2u ng=2   $ 0.9 uA, each 1 um finger is the 0.45 uA unit of every NMOS mirror
xmn2 pb   vbn  deg  vss  sg13_lv_nmos w=32u   l=2u ng=32  $ K = 16 halves the current's pull from core mismatch
xmp1 vbn  pb   vdd  vdd  sg13_lv_pmos w=4u    l=2u ng=2   $ 8 um2, the core pair whose mismatch moved the current most
xmp2 pb   pb   vdd  vdd  sg13_lv_pmos w=4u    l=2u ng=2   $ matched to xmp1
xrc  deg  vss  vss  rppd w=0.5u l=200u b=0              $ sets gm of xmn1, unit current as before; rppd for its low drift

* ---------------------------------------------------------------- start-up leg
xms1 ksrc pd   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u ng=1 $ off in power-down
xms5 kick vbn  ksrc vdd  sg13_lv_pmos w=0.15u l=20u ng=1 $ weak pull-up, 0.1 uA once vbn is up
xms2 kick vbn  vss  vss  sg13_lv_nmos w=1u    l=2u  ng=1  $ 0.45 uA once the core runs, overrides xms5
xms3 pb   kick vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ pulls pb down while the core is dead
xms4 kick pd   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1 $ keeps xms3 off in power-down

* ---------------------------------------------------------------- power-down clamps
xmpu pb   pdb  vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1 $ PMOS gates to VDD
xmpd vbn  pd   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ NMOS gates to ground

* ---------------------------------------------------------------- ota tail reference
xmno ibias vbn vss  vss  sg13_lv_nmos w=0.85u l=2u ng=1   $ 0.55 uA into the OTA tail diode

* ---------------------------------------------------------------- nmos cascode gate
* Self-cascode: xmcb runs in triode below xmca, so the fold nodes of the OTA sit a few
* thermal voltages above ground at every corner.
xmcs vcn  pb   vdd  vdd  sg13_lv_pmos w=1u    l=2u ng=1   $ 0.22 uA, L of the core PMOS
xmca vcn  vcn  vfold vss  sg13_lv_nmos w=0.2u  l=0.5u ng=1   $ current density of the OTA cascodes
xmcb vfold vcn vss  vss  sg13_lv_nmos w=0.15u l=5u   ng=1  $ long, 0.13 V across it at 27 C, PTAT

* ---------------------------------------------------------------- pmos cascode gate
xmds vcp  vbn  vss  vss  sg13_lv_nmos w=0.5u  l=2u ng=1   $ 0.3 uA
xmda vcp  vcp  cpb  vdd  sg13_lv_pmos w=0.45u l=0.5u ng=1 $ current density of the OTA PMOS cascodes
xmdb cpb  vcp  vdd  vdd  sg13_lv_pmos w=0.3u  l=1u ng=1   $ 0.11 V across it at 27 C, PTAT

* ---------------------------------------------------------------- reference divider
* VCM and the VCMP target are taps of VREF, so they hold over process and temperature.
* VCMP moves with the split of xrt and xrm (1 um of rhigh is about 1.3 mV). VCM drives only
* the OTA input gate and is left unbuffered. In power-down the string floats to VREF.
xrt  vref  cmpref vss rhigh w=0.5u l=200u b=0           $ 0.43 uA from VREF
xrm  cmpref vcm   vss rhigh w=0.5u l=7u   b=0           $ 10 mV between the taps
xrb  vcm   divlow vss rhigh w=0.5u l=185u b=0
xmsw divlow pdb vss vss  sg13_lv_nmos w=1u    l=0.13u ng=1 $ opens the string in power-down

* ---------------------------------------------------------------- vcmp buffer
xmbt btail pb  vdd  vdd  sg13_lv_pmos w=6u    l=2u ng=3   $ 1.35 uA, recovers from the CDAC P kick in about 60 ns
xmba bdio cmpref btail btail sg13_lv_pmos w=4u l=0.5u ng=1 $ gm/ID 20
xmbb vcmp vcmp btail btail sg13_lv_pmos w=4u  l=0.5u ng=1 $ matched to xmba
xmbc bdio bdio vss  vss  sg13_lv_nmos w=1u    l=1u ng=1   $ mirror load
xmbd vcmp bdio vss  vss  sg13_lv_nmos w=1u    l=1u ng=1   $ matched to xmbc
.ends revmac_bias
