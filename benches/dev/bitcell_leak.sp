revmac bit cell floating plate leakage
* ----------------------------------------------------------------------------
* bitcell_leak.sp -- charge lost by a weight-0 plate
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4

* ---------------------------------------------------------------- supplies
vdd   vdd   0 {vdd}
vcm   vcm   0 0.26
vwl   wloff 0 0

* ---------------------------------------------------------------- input line
* The input falls from VREF to ground at 10 ns and leaves the gate NMOS with its plate
* voltage across it.
vil   il 0 pwl(0 {vref} 10n {vref} 10.5n 0)

* ---------------------------------------------------------------- cells
* Cell float starts from the voltage at which its plate settles with il at VREF. Cell
* held starts at VREF. Cell read has its word line high on bit lines at VDD the whole
* time, which lifts its low node.
xfloat wloff vdd vdd il bpfloat vdd 0 revmac_bitcell
xheld  wloff vdd vdd il bpheld  vdd 0 revmac_bitcell
xread  vdd   vdd vdd il bpread  vdd 0 revmac_bitcell
xcufloat topfloat bpfloat cap_cmim w=3.3u l=3.3u
xcuheld  topheld  bpheld  cap_cmim w=3.3u l=3.3u
xcuread  topread  bpread  cap_cmim w=3.3u l=3.3u
vtopfloat vcm topfloat 0
vtopheld  vcm topheld  0
vtopread  vcm topread  0

.ic v(xfloat.q)=0 v(xfloat.qb)={vdd} v(xheld.q)=0 v(xheld.qb)={vdd}
.ic v(xread.q)=0 v(xread.qb)={vdd} v(bpheld)={vref} v(bpread)={vref}

.control
set num_threads=1
tran 0.1n 220n
meas tran plate_start_v find v(bpfloat) at=5n
meas tran q_float integ i(vtopfloat) from=20n to=220n
meas tran q_held integ i(vtopheld) from=20n to=220n
meas tran q_read integ i(vtopread) from=20n to=220n
meas tran lift_v max v(xread.q) from=20n to=220n
let plate_loss_fc = abs(q_float)*1e15
let plate_loss_vref_fc = abs(q_held)*1e15
let plate_loss_read_fc = abs(q_read)*1e15
echo "plate_start_v = $&plate_start_v"
echo "plate_loss_fc = $&plate_loss_fc"
echo "plate_loss_vref_fc = $&plate_loss_vref_fc"
echo "plate_loss_read_fc = $&plate_loss_read_fc"
echo "read_lift_v = $&lift_v"
.endc
.end
