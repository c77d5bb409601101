* ----------------------------------------------------------------------------
* revmac_ota.spice -- folded-cascode charge amplifier
* ----------------------------------------------------------------------------
* The bias pins vbn, vcn, vcp and vfold follow the fixed ports. ibias is the tail
* reference: revmac_bias sinks 0.55 uA from it through the diode xmb.
.subckt revmac_ota line out vcm rst pd ibias vdd vss vbn vcn vcp vfold

* ---------------------------------------------------------------- tail
xmb  ibias ibias vdd  vdd  sg13_lv_pmos w=1u   l=1u ng=1   $ reference diode, 0.55 uA, L of the tail
xm0  tail  ibias vdd  vdd  sg13_lv_pmos w=12u  l=1u ng=12  $ 12 x diode, 6.6 uA tail

* ---------------------------------------------------------------- input pair
* Each input device sits in its own well tied to tail, so no body effect eats headroom.
xm1  foldl vcm   tail tail sg13_lv_pmos w=6u   l=0.5u ng=2 $ gm/ID 20 at 3.3 uA, L 0.5 for gain
xm2  foldr line  tail tail sg13_lv_pmos w=6u   l=0.5u ng=2 $ matched to xm1

* ---------------------------------------------------------------- folding sinks
xm3  foldl vbn   vss  vss  sg13_lv_nmos w=12u  l=2u ng=12  $ 12 x bias diode, 5.4 uA, L 2 for output resistance
xm4  foldr vbn   vss  vss  sg13_lv_nmos w=12u  l=2u ng=12  $ sets the slew current of OUT

* ---------------------------------------------------------------- nmos cascodes
xm5  mirror vcn  foldl vss sg13_lv_nmos w=1.5u l=0.5u ng=1 $ gm/ID 20 at 2.1 uA, short for a high fold pole
xm6  out   boost foldr vss sg13_lv_nmos w=1.5u l=0.5u ng=1   $ matched to xm5

* ---------------------------------------------------------------- gain boost
* The sg13_lv NMOS has an intrinsic gain of only 25 to 45, so the output cascode is
* regulated: foldr is held at vfold and the output resistance of that side rises about
* 15 fold. The left cascode feeds the mirror and needs no boost.
xmg0 gtail ibias vdd  vdd  sg13_lv_pmos w=1.5u l=1u ng=2   $ 0.8 uA, boost loop well above the main crossover
xmg1 gdiode vfold gtail vdd sg13_lv_pmos w=1u   l=1u ng=1 $ body at VDD and narrow: VSG above VGS of xm6
xmg2 boost foldr gtail vdd sg13_lv_pmos w=1u   l=1u ng=1 $ matched to xmg1
xmg3 gdiode gdiode vss vss sg13_lv_nmos w=1u   l=2u ng=1   $ mirror load
xmg4 boost gdiode vss vss  sg13_lv_nmos w=1u   l=2u ng=1   $ matched to xmg3

* ---------------------------------------------------------------- pmos cascode mirror
xm7  topl  mirror vdd vdd  sg13_lv_pmos w=3u   l=0.5u ng=1 $ gm/ID 22 at 2.1 uA, short for the mirror pole
xm8  topr  mirror vdd vdd  sg13_lv_pmos w=3u   l=0.5u ng=1 $ matched to xm7
xm9  mirror vcp  topl vdd  sg13_lv_pmos w=6u   l=0.5u ng=2 $ gm/ID 24 at 2.1 uA, saturated near 4 UT
xm10 out   vcp   topr vdd  sg13_lv_pmos w=6u   l=0.5u ng=2 $ matched to xm9

* ---------------------------------------------------------------- reset switch
* An NMOS alone, because OUT and LINE sit near VCM where a PMOS would barely conduct.
xmr  out   rst   line vss  sg13_lv_nmos w=1u   l=0.13u ng=1 $ about 3 kohm on, its pole above the reset loop crossover

* ---------------------------------------------------------------- power-down clamps
xmpo out   pd    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 $ holds OUT at ground
.ends revmac_ota
