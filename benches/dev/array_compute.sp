revmac array compute step with an ideal amplifier
* ----------------------------------------------------------------------------
* array_compute.sp -- step per row against VREF/16
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vref  vrefs 0 {vref}
rref  vrefs vref 100
vcm   vcm   0 0.26

* ---------------------------------------------------------------- ideal charge amplifier
* Development stand-in only. Reset holds out on line until 200 ns.
eamp   out 0 vcm line 1e5
sreset out line rst 0 swreset
vrst   rst 0 pwl(0 1 199n 1 200n 0)
.model swreset sw vt=0.5 vh=0.1 ron=100 roff=1e15

* ---------------------------------------------------------------- row inputs
* Row i is selected at 300 ns + i * 125 ns and stays selected. All rows are released
* together at 2400 ns.
vsel0   sel_in0   0 pulse(0 {vdd} 300n 0.5n 0.5n 2100n 10u)
vsel1   sel_in1   0 pulse(0 {vdd} 425n 0.5n 0.5n 1975n 10u)
vsel2   sel_in2   0 pulse(0 {vdd} 550n 0.5n 0.5n 1850n 10u)
vsel3   sel_in3   0 pulse(0 {vdd} 675n 0.5n 0.5n 1725n 10u)
vsel4   sel_in4   0 pulse(0 {vdd} 800n 0.5n 0.5n 1600n 10u)
vsel5   sel_in5   0 pulse(0 {vdd} 925n 0.5n 0.5n 1475n 10u)
vsel6   sel_in6   0 pulse(0 {vdd} 1050n 0.5n 0.5n 1350n 10u)
vsel7   sel_in7   0 pulse(0 {vdd} 1175n 0.5n 0.5n 1225n 10u)
vsel8   sel_in8   0 pulse(0 {vdd} 1300n 0.5n 0.5n 1100n 10u)
vsel9   sel_in9   0 pulse(0 {vdd} 1425n 0.5n 0.5n 975n 10u)
vsel10  sel_in10  0 pulse(0 {vdd} 1550n 0.5n 0.5n 850n 10u)
vsel11  sel_in11  0 pulse(0 {vdd} 1675n 0.5n 0.5n 725n 10u)
vsel12  sel_in12  0 pulse(0 {vdd} 1800n 0.5n 0.5n 600n 10u)
vsel13  sel_in13  0 pulse(0 {vdd} 1925n 0.5n 0.5n 475n 10u)
vsel14  sel_in14  0 pulse(0 {vdd} 2050n 0.5n 0.5n 350n 10u)
vsel15  sel_in15  0 pulse(0 {vdd} 2175n 0.5n 0.5n 225n 10u)
xbsel0   sel0   sel_in0   vdd 0 sg13g2_buf_1
xbsel1   sel1   sel_in1   vdd 0 sg13g2_buf_1
xbsel2   sel2   sel_in2   vdd 0 sg13g2_buf_1
xbsel3   sel3   sel_in3   vdd 0 sg13g2_buf_1
xbsel4   sel4   sel_in4   vdd 0 sg13g2_buf_1
xbsel5   sel5   sel_in5   vdd 0 sg13g2_buf_1
xbsel6   sel6   sel_in6   vdd 0 sg13g2_buf_1
xbsel7   sel7   sel_in7   vdd 0 sg13g2_buf_1
xbsel8   sel8   sel_in8   vdd 0 sg13g2_buf_1
xbsel9   sel9   sel_in9   vdd 0 sg13g2_buf_1
xbsel10  sel10  sel_in10  vdd 0 sg13g2_buf_1
xbsel11  sel11  sel_in11  vdd 0 sg13g2_buf_1
xbsel12  sel12  sel_in12  vdd 0 sg13g2_buf_1
xbsel13  sel13  sel_in13  vdd 0 sg13g2_buf_1
xbsel14  sel14  sel_in14  vdd 0 sg13g2_buf_1
xbsel15  sel15  sel_in15  vdd 0 sg13g2_buf_1

