revmac array charge step of each row and of the feedback capacitor
* ----------------------------------------------------------------------------
* array_step.sp -- row charge steps against Cf/16
* ----------------------------------------------------------------------------
* Written by benches/make_array_step.py.

* ---------------------------------------------------------------- supplies
vdd     vdd     0      {vdd}
vrefsrc vref_in 0      {vref}
rref    vref_in vref   100

* ---------------------------------------------------------------- weights
* Every cell is written to 1 in the first 30 ns. The plates then charge to VREF through
* the link NMOS, well before the first row falls.
vwl     wl_in   0      pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)
rwl0    wl_in   wl0    100
rwl1    wl_in   wl1    100
rwl2    wl_in   wl2    100
rwl3    wl_in   wl3    100
rwl4    wl_in   wl4    100
rwl5    wl_in   wl5    100
rwl6    wl_in   wl6    100
rwl7    wl_in   wl7    100
rwl8    wl_in   wl8    100
rwl9    wl_in   wl9    100
rwl10   wl_in   wl10   100
rwl11   wl_in   wl11   100
rwl12   wl_in   wl12   100
rwl13   wl_in   wl13   100
rwl14   wl_in   wl14   100
rwl15   wl_in   wl15   100
vbl     bl_in   0      {vdd}
rbl     bl_in   bl     100
vblb    blb_in  0      0
rblb    blb_in  blb    100

* ---------------------------------------------------------------- input lines
* Row k falls from VREF to ground at 450 ns + k * 30 ns, as in the compute phase.
vil0    il_in0   0 pwl(0 {vref} 450n {vref} 451n 0)
ril0    il_in0   il0   100
vil1    il_in1   0 pwl(0 {vref} 480n {vref} 481n 0)
ril1    il_in1   il1   100
vil2    il_in2   0 pwl(0 {vref} 510n {vref} 511n 0)
ril2    il_in2   il2   100
vil3    il_in3   0 pwl(0 {vref} 540n {vref} 541n 0)
ril3    il_in3   il3   100
vil4    il_in4   0 pwl(0 {vref} 570n {vref} 571n 0)
ril4    il_in4   il4   100
vil5    il_in5   0 pwl(0 {vref} 600n {vref} 601n 0)
ril5    il_in5   il5   100
vil6    il_in6   0 pwl(0 {vref} 630n {vref} 631n 0)
ril6    il_in6   il6   100
vil7    il_in7   0 pwl(0 {vref} 660n {vref} 661n 0)
ril7    il_in7   il7   100
vil8    il_in8   0 pwl(0 {vref} 690n {vref} 691n 0)
ril8    il_in8   il8   100
vil9    il_in9   0 pwl(0 {vref} 720n {vref} 721n 0)
ril9    il_in9   il9   100
vil10   il_in10  0 pwl(0 {vref} 750n {vref} 751n 0)
ril10   il_in10  il10  100
vil11   il_in11  0 pwl(0 {vref} 780n {vref} 781n 0)
ril11   il_in11  il11  100
vil12   il_in12  0 pwl(0 {vref} 810n {vref} 811n 0)
ril12   il_in12  il12  100
vil13   il_in13  0 pwl(0 {vref} 840n {vref} 841n 0)
ril13   il_in13  il13  100
vil14   il_in14  0 pwl(0 {vref} 870n {vref} 871n 0)
ril14   il_in14  il14  100
vil15   il_in15  0 pwl(0 {vref} 900n {vref} 901n 0)
ril15   il_in15  il15  100

* ---------------------------------------------------------------- line and output
* The line sits at VCM. OUT rises by VREF at 940 ns to give the charge of Cf.
vline   line_in 0      0.26
rline   line_in line   100
vout    out_in  0      pwl(0 0.26 940n 0.26 941n {0.26 + vref})
rout    out_in  out    100

xarray  il0 il1 il2 il3 il4 il5 il6 il7 il8 il9 il10 il11 il12 il13 il14 il15
+       wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+       bl blb line out vref vdd 0 revmac_array

* ---------------------------------------------------------------- run
.control
set num_threads=1
save i(vline) v(out) v(il0)
tran 0.05n 975n 0 0.025n

* charge into the line for each step
meas tran q0 integ i(vline) from=448n to=476n
meas tran q1 integ i(vline) from=478n to=506n
meas tran q2 integ i(vline) from=508n to=536n
meas tran q3 integ i(vline) from=538n to=566n
meas tran q4 integ i(vline) from=568n to=596n
meas tran q5 integ i(vline) from=598n to=626n
meas tran q6 integ i(vline) from=628n to=656n
meas tran q7 integ i(vline) from=658n to=686n
meas tran q8 integ i(vline) from=688n to=716n
meas tran q9 integ i(vline) from=718n to=746n
meas tran q10 integ i(vline) from=748n to=776n
meas tran q11 integ i(vline) from=778n to=806n
meas tran q12 integ i(vline) from=808n to=836n
meas tran q13 integ i(vline) from=838n to=866n
meas tran q14 integ i(vline) from=868n to=896n
meas tran q15 integ i(vline) from=898n to=926n
meas tran qf integ i(vline) from=938n to=970n
meas tran il_high find v(il0) at=449n
meas tran out_low find v(out) at=939n
meas tran out_high find v(out) at=970n

* Rows fall and OUT rises, so a row's charge has the sign opposite to that of Cf.
let errors = vector(16)
let errors[0] = abs(-16 * (q0 / il_high) / (qf / (out_high - out_low)) - 1)
let errors[1] = abs(-16 * (q1 / il_high) / (qf / (out_high - out_low)) - 1)
let errors[2] = abs(-16 * (q2 / il_high) / (qf / (out_high - out_low)) - 1)
let errors[3] = abs(-16 * (q3 / il_high) / (qf / (out_high - out_low)) - 1)
let errors[4] = abs(-16 * (q4 / il_high) / (qf / (out_high - out_low)) - 1)
let errors[5] = abs(-16 * (q5 / il_high) / (qf / (out_high - out_low)) - 1)
let errors[6] = abs(-16 * (q6 / il_high) / (qf / (out_high - out_low)) - 1)
let errors[7] = abs(-16 * (q7 / il_high) / (qf / (out_high - out_low)) - 1)
let errors[8] = abs(-16 * (q8 / il_high) / (qf / (out_high - out_low)) - 1)
let errors[9] = abs(-16 * (q9 / il_high) / (qf / (out_high - out_low)) - 1)
let errors[10] = abs(-16 * (q10 / il_high) / (qf / (out_high - out_low)) - 1)
let errors[11] = abs(-16 * (q11 / il_high) / (qf / (out_high - out_low)) - 1)
let errors[12] = abs(-16 * (q12 / il_high) / (qf / (out_high - out_low)) - 1)
let errors[13] = abs(-16 * (q13 / il_high) / (qf / (out_high - out_low)) - 1)
let errors[14] = abs(-16 * (q14 / il_high) / (qf / (out_high - out_low)) - 1)
let errors[15] = abs(-16 * (q15 / il_high) / (qf / (out_high - out_low)) - 1)
let max_row_error_steps = vecmax(errors)
let cf_ff = qf / (out_high - out_low) * 1e15
print max_row_error_steps cf_ff
.endc

.end
