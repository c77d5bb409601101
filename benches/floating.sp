revmac weight-0 plates: fifteen weight-0 rows selected beside one weight 1
* ----------------------------------------------------------------------------
* floating.sp -- error of OUT from weight-0 rows, plate levels
* ----------------------------------------------------------------------------
* Written by benches/make_transfer.py. W = 0001 with X = 0000, 0001, FFFE and
* FFFF, one operation of 1 us each.

* ---------------------------------------------------------------- supplies
vdd     vdd     0    {vdd}
vrefsrc vref_in 0    {vref}
rref    vref_in vref 100

* ---------------------------------------------------------------- controls
vrst    rst_in  0 pwl(0 {vdd} 1062.5n {vdd} 1062.6n 0 2000.0n 0 2000.1n {vdd} 2062.5n {vdd} 2062.6n 0 3000.0n 0 3000.1n {vdd} 3062.5n {vdd} 3062.6n 0 4000.0n 0 4000.1n {vdd} 4062.5n {vdd} 4062.6n 0 5000.0n 0 5000.1n {vdd})
rrst    rst_in  rst_s 100
xbrst   rst rst_s vdd 0 sg13g2_buf_1
vsel0   sel_in0 0 pwl(0 0 2187.5n 0 2187.6n {vdd} 2500.0n {vdd} 2500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
rsel0   sel_in0 sel_s0 100
xbsel0  sel0 sel_s0 vdd 0 sg13g2_buf_1
vsel1   sel_in1 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
rsel1   sel_in1 sel_s1 100
xbsel1  sel1 sel_s1 vdd 0 sg13g2_buf_1
vsel2   sel_in2 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
rsel2   sel_in2 sel_s2 100
xbsel2  sel2 sel_s2 vdd 0 sg13g2_buf_1
vsel3   sel_in3 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
rsel3   sel_in3 sel_s3 100
xbsel3  sel3 sel_s3 vdd 0 sg13g2_buf_1
vsel4   sel_in4 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
rsel4   sel_in4 sel_s4 100
xbsel4  sel4 sel_s4 vdd 0 sg13g2_buf_1
vsel5   sel_in5 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
rsel5   sel_in5 sel_s5 100
xbsel5  sel5 sel_s5 vdd 0 sg13g2_buf_1
vsel6   sel_in6 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
rsel6   sel_in6 sel_s6 100
xbsel6  sel6 sel_s6 vdd 0 sg13g2_buf_1
vsel7   sel_in7 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
rsel7   sel_in7 sel_s7 100
xbsel7  sel7 sel_s7 vdd 0 sg13g2_buf_1
vsel8   sel_in8 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
rsel8   sel_in8 sel_s8 100
xbsel8  sel8 sel_s8 vdd 0 sg13g2_buf_1
vsel9   sel_in9 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
rsel9   sel_in9 sel_s9 100
xbsel9  sel9 sel_s9 vdd 0 sg13g2_buf_1
vsel10  sel_in10 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
rsel10  sel_in10 sel_s10 100
xbsel10 sel10 sel_s10 vdd 0 sg13g2_buf_1
vsel11  sel_in11 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
rsel11  sel_in11 sel_s11 100
xbsel11 sel11 sel_s11 vdd 0 sg13g2_buf_1
vsel12  sel_in12 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
rsel12  sel_in12 sel_s12 100
xbsel12 sel12 sel_s12 vdd 0 sg13g2_buf_1
vsel13  sel_in13 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
rsel13  sel_in13 sel_s13 100
xbsel13 sel13 sel_s13 vdd 0 sg13g2_buf_1
vsel14  sel_in14 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
rsel14  sel_in14 sel_s14 100
xbsel14 sel14 sel_s14 vdd 0 sg13g2_buf_1
vsel15  sel_in15 0 pwl(0 0 3187.5n 0 3187.6n {vdd} 3500.0n {vdd} 3500.1n 0 4187.5n 0 4187.6n {vdd} 4500.0n {vdd} 4500.1n 0)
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
.ic v(xarray.xc1.q)=0 v(xarray.xc1.qb)={vdd}
.ic v(xarray.xc2.q)=0 v(xarray.xc2.qb)={vdd}
.ic v(xarray.xc3.q)=0 v(xarray.xc3.qb)={vdd}
.ic v(xarray.xc4.q)=0 v(xarray.xc4.qb)={vdd}
.ic v(xarray.xc5.q)=0 v(xarray.xc5.qb)={vdd}
.ic v(xarray.xc6.q)=0 v(xarray.xc6.qb)={vdd}
.ic v(xarray.xc7.q)=0 v(xarray.xc7.qb)={vdd}
.ic v(xarray.xc8.q)=0 v(xarray.xc8.qb)={vdd}
.ic v(xarray.xc9.q)=0 v(xarray.xc9.qb)={vdd}
.ic v(xarray.xc10.q)=0 v(xarray.xc10.qb)={vdd}
.ic v(xarray.xc11.q)=0 v(xarray.xc11.qb)={vdd}
.ic v(xarray.xc12.q)=0 v(xarray.xc12.qb)={vdd}
.ic v(xarray.xc13.q)=0 v(xarray.xc13.qb)={vdd}
.ic v(xarray.xc14.q)=0 v(xarray.xc14.qb)={vdd}
.ic v(xarray.xc15.q)=0 v(xarray.xc15.qb)={vdd}

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(line) v(vref) v(xarray.bp0) v(xarray.bp1) v(xarray.bp2) v(xarray.bp3) v(xarray.bp4) v(xarray.bp5) v(xarray.bp6) v(xarray.bp7) v(xarray.bp8) v(xarray.bp9) v(xarray.bp10) v(xarray.bp11) v(xarray.bp12) v(xarray.bp13) v(xarray.bp14) v(xarray.bp15)
tran 1n 5150n 0 2n uic
let swing = vector(4)
let index = 0
repeat 4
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

* error against the ideal step VREF/16
meas tran vref_mean avg v(vref) from=1u to=2u
let lsb = vref_mean/16
let error_zero = (swing[2] - swing[0])/lsb
let error_one = (swing[3] - swing[1])/lsb
let errors = vector(2)
let errors[0] = abs(error_zero)
let errors[1] = abs(error_one)
let float_error_lsb = vecmax(errors)
let clean_step_lsb = (swing[1] - swing[0])/lsb

* plates against VREF
let returned = vector(2)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp0) at=3125.0n
meas tran v_rail find v(vref) at=3125.0n
let returned[0] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp0) at=5125.0n
meas tran v_rail find v(vref) at=5125.0n
let returned[1] = 1000*abs(v_plate - v_rail)
let coupled = vector(30)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp1) at=3375.0n
meas tran v_rail find v(vref) at=3375.0n
let coupled[0] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp2) at=3375.0n
meas tran v_rail find v(vref) at=3375.0n
let coupled[1] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp3) at=3375.0n
meas tran v_rail find v(vref) at=3375.0n
let coupled[2] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp4) at=3375.0n
meas tran v_rail find v(vref) at=3375.0n
let coupled[3] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp5) at=3375.0n
meas tran v_rail find v(vref) at=3375.0n
let coupled[4] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp6) at=3375.0n
meas tran v_rail find v(vref) at=3375.0n
let coupled[5] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp7) at=3375.0n
meas tran v_rail find v(vref) at=3375.0n
let coupled[6] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp8) at=3375.0n
meas tran v_rail find v(vref) at=3375.0n
let coupled[7] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp9) at=3375.0n
meas tran v_rail find v(vref) at=3375.0n
let coupled[8] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp10) at=3375.0n
meas tran v_rail find v(vref) at=3375.0n
let coupled[9] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp11) at=3375.0n
meas tran v_rail find v(vref) at=3375.0n
let coupled[10] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp12) at=3375.0n
meas tran v_rail find v(vref) at=3375.0n
let coupled[11] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp13) at=3375.0n
meas tran v_rail find v(vref) at=3375.0n
let coupled[12] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp14) at=3375.0n
meas tran v_rail find v(vref) at=3375.0n
let coupled[13] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp15) at=3375.0n
meas tran v_rail find v(vref) at=3375.0n
let coupled[14] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp1) at=4375.0n
meas tran v_rail find v(vref) at=4375.0n
let coupled[15] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp2) at=4375.0n
meas tran v_rail find v(vref) at=4375.0n
let coupled[16] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp3) at=4375.0n
meas tran v_rail find v(vref) at=4375.0n
let coupled[17] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp4) at=4375.0n
meas tran v_rail find v(vref) at=4375.0n
let coupled[18] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp5) at=4375.0n
meas tran v_rail find v(vref) at=4375.0n
let coupled[19] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp6) at=4375.0n
meas tran v_rail find v(vref) at=4375.0n
let coupled[20] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp7) at=4375.0n
meas tran v_rail find v(vref) at=4375.0n
let coupled[21] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp8) at=4375.0n
meas tran v_rail find v(vref) at=4375.0n
let coupled[22] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp9) at=4375.0n
meas tran v_rail find v(vref) at=4375.0n
let coupled[23] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp10) at=4375.0n
meas tran v_rail find v(vref) at=4375.0n
let coupled[24] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp11) at=4375.0n
meas tran v_rail find v(vref) at=4375.0n
let coupled[25] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp12) at=4375.0n
meas tran v_rail find v(vref) at=4375.0n
let coupled[26] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp13) at=4375.0n
meas tran v_rail find v(vref) at=4375.0n
let coupled[27] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp14) at=4375.0n
meas tran v_rail find v(vref) at=4375.0n
let coupled[28] = 1000*abs(v_plate - v_rail)
let v_plate = 10
let v_rail = -10
meas tran v_plate find v(xarray.bp15) at=4375.0n
meas tran v_rail find v(vref) at=4375.0n
let coupled[29] = 1000*abs(v_plate - v_rail)
let w1_return_mv = vecmax(returned)
let w0_coupled_mv = vecmax(coupled)
let both = vector(2)
let both[0] = w1_return_mv
let both[1] = w0_coupled_mv
let plate_hold_mv = vecmax(both)
echo "float_error_lsb = $&float_error_lsb"
echo "error_level0_lsb = $&error_zero"
echo "error_level1_lsb = $&error_one"
echo "clean_step_lsb = $&clean_step_lsb"
echo "w1_return_mv = $&w1_return_mv"
echo "w0_coupled_mv = $&w0_coupled_mv"
echo "plate_hold_mv = $&plate_hold_mv"
.endc
.end
