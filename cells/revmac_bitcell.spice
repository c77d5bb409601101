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
* With weight 0 the plate floats, and the gate NMOS is what drains it once il falls.
* The thick-oxide NMOS leaks 7 pA against 290 pA for the thin-oxide 0.15/0.13 um at
* ff 1.32 V 85 C. Its threshold is high at ss -40 C, so it is 1 um wide to pass the
* IL ramp current there without lagging.
xgate_n   il q  bp vss sg13_hv_nmos w=1u    l=0.45u   $ passes the IL ramp at ss -40 C, leaks 7 pA at ff 85 C
xgate_p   il qb bp vdd sg13_lv_pmos w=0.5u  l=0.3u    $ passes VREF at VSG 0.55 V, L 0.3 has the lowest VT at ss

.ends revmac_bitcell
