revmac array write and read-back
* ----------------------------------------------------------------------------
* array_rw.sp -- write and read back a weight pattern
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supplies
vdda  vdda  0 {vdd}
vddr  vddr  0 {vdd}
vddb  vddb  0 {vdd}
vref  vrefs 0 {vref}
rref  vrefs vref 100

* ---------------------------------------------------------------- controls
* Cycle k starts with CLK rising at 100 ns + k * 125 ns. Precharge while CLK is high,
* word line with write or sense while CLK is low. Cycles 0-15 write 0xA5C3 (cell i
* gets bit i), 16-31 read it, 32-47 write the complement, 48-63 read that.
vpchb   pchb_in  0 pulse(0 {vdd} 162.5n 0.5n 0.5n 62n 125n 64)
vwen1   wen_in   wen_mid pulse(0 {vdd} 162.5n 0.5n 0.5n 62n 125n 16)
vwen2   wen_mid  0 pulse(0 {vdd} 4162.5n 0.5n 0.5n 62n 125n 16)
vsae1   sae_in   sae_mid pulse(0 {vdd} 2162.5n 0.5n 0.5n 62n 125n 16)
vsae2   sae_mid  0 pulse(0 {vdd} 6162.5n 0.5n 0.5n 62n 125n 16)
vwdata  wdata_in 0 pwl(0 0 100n 0 100.5n {vdd} 350n {vdd} 350.5n 0 850n 0 850.5n {vdd}
+ 1225n {vdd} 1225.5n 0 1350n 0 1350.5n {vdd} 1475n {vdd} 1475.5n 0 1725n 0 1725.5n {vdd}
+ 1850n {vdd} 1850.5n 0 1975n 0 1975.5n {vdd} 4100n {vdd} 4100.5n 0 4350n 0 4350.5n {vdd}
+ 4850n {vdd} 4850.5n 0 5225n 0 5225.5n {vdd} 5350n {vdd} 5350.5n 0 5475n 0 5475.5n {vdd}
+ 5725n {vdd} 5725.5n 0 5850n 0 5850.5n {vdd} 5975n {vdd} 5975.5n 0)
vwle0   wle_in0   0 pulse(0 {vdd} 162.5n 0.5n 0.5n 62n 2000n 4)
vwle1   wle_in1   0 pulse(0 {vdd} 287.5n 0.5n 0.5n 62n 2000n 4)
vwle2   wle_in2   0 pulse(0 {vdd} 412.5n 0.5n 0.5n 62n 2000n 4)
vwle3   wle_in3   0 pulse(0 {vdd} 537.5n 0.5n 0.5n 62n 2000n 4)
vwle4   wle_in4   0 pulse(0 {vdd} 662.5n 0.5n 0.5n 62n 2000n 4)
vwle5   wle_in5   0 pulse(0 {vdd} 787.5n 0.5n 0.5n 62n 2000n 4)
vwle6   wle_in6   0 pulse(0 {vdd} 912.5n 0.5n 0.5n 62n 2000n 4)
vwle7   wle_in7   0 pulse(0 {vdd} 1037.5n 0.5n 0.5n 62n 2000n 4)
vwle8   wle_in8   0 pulse(0 {vdd} 1162.5n 0.5n 0.5n 62n 2000n 4)
vwle9   wle_in9   0 pulse(0 {vdd} 1287.5n 0.5n 0.5n 62n 2000n 4)
vwle10  wle_in10  0 pulse(0 {vdd} 1412.5n 0.5n 0.5n 62n 2000n 4)
vwle11  wle_in11  0 pulse(0 {vdd} 1537.5n 0.5n 0.5n 62n 2000n 4)
vwle12  wle_in12  0 pulse(0 {vdd} 1662.5n 0.5n 0.5n 62n 2000n 4)
vwle13  wle_in13  0 pulse(0 {vdd} 1787.5n 0.5n 0.5n 62n 2000n 4)
vwle14  wle_in14  0 pulse(0 {vdd} 1912.5n 0.5n 0.5n 62n 2000n 4)
vwle15  wle_in15  0 pulse(0 {vdd} 2037.5n 0.5n 0.5n 62n 2000n 4)

