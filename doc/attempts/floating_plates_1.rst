Floating plates, attempt 1: gate PMOS well on the plate
=======================================================

Row floating_plates, limit 0.05 LSB at every corner.

Change. The well of the bit cell's gate PMOS was tied to its compute plate,
so that the plate's junction no longer faced VDD.

Result. ``signoff sim signoff/revmac.toml floating --corner ff_1p32V_85C
--samples 0`` gave 0.305 LSB against 0.136 LSB before the change, because
the IL diffusion then coupled into the plate through the well. The change was
not kept.
