Floating plates, attempt 2: thick-oxide gate NMOS
=================================================

Row floating_plates, limit 0.05 LSB at every corner.

Change. The bit cell's thin-oxide gate NMOS (0.15/0.13 um), which leaks
286 pA from a W = 0 plate into its grounded IL at 0.3 V and ff 1.32 V 85 C,
was replaced by a thick-oxide sg13_hv_nmos of 1/0.45 um, which leaks 7.4 pA
there.

Result. ``signoff sim signoff/revmac.toml floating --corner ff_1p32V_85C
--samples 0`` on the extracted array gave 0.0104 LSB, and every transfer and
crossing row held. The specification allows sg13_lv transistors only, so the
cell went back to the thin-oxide device, the one of the thin-oxide sizes
that leaks least. The change was not kept.