xbpchb  pchb  pchb_in  vddb 0 sg13g2_buf_1
xbwen   wen   wen_in   vddb 0 sg13g2_buf_1
xbsae   sae   sae_in   vddb 0 sg13g2_buf_1
xbwdata wdata wdata_in vddb 0 sg13g2_buf_1
xbsel   sel   0        vddb 0 sg13g2_buf_1
xbwle0   wle0   wle_in0   vddb 0 sg13g2_buf_1
xbwle1   wle1   wle_in1   vddb 0 sg13g2_buf_1
xbwle2   wle2   wle_in2   vddb 0 sg13g2_buf_1
xbwle3   wle3   wle_in3   vddb 0 sg13g2_buf_1
xbwle4   wle4   wle_in4   vddb 0 sg13g2_buf_1
xbwle5   wle5   wle_in5   vddb 0 sg13g2_buf_1
xbwle6   wle6   wle_in6   vddb 0 sg13g2_buf_1
xbwle7   wle7   wle_in7   vddb 0 sg13g2_buf_1
xbwle8   wle8   wle_in8   vddb 0 sg13g2_buf_1
xbwle9   wle9   wle_in9   vddb 0 sg13g2_buf_1
xbwle10  wle10  wle_in10  vddb 0 sg13g2_buf_1
xbwle11  wle11  wle_in11  vddb 0 sg13g2_buf_1
xbwle12  wle12  wle_in12  vddb 0 sg13g2_buf_1
xbwle13  wle13  wle_in13  vddb 0 sg13g2_buf_1
xbwle14  wle14  wle_in14  vddb 0 sg13g2_buf_1
xbwle15  wle15  wle_in15  vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- row drivers and array
* Line and output are grounded, because the compute side takes no part in an access.
* A kit buffer stands in for the logic input that takes rdata.
xrowdrv sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel sel
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ wen wdata pchb sae bl blb
+ il0 il1 il2 il3 il4 il5 il6 il7 il8 il9 il10 il11 il12 il13 il14 il15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rdata vref 0 vddr 0 revmac_rowdrv
xarray il0 il1 il2 il3 il4 il5 il6 il7 il8 il9 il10 il11 il12 il13 il14 il15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ bl blb 0 0 vref vdda 0 revmac_array
xbrdata rdata_out rdata vddb 0 sg13g2_buf_1

* ---------------------------------------------------------------- initial weights
* Every cell starts opposite to the pattern, so each write must flip it.
.ic v(xarray.xc0.q)={0} v(xarray.xc0.qb)={vdd}
.ic v(xarray.xc1.q)={0} v(xarray.xc1.qb)={vdd}
.ic v(xarray.xc2.q)={vdd} v(xarray.xc2.qb)={0}
.ic v(xarray.xc3.q)={vdd} v(xarray.xc3.qb)={0}
.ic v(xarray.xc4.q)={vdd} v(xarray.xc4.qb)={0}
.ic v(xarray.xc5.q)={vdd} v(xarray.xc5.qb)={0}
.ic v(xarray.xc6.q)={0} v(xarray.xc6.qb)={vdd}
.ic v(xarray.xc7.q)={0} v(xarray.xc7.qb)={vdd}
.ic v(xarray.xc8.q)={0} v(xarray.xc8.qb)={vdd}
.ic v(xarray.xc9.q)={vdd} v(xarray.xc9.qb)={0}
.ic v(xarray.xc10.q)={0} v(xarray.xc10.qb)={vdd}
.ic v(xarray.xc11.q)={vdd} v(xarray.xc11.qb)={0}
.ic v(xarray.xc12.q)={vdd} v(xarray.xc12.qb)={0}
.ic v(xarray.xc13.q)={0} v(xarray.xc13.qb)={vdd}
.ic v(xarray.xc14.q)={vdd} v(xarray.xc14.qb)={0}
.ic v(xarray.xc15.q)={0} v(xarray.xc15.qb)={vdd}