* ---------------------------------------------------------------- row drivers and array
xrowdrv sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 vdd 0 bl blb
+ il0 il1 il2 il3 il4 il5 il6 il7 il8 il9 il10 il11 il12 il13 il14 il15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rdata vref vdd 0 revmac_rowdrv
xarray il0 il1 il2 il3 il4 il5 il6 il7 il8 il9 il10 il11 il12 il13 il14 il15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl blb line out vdd 0 revmac_array

* ---------------------------------------------------------------- weights 0xA5C3
.ic v(xarray.xc0.q)={vdd} v(xarray.xc0.qb)={0}
.ic v(xarray.xc1.q)={vdd} v(xarray.xc1.qb)={0}
.ic v(xarray.xc2.q)={0} v(xarray.xc2.qb)={vdd}
.ic v(xarray.xc3.q)={0} v(xarray.xc3.qb)={vdd}
.ic v(xarray.xc4.q)={0} v(xarray.xc4.qb)={vdd}
.ic v(xarray.xc5.q)={0} v(xarray.xc5.qb)={vdd}
.ic v(xarray.xc6.q)={vdd} v(xarray.xc6.qb)={0}
.ic v(xarray.xc7.q)={vdd} v(xarray.xc7.qb)={0}
.ic v(xarray.xc8.q)={vdd} v(xarray.xc8.qb)={0}
.ic v(xarray.xc9.q)={0} v(xarray.xc9.qb)={vdd}
.ic v(xarray.xc10.q)={vdd} v(xarray.xc10.qb)={0}
.ic v(xarray.xc11.q)={0} v(xarray.xc11.qb)={vdd}
.ic v(xarray.xc12.q)={0} v(xarray.xc12.qb)={vdd}
.ic v(xarray.xc13.q)={vdd} v(xarray.xc13.qb)={0}
.ic v(xarray.xc14.q)={0} v(xarray.xc14.qb)={vdd}
.ic v(xarray.xc15.q)={vdd} v(xarray.xc15.qb)={0}

.save v(out) v(line) v(vref) v(xarray.bp0) v(xarray.bp2) v(il0)

.control
set num_threads=1
tran 0.05n 2700n

compose weight values 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1
let lsb = 0.55/16
let worst_error_lsb = 0
let worst_zero_lsb = 0
let k = 0
while k < 16
  let before = 300n + k*125n - 1n
  let after = 300n + k*125n + 120n
  meas tran out_before find v(out) at=$&before
  meas tran out_after find v(out) at=$&after
  let step_mv = (out_after - out_before)*1e3
  let error_lsb = (out_after - out_before)/lsb - weight[k]
  let w = weight[k]
  echo "row $&k weight $&w step_mv = $&step_mv error_lsb = $&error_lsb"
  if abs(error_lsb) gt worst_error_lsb
    let worst_error_lsb = abs(error_lsb)
  end
  if weight[k] eq 0
    if abs(error_lsb) gt worst_zero_lsb
      let worst_zero_lsb = abs(error_lsb)
    end
  end
  let k = k + 1
end

* ---------------------------------------------------------------- edges
* Row 0 carries weight 1. Settling is to 0.01 LSB of its final output.
meas tran out_final find v(out) at=420n
let band = out_final - 0.01*lsb
meas tran settle_s trig at=300n targ v(out) val=$&band rise=1
meas tran plate_fall_s trig at=300n targ v(xarray.bp0) val=0.0055 fall=1
let plate_high = 0.55 - 0.001
meas tran plate_rise_s trig at=2400n targ v(xarray.bp0) val=$&plate_high rise=1 td=2400n
meas tran out_total find v(out) at=2399n
meas tran out_start find v(out) at=299n
let levels = (out_total - out_start)/lsb
let settle_ns = settle_s*1e9
let plate_fall_ns = plate_fall_s*1e9
let plate_rise_ns = plate_rise_s*1e9
echo "levels = $&levels"
echo "worst_error_lsb = $&worst_error_lsb"
echo "worst_zero_lsb = $&worst_zero_lsb"
echo "settle_ns = $&settle_ns"
echo "plate_fall_ns = $&plate_fall_ns"
echo "plate_rise_ns = $&plate_rise_ns"
.endc
.end
