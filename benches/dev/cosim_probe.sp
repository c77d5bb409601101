cosim probe
.include benches/cosim/revmac_ctrl_cosim.spice
.model revmac_ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/revmac_ctrl.vvp"] delay=1p
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 62.4n 125n)
vrst rstn 0 pwl(0 0 30n 0 30.1n {vdd})
vstart start 0 pwl(0 0 900n 0 900.1n {vdd} 1030n {vdd} 1030.1n 0)
vx0 x0 0 {vdd}
vz z 0 0
vdec dec 0 {vdd}
xlogic clk rstn z start x0 x0 x0 x0 x0 x0 x0 x0 z z z z z z z z z z z z z z z dec z
+ rst smpn smpp cmpen dac0 dac1 dac2 dac3 dac4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15 wen wbit pchb sae rdata
+ code0 code1 code2 code3 code4 done ready vdd 0 revmac_ctrl_cosim
xb0 rstb rst vdd 0 sg13g2_buf_1
.control
set num_threads=1
tran 1n 2.4u
meas tran tdone when v(done)=0.6 rise=1
meas tran c4 find v(code4) at=2.35u
meas tran c0 find v(code0) at=2.35u
echo "tdone_ns = $&tdone"
echo "code4 = $&c4"
echo "code0 = $&c0"
.endc
.end