.save v(vdda) v(rdata) v(bl) v(blb) v(wl0) v(wl2) i(vdda) i(vddr) i(vref)
.save v(xarray.xc0.q)
.save v(xarray.xc1.q)
.save v(xarray.xc2.q)
.save v(xarray.xc3.q)
.save v(xarray.xc4.q)
.save v(xarray.xc5.q)
.save v(xarray.xc6.q)
.save v(xarray.xc7.q)
.save v(xarray.xc8.q)
.save v(xarray.xc9.q)
.save v(xarray.xc10.q)
.save v(xarray.xc11.q)
.save v(xarray.xc12.q)
.save v(xarray.xc13.q)
.save v(xarray.xc14.q)
.save v(xarray.xc15.q)
.save v(xarray.xc0.qb) v(xarray.xc2.q)

.control
set num_threads=1
tran 0.1n 8400n

* ---------------------------------------------------------------- read-back
compose pattern values 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1
let half = 0.5*v(vdda)[0]
* Right answers are counted, so a comparison that cannot run shows up as errors.
let reads_right = 0
let cells_right = 0
let k = 0
while k < 16
  let sample = 100n + (17 + k)*125n + 1n
  meas tran got find v(rdata) at=$&sample
  if (got gt half) eq pattern[k]
    let reads_right = reads_right + 1
  end
  let sample = 100n + (49 + k)*125n + 1n
  meas tran got find v(rdata) at=$&sample
  if (got gt half) eq (1 - pattern[k])
    let reads_right = reads_right + 1
  end
  let k = k + 1
end

* ---------------------------------------------------------------- stored states
* Cells are checked at the end of each write phase, beside the read-back.
meas tran qa0 find v(xarray.xc0.q) at=2099n
meas tran qb0 find v(xarray.xc0.q) at=6099n
if (qa0 gt half) eq pattern[0]
  let cells_right = cells_right + 1
end
if (qb0 gt half) ne pattern[0]
  let cells_right = cells_right + 1
end
meas tran qa1 find v(xarray.xc1.q) at=2099n
meas tran qb1 find v(xarray.xc1.q) at=6099n
if (qa1 gt half) eq pattern[1]
  let cells_right = cells_right + 1
end
if (qb1 gt half) ne pattern[1]
  let cells_right = cells_right + 1
end
meas tran qa2 find v(xarray.xc2.q) at=2099n
meas tran qb2 find v(xarray.xc2.q) at=6099n
if (qa2 gt half) eq pattern[2]
  let cells_right = cells_right + 1
end
if (qb2 gt half) ne pattern[2]
  let cells_right = cells_right + 1
end
meas tran qa3 find v(xarray.xc3.q) at=2099n
meas tran qb3 find v(xarray.xc3.q) at=6099n
if (qa3 gt half) eq pattern[3]
  let cells_right = cells_right + 1
end
if (qb3 gt half) ne pattern[3]
  let cells_right = cells_right + 1
end
meas tran qa4 find v(xarray.xc4.q) at=2099n
meas tran qb4 find v(xarray.xc4.q) at=6099n
if (qa4 gt half) eq pattern[4]
  let cells_right = cells_right + 1
end
if (qb4 gt half) ne pattern[4]
  let cells_right = cells_right + 1
end
meas tran qa5 find v(xarray.xc5.q) at=2099n
meas tran qb5 find v(xarray.xc5.q) at=6099n
if (qa5 gt half) eq pattern[5]
  let cells_right = cells_right + 1
end
if (qb5 gt half) ne pattern[5]
  let cells_right = cells_right + 1
end
meas tran qa6 find v(xarray.xc6.q) at=2099n
meas tran qb6 find v(xarray.xc6.q) at=6099n
if (qa6 gt half) eq pattern[6]
  let cells_right = cells_right + 1
end
if (qb6 gt half) ne pattern[6]
  let cells_right = cells_right + 1
end
meas tran qa7 find v(xarray.xc7.q) at=2099n
meas tran qb7 find v(xarray.xc7.q) at=6099n
if (qa7 gt half) eq pattern[7]
  let cells_right = cells_right + 1
end
if (qb7 gt half) ne pattern[7]
  let cells_right = cells_right + 1
end
meas tran qa8 find v(xarray.xc8.q) at=2099n
meas tran qb8 find v(xarray.xc8.q) at=6099n
if (qa8 gt half) eq pattern[8]
  let cells_right = cells_right + 1
