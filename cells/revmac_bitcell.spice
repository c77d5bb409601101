* ----------------------------------------------------------------------------
* revmac_bitcell.spice -- 6T weight latch with driven compute plate
* ----------------------------------------------------------------------------
.subckt revmac_bitcell wl bl blb il bp vref vdd vss

* ---------------------------------------------------------------- latch
xup_q     q  qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u   $ weak pull-up for write margin at sf, long L cuts leakage
xup_qb    qb q  vdd vdd sg13_lv_pmos w=0.15u l=0.3u   $ as xup_q
xdown_q   q  qb vss vss sg13_lv_nmos w=0.3u  l=0.13u  $ twice the access width, read stays below the trip point at fs
xdown_qb  qb q  vss vss sg13_lv_nmos w=0.3u  l=0.13u  $ as xdown_q

* ---------------------------------------------------------------- access
xpass_q   bl  wl q  vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum device, beats xup_q on a write
xpass_qb  blb wl qb vss sg13_lv_nmos w=0.15u l=0.13u  $ as xpass_q

* ---------------------------------------------------------------- compute pair
* The plate follows IL when q is high and is held at VREF when qb is high, so it never
* floats. Both devices carry VREF with the source at VREF and the bulk at ground. L 0.3
* gives the lowest threshold at ss -40 C, where L 0.13 would pass VREF 14x slower.
xlink     il   q  bp vss sg13_lv_nmos w=0.15u l=0.3u  $ 6.4 uS at VGS 0.53 V, VSB 0.55 V at ss; plate within 1 mV in 29 ns
xhold     vref qb bp vss sg13_lv_nmos w=0.15u l=0.3u  $ as xlink; holds off the 2.7 nA of xlink at ff 85 C to 37 uV

.ends revmac_bitcell
