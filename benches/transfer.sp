revmac transfer: charge amplifier output over 17 popcount levels
* ----------------------------------------------------------------------------
* transfer.sp -- charge-amplifier transfer, INL, full scale, rails
* ----------------------------------------------------------------------------
* Written by benches/make_transfer.py. One operation of 1 us a level, every
* weight 1, rows 0 to n-1 selected for level n, CDAC P tracking OUT as its load.

* ---------------------------------------------------------------- supplies
vdd     vdd     0    {vdd}
vrefsrc vref_in 0    {vref}
rref    vref_in vref 100

* ---------------------------------------------------------------- controls
vrst    rst_in  0 pwl(0 {vdd} 1062.5n {vdd} 1062.6n 0 2000.0n 0 2000.1n {vdd} 2062.5n {vdd} 2062.6n 0 3000.0n 0 3000.1n {vdd} 3062.5n {vdd} 3062.6n 0 4000.0n 0 4000.1n {vdd} 4062.5n {vdd} 4062.6n 0 5000.0n 0 5000.1n {vdd} 5062.5n {vdd} 5062.6n 0 6000.0n 0 6000.1n {vdd} 6062.5n {vdd} 6062.6n 0 7000.0n 0 7000.1n {vdd} 7062.5n {vdd} 7062.6n 0 8000.0n 0 8000.1n {vdd} 8062.5n {vdd} 8062.6n 0 9000.0n 0 9000.1n {vdd} 9062.5n {vdd} 9062.6n 0 10000.0n 0 10000.1n {vdd} 10062.5n {vdd} 10062.6n 0 11000.0n 0 11000.1n {vdd} 11062.5n {vdd} 11062.6n 0 12000.0n 0 12000.1n {vdd} 12062.5n {vdd} 12062.6n 0 13000.0n 0 13000.1n {vdd} 13062.5n {vdd} 13062.6n 0 14000.0n 0 14000.1n {vdd} 14062.5n {vdd} 14062.6n 0 15000.0n 0 15000.1n {vdd} 15062.5n {vdd} 15062.6n 0 16000.0n 0 16000.1n {vdd} 16062.5n {vdd} 16062.6n 0 17000.0n 0 17000.1n {vdd} 17062.5n {vdd} 17062.6n 0 18000.0n 0 18000.1n {vdd})
rrst    rst_in  rst_s 100
xbrst   rst rst_s vdd 0 sg13g2_buf_1
vsel0   sel_in0 0 pwl(0 0 2187.5n 0 2187.6n {vdd} 2500.0n {vdd} 2500.1n 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0 5187.5n 0 5187.6n {vdd} 5500.0n {vdd} 5500.1n 0 6187.5n 0 6187.6n {vdd} 6500.0n {vdd} 6500.1n 0 7187.5n 0 7187.6n {vdd} 7500.0n {vdd} 7500.1n 0 8187.5n 0 8187.6n {vdd} 8500.0n {vdd} 8500.1n 0 9187.5n 0 9187.6n {vdd} 9500.0n {vdd} 9500.1n 0 10187.5n 0 10187.6n {vdd} 10500.0n {vdd} 10500.1n 0 11187.5n 0 11187.6n {vdd} 11500.0n {vdd} 11500.1n 0 12187.5n 0 12187.6n {vdd} 12500.0n {vdd} 12500.1n 0 13187.5n 0 13187.6n {vdd} 13500.0n {vdd} 13500.1n 0 14187.5n 0 14187.6n {vdd} 14500.0n {vdd} 14500.1n 0 15187.5n 0 15187.6n {vdd} 15500.0n {vdd} 15500.1n 0 16187.5n 0 16187.6n {vdd} 16500.0n {vdd} 16500.1n 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
rsel0   sel_in0 sel_s0 100
xbsel0  sel0 sel_s0 vdd 0 sg13g2_buf_1
vsel1   sel_in1 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0 5187.5n 0 5187.6n {vdd} 5500.0n {vdd} 5500.1n 0 6187.5n 0 6187.6n {vdd} 6500.0n {vdd} 6500.1n 0 7187.5n 0 7187.6n {vdd} 7500.0n {vdd} 7500.1n 0 8187.5n 0 8187.6n {vdd} 8500.0n {vdd} 8500.1n 0 9187.5n 0 9187.6n {vdd} 9500.0n {vdd} 9500.1n 0 10187.5n 0 10187.6n {vdd} 10500.0n {vdd} 10500.1n 0 11187.5n 0 11187.6n {vdd} 11500.0n {vdd} 11500.1n 0 12187.5n 0 12187.6n {vdd} 12500.0n {vdd} 12500.1n 0 13187.5n 0 13187.6n {vdd} 13500.0n {vdd} 13500.1n 0 14187.5n 0 14187.6n {vdd} 14500.0n {vdd} 14500.1n 0 15187.5n 0 15187.6n {vdd} 15500.0n {vdd} 15500.1n 0 16187.5n 0 16187.6n {vdd} 16500.0n {vdd} 16500.1n 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
rsel1   sel_in1 sel_s1 100
xbsel1  sel1 sel_s1 vdd 0 sg13g2_buf_1
vsel2   sel_in2 0 pwl(0 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0 5187.5n 0 5187.6n {vdd} 5500.0n {vdd} 5500.1n 0 6187.5n 0 6187.6n {vdd} 6500.0n {vdd} 6500.1n 0 7187.5n 0 7187.6n {vdd} 7500.0n {vdd} 7500.1n 0 8187.5n 0 8187.6n {vdd} 8500.0n {vdd} 8500.1n 0 9187.5n 0 9187.6n {vdd} 9500.0n {vdd} 9500.1n 0 10187.5n 0 10187.6n {vdd} 10500.0n {vdd} 10500.1n 0 11187.5n 0 11187.6n {vdd} 11500.0n {vdd} 11500.1n 0 12187.5n 0 12187.6n {vdd} 12500.0n {vdd} 12500.1n 0 13187.5n 0 13187.6n {vdd} 13500.0n {vdd} 13500.1n 0 14187.5n 0 14187.6n {vdd} 14500.0n {vdd} 14500.1n 0 15187.5n 0 15187.6n {vdd} 15500.0n {vdd} 15500.1n 0 16187.5n 0 16187.6n {vdd} 16500.0n {vdd} 16500.1n 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
rsel2   sel_in2 sel_s2 100
xbsel2  sel2 sel_s2 vdd 0 sg13g2_buf_1
vsel3   sel_in3 0 pwl(0 0 5187.5n 0 5187.6n {vdd} 5500.0n {vdd} 5500.1n 0 6187.5n 0 6187.6n {vdd} 6500.0n {vdd} 6500.1n 0 7187.5n 0 7187.6n {vdd} 7500.0n {vdd} 7500.1n 0 8187.5n 0 8187.6n {vdd} 8500.0n {vdd} 8500.1n 0 9187.5n 0 9187.6n {vdd} 9500.0n {vdd} 9500.1n 0 10187.5n 0 10187.6n {vdd} 10500.0n {vdd} 10500.1n 0 11187.5n 0 11187.6n {vdd} 11500.0n {vdd} 11500.1n 0 12187.5n 0 12187.6n {vdd} 12500.0n {vdd} 12500.1n 0 13187.5n 0 13187.6n {vdd} 13500.0n {vdd} 13500.1n 0 14187.5n 0 14187.6n {vdd} 14500.0n {vdd} 14500.1n 0 15187.5n 0 15187.6n {vdd} 15500.0n {vdd} 15500.1n 0 16187.5n 0 16187.6n {vdd} 16500.0n {vdd} 16500.1n 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
rsel3   sel_in3 sel_s3 100
xbsel3  sel3 sel_s3 vdd 0 sg13g2_buf_1
vsel4   sel_in4 0 pwl(0 0 6187.5n 0 6187.6n {vdd} 6500.0n {vdd} 6500.1n 0 7187.5n 0 7187.6n {vdd} 7500.0n {vdd} 7500.1n 0 8187.5n 0 8187.6n {vdd} 8500.0n {vdd} 8500.1n 0 9187.5n 0 9187.6n {vdd} 9500.0n {vdd} 9500.1n 0 10187.5n 0 10187.6n {vdd} 10500.0n {vdd} 10500.1n 0 11187.5n 0 11187.6n {vdd} 11500.0n {vdd} 11500.1n 0 12187.5n 0 12187.6n {vdd} 12500.0n {vdd} 12500.1n 0 13187.5n 0 13187.6n {vdd} 13500.0n {vdd} 13500.1n 0 14187.5n 0 14187.6n {vdd} 14500.0n {vdd} 14500.1n 0 15187.5n 0 15187.6n {vdd} 15500.0n {vdd} 15500.1n 0 16187.5n 0 16187.6n {vdd} 16500.0n {vdd} 16500.1n 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
rsel4   sel_in4 sel_s4 100
xbsel4  sel4 sel_s4 vdd 0 sg13g2_buf_1
vsel5   sel_in5 0 pwl(0 0 7187.5n 0 7187.6n {vdd} 7500.0n {vdd} 7500.1n 0 8187.5n 0 8187.6n {vdd} 8500.0n {vdd} 8500.1n 0 9187.5n 0 9187.6n {vdd} 9500.0n {vdd} 9500.1n 0 10187.5n 0 10187.6n {vdd} 10500.0n {vdd} 10500.1n 0 11187.5n 0 11187.6n {vdd} 11500.0n {vdd} 11500.1n 0 12187.5n 0 12187.6n {vdd} 12500.0n {vdd} 12500.1n 0 13187.5n 0 13187.6n {vdd} 13500.0n {vdd} 13500.1n 0 14187.5n 0 14187.6n {vdd} 14500.0n {vdd} 14500.1n 0 15187.5n 0 15187.6n {vdd} 15500.0n {vdd} 15500.1n 0 16187.5n 0 16187.6n {vdd} 16500.0n {vdd} 16500.1n 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
rsel5   sel_in5 sel_s5 100
xbsel5  sel5 sel_s5 vdd 0 sg13g2_buf_1
vsel6   sel_in6 0 pwl(0 0 8187.5n 0 8187.6n {vdd} 8500.0n {vdd} 8500.1n 0 9187.5n 0 9187.6n {vdd} 9500.0n {vdd} 9500.1n 0 10187.5n 0 10187.6n {vdd} 10500.0n {vdd} 10500.1n 0 11187.5n 0 11187.6n {vdd} 11500.0n {vdd} 11500.1n 0 12187.5n 0 12187.6n {vdd} 12500.0n {vdd} 12500.1n 0 13187.5n 0 13187.6n {vdd} 13500.0n {vdd} 13500.1n 0 14187.5n 0 14187.6n {vdd} 14500.0n {vdd} 14500.1n 0 15187.5n 0 15187.6n {vdd} 15500.0n {vdd} 15500.1n 0 16187.5n 0 16187.6n {vdd} 16500.0n {vdd} 16500.1n 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
rsel6   sel_in6 sel_s6 100
xbsel6  sel6 sel_s6 vdd 0 sg13g2_buf_1
vsel7   sel_in7 0 pwl(0 0 9187.5n 0 9187.6n {vdd} 9500.0n {vdd} 9500.1n 0 10187.5n 0 10187.6n {vdd} 10500.0n {vdd} 10500.1n 0 11187.5n 0 11187.6n {vdd} 11500.0n {vdd} 11500.1n 0 12187.5n 0 12187.6n {vdd} 12500.0n {vdd} 12500.1n 0 13187.5n 0 13187.6n {vdd} 13500.0n {vdd} 13500.1n 0 14187.5n 0 14187.6n {vdd} 14500.0n {vdd} 14500.1n 0 15187.5n 0 15187.6n {vdd} 15500.0n {vdd} 15500.1n 0 16187.5n 0 16187.6n {vdd} 16500.0n {vdd} 16500.1n 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
rsel7   sel_in7 sel_s7 100
xbsel7  sel7 sel_s7 vdd 0 sg13g2_buf_1
vsel8   sel_in8 0 pwl(0 0 10187.5n 0 10187.6n {vdd} 10500.0n {vdd} 10500.1n 0 11187.5n 0 11187.6n {vdd} 11500.0n {vdd} 11500.1n 0 12187.5n 0 12187.6n {vdd} 12500.0n {vdd} 12500.1n 0 13187.5n 0 13187.6n {vdd} 13500.0n {vdd} 13500.1n 0 14187.5n 0 14187.6n {vdd} 14500.0n {vdd} 14500.1n 0 15187.5n 0 15187.6n {vdd} 15500.0n {vdd} 15500.1n 0 16187.5n 0 16187.6n {vdd} 16500.0n {vdd} 16500.1n 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
rsel8   sel_in8 sel_s8 100
xbsel8  sel8 sel_s8 vdd 0 sg13g2_buf_1
vsel9   sel_in9 0 pwl(0 0 11187.5n 0 11187.6n {vdd} 11500.0n {vdd} 11500.1n 0 12187.5n 0 12187.6n {vdd} 12500.0n {vdd} 12500.1n 0 13187.5n 0 13187.6n {vdd} 13500.0n {vdd} 13500.1n 0 14187.5n 0 14187.6n {vdd} 14500.0n {vdd} 14500.1n 0 15187.5n 0 15187.6n {vdd} 15500.0n {vdd} 15500.1n 0 16187.5n 0 16187.6n {vdd} 16500.0n {vdd} 16500.1n 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
rsel9   sel_in9 sel_s9 100
xbsel9  sel9 sel_s9 vdd 0 sg13g2_buf_1
vsel10  sel_in10 0 pwl(0 0 12187.5n 0 12187.6n {vdd} 12500.0n {vdd} 12500.1n 0 13187.5n 0 13187.6n {vdd} 13500.0n {vdd} 13500.1n 0 14187.5n 0 14187.6n {vdd} 14500.0n {vdd} 14500.1n 0 15187.5n 0 15187.6n {vdd} 15500.0n {vdd} 15500.1n 0 16187.5n 0 16187.6n {vdd} 16500.0n {vdd} 16500.1n 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
rsel10  sel_in10 sel_s10 100
xbsel10 sel10 sel_s10 vdd 0 sg13g2_buf_1
vsel11  sel_in11 0 pwl(0 0 13187.5n 0 13187.6n {vdd} 13500.0n {vdd} 13500.1n 0 14187.5n 0 14187.6n {vdd} 14500.0n {vdd} 14500.1n 0 15187.5n 0 15187.6n {vdd} 15500.0n {vdd} 15500.1n 0 16187.5n 0 16187.6n {vdd} 16500.0n {vdd} 16500.1n 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
rsel11  sel_in11 sel_s11 100
xbsel11 sel11 sel_s11 vdd 0 sg13g2_buf_1
vsel12  sel_in12 0 pwl(0 0 14187.5n 0 14187.6n {vdd} 14500.0n {vdd} 14500.1n 0 15187.5n 0 15187.6n {vdd} 15500.0n {vdd} 15500.1n 0 16187.5n 0 16187.6n {vdd} 16500.0n {vdd} 16500.1n 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
rsel12  sel_in12 sel_s12 100
xbsel12 sel12 sel_s12 vdd 0 sg13g2_buf_1
vsel13  sel_in13 0 pwl(0 0 15187.5n 0 15187.6n {vdd} 15500.0n {vdd} 15500.1n 0 16187.5n 0 16187.6n {vdd} 16500.0n {vdd} 16500.1n 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
rsel13  sel_in13 sel_s13 100
xbsel13 sel13 sel_s13 vdd 0 sg13g2_buf_1
vsel14  sel_in14 0 pwl(0 0 16187.5n 0 16187.6n {vdd} 16500.0n {vdd} 16500.1n 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
rsel14  sel_in14 sel_s14 100
xbsel14 sel14 sel_s14 vdd 0 sg13g2_buf_1
vsel15  sel_in15 0 pwl(0 0 17187.5n 0 17187.6n {vdd} 17500.0n {vdd} 17500.1n 0)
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
save v(out) v(line)
tran 1n 18000n 0 2n uic
let swing = vector(17)
let index = 0
repeat 17
  let begin = 1e-06 + index*1e-06
  let t_ref = begin + 125n
  let t_sig = begin + 375n
  let v_ref = 10
  let v_sig = -10
  meas tran v_ref find v(out) at=$&t_ref
  meas tran v_sig find v(out) at=$&t_sig
  let swing[index] = v_sig - v_ref
  let index = index + 1
end

* linearity and full scale
let step = (swing[16] - swing[0])/16
let inl = abs((swing - swing[0] - step*vector(17))/step)
let inl_steps = vecmax(inl)
let full_scale_v = swing[16] - swing[0]
let step_mv = 1000*step
let offset_mv = 1000*swing[0]

* rails at level 16
meas tran line_low min v(line) from=17062.5n to=18000n
meas tran out_high max v(out) from=17062.5n to=18000n
meas tran out_low min v(out) from=17062.5n to=18000n
let line_min_v = line_low
let out_max_v = out_high
let out_min_v = out_low
echo "inl_steps = $&inl_steps"
echo "full_scale_v = $&full_scale_v"
echo "step_mv = $&step_mv"
echo "zero_level_mv = $&offset_mv"
echo "line_min_v = $&line_min_v"
echo "out_max_v = $&out_max_v"
echo "out_min_v = $&out_min_v"
.endc
.end
