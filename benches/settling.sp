revmac settling: OUT at the P sample against OUT with the inputs held longer
* ----------------------------------------------------------------------------
* settling.sp -- compute-phase settling of OUT at level 16
* ----------------------------------------------------------------------------
* Written by benches/make_transfer.py. One operation at level 16 with every
* weight 1, the inputs held 500 ns past the P sample.

* ---------------------------------------------------------------- supplies
vdd     vdd     0    {vdd}
vrefsrc vref_in 0    {vref}
rref    vref_in vref 100

* ---------------------------------------------------------------- controls
vrst    rst_in  0 pwl(0 {vdd} 1062.5n {vdd} 1062.6n 0 2000.0n 0 2000.1n {vdd})
rrst    rst_in  rst_s 100
xbrst   rst rst_s vdd 0 sg13g2_buf_1
vsel0   sel_in0 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel0   sel_in0 sel_s0 100
xbsel0  sel0 sel_s0 vdd 0 sg13g2_buf_1
vsel1   sel_in1 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel1   sel_in1 sel_s1 100
xbsel1  sel1 sel_s1 vdd 0 sg13g2_buf_1
vsel2   sel_in2 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel2   sel_in2 sel_s2 100
xbsel2  sel2 sel_s2 vdd 0 sg13g2_buf_1
vsel3   sel_in3 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel3   sel_in3 sel_s3 100
xbsel3  sel3 sel_s3 vdd 0 sg13g2_buf_1
vsel4   sel_in4 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel4   sel_in4 sel_s4 100
xbsel4  sel4 sel_s4 vdd 0 sg13g2_buf_1
vsel5   sel_in5 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel5   sel_in5 sel_s5 100
xbsel5  sel5 sel_s5 vdd 0 sg13g2_buf_1
vsel6   sel_in6 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel6   sel_in6 sel_s6 100
xbsel6  sel6 sel_s6 vdd 0 sg13g2_buf_1
vsel7   sel_in7 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel7   sel_in7 sel_s7 100
xbsel7  sel7 sel_s7 vdd 0 sg13g2_buf_1
vsel8   sel_in8 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel8   sel_in8 sel_s8 100
xbsel8  sel8 sel_s8 vdd 0 sg13g2_buf_1
vsel9   sel_in9 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel9   sel_in9 sel_s9 100
xbsel9  sel9 sel_s9 vdd 0 sg13g2_buf_1
vsel10  sel_in10 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel10  sel_in10 sel_s10 100
xbsel10 sel10 sel_s10 vdd 0 sg13g2_buf_1
vsel11  sel_in11 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel11  sel_in11 sel_s11 100
xbsel11 sel11 sel_s11 vdd 0 sg13g2_buf_1
vsel12  sel_in12 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel12  sel_in12 sel_s12 100
xbsel12 sel12 sel_s12 vdd 0 sg13g2_buf_1
vsel13  sel_in13 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel13  sel_in13 sel_s13 100
xbsel13 sel13 sel_s13 vdd 0 sg13g2_buf_1
vsel14  sel_in14 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel14  sel_in14 sel_s14 100
xbsel14 sel14 sel_s14 vdd 0 sg13g2_buf_1
vsel15  sel_in15 0 pwl(0 0 1187.5n 0 1187.6n {vdd} 1900.0n {vdd} 1900.1n 0)
rsel15  sel_in15 sel_s15 100
xbsel15 sel15 sel_s15 vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- column core
xbias   0 vcm vcmp ibias vdd 0 vbn vcn vcp vfold vref revmac_bias
xota    line out vcm rst 0 ibias vdd 0 vbn vcn vcp vfold revmac_ota
xarray  il0 il1 il2 il3 il4 il5 il6 il7 il8 il9 il10 il11 il12 il13 il14 il15
+       wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb line out vref vdd 0 revmac_array
xrow    sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bl blb
+       il0 il1 il2 il3 il4 il5 il6 il7 il8 il9 il10 il11 il12 il13 il14 il15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rdata vref vbn vdd 0 revmac_rowdrv
xcdac   out vtp vtn vdd 0 0 0 0 0 vdd vcmp vref vdd 0 revmac_cdac

