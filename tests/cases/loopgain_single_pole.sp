single-pole loop for the loop-gain extraction
* gm drawn out of x by v(y): inverting, so the loop is negative feedback
.param lgv=1 lgi=0 gm=1m
gamp x 0 y 0 {gm}
ro   x 0 100k
co   x 0 1p
rl   y 0 1meg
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