end
if (qb8 gt half) ne pattern[8]
  let cells_right = cells_right + 1
end
meas tran qa9 find v(xarray.xc9.q) at=2099n
meas tran qb9 find v(xarray.xc9.q) at=6099n
if (qa9 gt half) eq pattern[9]
  let cells_right = cells_right + 1
end
if (qb9 gt half) ne pattern[9]
  let cells_right = cells_right + 1
end
meas tran qa10 find v(xarray.xc10.q) at=2099n
meas tran qb10 find v(xarray.xc10.q) at=6099n
if (qa10 gt half) eq pattern[10]
  let cells_right = cells_right + 1
end
if (qb10 gt half) ne pattern[10]
  let cells_right = cells_right + 1
end
meas tran qa11 find v(xarray.xc11.q) at=2099n
meas tran qb11 find v(xarray.xc11.q) at=6099n
if (qa11 gt half) eq pattern[11]
  let cells_right = cells_right + 1
end
if (qb11 gt half) ne pattern[11]
  let cells_right = cells_right + 1
end
meas tran qa12 find v(xarray.xc12.q) at=2099n
meas tran qb12 find v(xarray.xc12.q) at=6099n
if (qa12 gt half) eq pattern[12]
  let cells_right = cells_right + 1
end
if (qb12 gt half) ne pattern[12]
  let cells_right = cells_right + 1
end
meas tran qa13 find v(xarray.xc13.q) at=2099n
meas tran qb13 find v(xarray.xc13.q) at=6099n
if (qa13 gt half) eq pattern[13]
  let cells_right = cells_right + 1
end
if (qb13 gt half) ne pattern[13]
  let cells_right = cells_right + 1
end
meas tran qa14 find v(xarray.xc14.q) at=2099n
meas tran qb14 find v(xarray.xc14.q) at=6099n
if (qa14 gt half) eq pattern[14]
  let cells_right = cells_right + 1
end
if (qb14 gt half) ne pattern[14]
  let cells_right = cells_right + 1
end
meas tran qa15 find v(xarray.xc15.q) at=2099n
meas tran qb15 find v(xarray.xc15.q) at=6099n
if (qa15 gt half) eq pattern[15]
  let cells_right = cells_right + 1
end
if (qb15 gt half) ne pattern[15]
  let cells_right = cells_right + 1
end

* ---------------------------------------------------------------- margins
* Cell 0 flips to 1 in cycle 0. Cells 0 and 2 hold 1 and 0 in reads 16 and 18.
meas tran write_s trig v(wl0) val=$&half rise=1 targ v(xarray.xc0.q) val=$&half rise=1
meas tran lift_high_v max v(xarray.xc0.qb) from=2162n to=2225n
meas tran lift_low_v max v(xarray.xc2.q) from=2412n to=2475n
meas tran rdata_fall_s trig at=2412.5n targ v(rdata) val=$&half fall=1 td=2412.5n
meas tran rdata_rise_s trig at=2912.5n targ v(rdata) val=$&half rise=1 td=2912.5n

* ---------------------------------------------------------------- idle current
meas tran idd_array avg i(vdda) from=8300n to=8400n
meas tran idd_rowdrv avg i(vddr) from=8300n to=8400n
meas tran iref avg i(vref) from=8300n to=8400n

let bit_errors = 32 - reads_right
let cell_errors = 32 - cells_right
echo "bit_errors = $&bit_errors"
echo "cell_errors = $&cell_errors"
let write_ns = write_s*1e9
let read_lift_v = max(lift_high_v, lift_low_v)
let rdata_ns = max(rdata_fall_s, rdata_rise_s)*1e9
let idle_cells_na = -idd_array*1e9
let idle_rowdrv_na = -idd_rowdrv*1e9
let idle_vref_na = -iref*1e9
echo "write_ns = $&write_ns"
echo "read_lift_v = $&read_lift_v"
echo "rdata_ns = $&rdata_ns"
echo "idle_cells_na = $&idle_cells_na"
echo "idle_rowdrv_na = $&idle_rowdrv_na"
echo "idle_vref_na = $&idle_vref_na"
.endc
.end
