single-pole RC for the sampled-noise integration
* R C = 250 ns, the sample period, so the weighted variance is 2 kT/C (1 - 1/e)
.param rval=100k cval=2.5p
vin  in 0 dc 0 ac 1
r1   in x {rval}
c1   x 0 {cval}
.temp 27
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(x) vin dec 20 1k 10g
setplot noise1
wrdata rc.txt onoise_spectrum
.endc
.end
