Gm, Z1, Z2 cell for the loop-gain extraction
* Z1 = r1 || c1 on the amplifier side x, Z2 = r2 || c2 on the load side y,
* and gm drawn out of x by v(y). Two extra poles give a finite margin.
.param lgv=1 lgi=0 gm=2m
gamp x 0 y 0 {gm}
r1   x 0 20k
c1   x 0 2p
r2   y 0 50k
c2   y 0 0.5p
vlg  x y dc 0 ac {lgv}
ilg  0 x dc 0 ac {lgi}
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 10g
wrdata voltage.txt v(x) v(y) i(vlg)
alterparam lgv=0
alterparam lgi=1
reset
ac dec 20 1 10g
wrdata current.txt v(x) v(y) i(vlg)
.endc
.end
