* ----------------------------------------------------------------------------
* revmac_bitcell.spice -- 6T weight latch with compute gate
* ----------------------------------------------------------------------------
.subckt revmac_bitcell wl bl blb il bp vdd vss

* ---------------------------------------------------------------- latch
xup_q     q  qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u   $ weak pull-up for write margin at sf, long L cuts leakage
xup_qb    qb q  vdd vdd sg13_lv_pmos w=0.15u l=0.3u   $ as xup_q
xdown_q   q  qb vss vss sg13_lv_nmos w=0.3u  l=0.13u  $ twice the access width, read stays below the trip point at fs
xdown_qb  qb q  vss vss sg13_lv_nmos w=0.3u  l=0.13u  $ as xdown_q

* ---------------------------------------------------------------- access
xpass_q   bl  wl q  vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum device, beats xup_q on a write
xpass_qb  blb wl qb vss sg13_lv_nmos w=0.15u l=0.13u  $ as xpass_q

* ---------------------------------------------------------------- compute gate
* With weight 0 the NMOS is all that leaks from the floating plate once il falls. It is
* kept at minimum size, because in these models L 0.13 has a higher threshold than any
* longer device (7x less leakage than L 0.3 at ff 85 C).
xgate_n   il q  bp vss sg13_lv_nmos w=0.15u l=0.13u   $ minimum size, least leakage of a floating plate
xgate_p   il qb bp vdd sg13_lv_pmos w=0.5u  l=0.3u    $ passes VREF at VSG 0.55 V, L 0.3 has the lowest VT at ss

.ends revmac_bitcell