* ---------------------------------------------------------------- weights
.ic v(xarray.xc0.q)={vdd} v(xarray.xc0.qb)=0
.ic v(xarray.xc1.q)={vdd} v(xarray.xc1.qb)=0
.ic v(xarray.xc2.q)={vdd} v(xarray.xc2.qb)=0
.ic v(xarray.xc3.q)={vdd} v(xarray.xc3.qb)=0
.ic v(xarray.xc4.q)={vdd} v(xarray.xc4.qb)=0
.ic v(xarray.xc5.q)={vdd} v(xarray.xc5.qb)=0
.ic v(xarray.xc6.q)={vdd} v(xarray.xc6.qb)=0
.ic v(xarray.xc7.q)={vdd} v(xarray.xc7.qb)=0
.ic v(xarray.xc8.q)={vdd} v(xarray.xc8.qb)=0
.ic v(xarray.xc9.q)={vdd} v(xarray.xc9.qb)=0
.ic v(xarray.xc10.q)={vdd} v(xarray.xc10.qb)=0
.ic v(xarray.xc11.q)={vdd} v(xarray.xc11.qb)=0
.ic v(xarray.xc12.q)={vdd} v(xarray.xc12.qb)=0
.ic v(xarray.xc13.q)={vdd} v(xarray.xc13.qb)=0
.ic v(xarray.xc14.q)={vdd} v(xarray.xc14.qb)=0
.ic v(xarray.xc15.q)={vdd} v(xarray.xc15.qb)=0

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(vref) v(il0) v(il1) v(il2) v(il3) v(il4) v(il5) v(il6) v(il7) v(il8) v(il9) v(il10) v(il11) v(il12) v(il13) v(il14) v(il15)
tran 1n 1900n 0 2n uic

* OUT at the P sample and after the hold
meas tran vref_mean avg v(vref) from=1000n to=1100n
meas tran out_sample find v(out) at=1375n
meas tran out_before find v(out) at=1365n
meas tran out_held find v(out) at=1875n
let lsb = vref_mean/16
let settle_error_lsb = (out_held - out_sample)/lsb
let late_rise_mv = 1000*(out_sample - out_before)

* input-line ramps, selection to 50 mV
let ramp_ns = vector(16)
meas tran fall0 when v(il0)=0.05 fall=1 from=1187.5n
let ramp_ns[0] = 1e9*fall0 - 1187.5
meas tran fall1 when v(il1)=0.05 fall=1 from=1187.5n
let ramp_ns[1] = 1e9*fall1 - 1187.5
meas tran fall2 when v(il2)=0.05 fall=1 from=1187.5n
let ramp_ns[2] = 1e9*fall2 - 1187.5
meas tran fall3 when v(il3)=0.05 fall=1 from=1187.5n
let ramp_ns[3] = 1e9*fall3 - 1187.5
meas tran fall4 when v(il4)=0.05 fall=1 from=1187.5n
let ramp_ns[4] = 1e9*fall4 - 1187.5
meas tran fall5 when v(il5)=0.05 fall=1 from=1187.5n
let ramp_ns[5] = 1e9*fall5 - 1187.5
meas tran fall6 when v(il6)=0.05 fall=1 from=1187.5n
let ramp_ns[6] = 1e9*fall6 - 1187.5
meas tran fall7 when v(il7)=0.05 fall=1 from=1187.5n
let ramp_ns[7] = 1e9*fall7 - 1187.5
meas tran fall8 when v(il8)=0.05 fall=1 from=1187.5n
let ramp_ns[8] = 1e9*fall8 - 1187.5
meas tran fall9 when v(il9)=0.05 fall=1 from=1187.5n
let ramp_ns[9] = 1e9*fall9 - 1187.5
meas tran fall10 when v(il10)=0.05 fall=1 from=1187.5n
let ramp_ns[10] = 1e9*fall10 - 1187.5
meas tran fall11 when v(il11)=0.05 fall=1 from=1187.5n
let ramp_ns[11] = 1e9*fall11 - 1187.5
meas tran fall12 when v(il12)=0.05 fall=1 from=1187.5n
let ramp_ns[12] = 1e9*fall12 - 1187.5
meas tran fall13 when v(il13)=0.05 fall=1 from=1187.5n
let ramp_ns[13] = 1e9*fall13 - 1187.5
meas tran fall14 when v(il14)=0.05 fall=1 from=1187.5n
let ramp_ns[14] = 1e9*fall14 - 1187.5
meas tran fall15 when v(il15)=0.05 fall=1 from=1187.5n
let ramp_ns[15] = 1e9*fall15 - 1187.5
let slowest_ramp_ns = vecmax(ramp_ns)
let fastest_ramp_ns = vecmin(ramp_ns)
echo "settle_error_lsb = $&settle_error_lsb"
echo "late_rise_mv = $&late_rise_mv"
echo "slowest_ramp_ns = $&slowest_ramp_ns"
echo "fastest_ramp_ns = $&fastest_ramp_ns"
.endc
.end
