* ----------------------------------------------------------------------------
* revmac_analog.spice -- analog column with its drivers and isolation
* ----------------------------------------------------------------------------
.subckt revmac_analog vdd vss vref vddl clk pd trim0 trim1 trim2 trim3
+ rst smpn smpp cmpen dac0 dac1 dac2 dac3 dac4
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ wen wbit pchb sae dec sense awake rstn rstl

* ---------------------------------------------------------------- blocks
xbias  pd vcm vcmp ibias vdd vss vbn vcn vcp vfold vref revmac_bias
xota   line out vcm rst_a pd ibias vdd vss vbn vcn vcp vfold revmac_ota
xarray il0 il1 il2 il3 il4 il5 il6 il7 il8 il9 il10 il11 il12 il13 il14 il15
+      wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+      bl blb line out vref vdd vss revmac_array
xrow   sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15
+      wle_a0 wle_a1 wle_a2 wle_a3 wle_a4 wle_a5 wle_a6 wle_a7 wle_a8 wle_a9 wle_a10 wle_a11 wle_a12 wle_a13 wle_a14 wle_a15
+      wen_a wbit_a pchb_a sae_a bl blb
+      il0 il1 il2 il3 il4 il5 il6 il7 il8 il9 il10 il11 il12 il13 il14 il15
+      wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+      sense vref vbn vdd vss revmac_rowdrv
xcdac  out vtp vtn smpp_a smpn_a dac0_a dac1_a dac2_a dac3_a dac4_a vcmp vref vdd vss revmac_cdac
* the comparator's inp is side N, so dec is high when the level is above the trial threshold
xcmp   vtn vtp cmpclk smpp_a trim0 trim1 trim2 trim3 dec vref vdd vss revmac_comparator

* ---------------------------------------------------------------- logic rail header
* Off in power-down, because the logic's leakage at the fast corner would reach the limit alone.
xhead  vddl pd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4   $ 2 mV drop at the logic's 1 mA edge peaks

* ---------------------------------------------------------------- wake synchroniser, always on
* PD or RST_N clears both flip-flops at once, and the release reaches awake at the second
* CLK edge. awake opens the isolation and, buffered as rstl, is the logic's only reset, so
* the logic rail has had one CLK period or more to come up when either happens.
xpdinv   pdb          pd           vdd vss sg13g2_inv_1
xclear   wake_clear_n rstn   pdb   vdd vss sg13g2_and2_1
xtie     wake_hi                   vdd vss sg13g2_tiehi
xwake1   wake1        clk wake_hi  wake_clear_n vdd vss sg13g2_dfrbpq_1
xwake2   awake        clk wake1    wake_clear_n vdd vss sg13g2_dfrbpq_1
xirst    rstl         awake        vdd vss sg13g2_buf_1

* ---------------------------------------------------------------- isolation gates, always on
xisel0   sel_a0 sel0 awake vdd vss sg13g2_and2_1
xisel1   sel_a1 sel1 awake vdd vss sg13g2_and2_1
xisel2   sel_a2 sel2 awake vdd vss sg13g2_and2_1
xisel3   sel_a3 sel3 awake vdd vss sg13g2_and2_1
xisel4   sel_a4 sel4 awake vdd vss sg13g2_and2_1
xisel5   sel_a5 sel5 awake vdd vss sg13g2_and2_1
xisel6   sel_a6 sel6 awake vdd vss sg13g2_and2_1
xisel7   sel_a7 sel7 awake vdd vss sg13g2_and2_1
xisel8   sel_a8 sel8 awake vdd vss sg13g2_and2_1
xisel9   sel_a9 sel9 awake vdd vss sg13g2_and2_1
xisel10  sel_a10 sel10 awake vdd vss sg13g2_and2_1
xisel11  sel_a11 sel11 awake vdd vss sg13g2_and2_1
xisel12  sel_a12 sel12 awake vdd vss sg13g2_and2_1
xisel13  sel_a13 sel13 awake vdd vss sg13g2_and2_1
xisel14  sel_a14 sel14 awake vdd vss sg13g2_and2_1
xisel15  sel_a15 sel15 awake vdd vss sg13g2_and2_1
xiwle0   wle_a0 wle0 awake vdd vss sg13g2_and2_1
xiwle1   wle_a1 wle1 awake vdd vss sg13g2_and2_1
xiwle2   wle_a2 wle2 awake vdd vss sg13g2_and2_1
xiwle3   wle_a3 wle3 awake vdd vss sg13g2_and2_1
xiwle4   wle_a4 wle4 awake vdd vss sg13g2_and2_1
xiwle5   wle_a5 wle5 awake vdd vss sg13g2_and2_1
xiwle6   wle_a6 wle6 awake vdd vss sg13g2_and2_1
xiwle7   wle_a7 wle7 awake vdd vss sg13g2_and2_1
xiwle8   wle_a8 wle8 awake vdd vss sg13g2_and2_1
xiwle9   wle_a9 wle9 awake vdd vss sg13g2_and2_1
xiwle10  wle_a10 wle10 awake vdd vss sg13g2_and2_1
xiwle11  wle_a11 wle11 awake vdd vss sg13g2_and2_1
xiwle12  wle_a12 wle12 awake vdd vss sg13g2_and2_1
xiwle13  wle_a13 wle13 awake vdd vss sg13g2_and2_1
xiwle14  wle_a14 wle14 awake vdd vss sg13g2_and2_1
xiwle15  wle_a15 wle15 awake vdd vss sg13g2_and2_1
xiwen   wen_a wen awake vdd vss sg13g2_and2_1
xisae   sae_a sae awake vdd vss sg13g2_and2_1
xicmp   cmpen_a cmpen awake vdd vss sg13g2_and2_1
* comparator clock: low (evaluate) only while CLK is low and the decide window is open
xclkinv clkb clk vdd vss sg13g2_inv_1
xcmpclk cmpclk cmpen_a clkb vdd vss sg13g2_nand2_1

* ---------------------------------------------------------------- held high while asleep
* A pair of NAND2s gives sig OR NOT awake. The reset switch and both CDACs stay in their
* idle state (reset closed, tracking), and pchb high holds the bit line precharge off.
xirsta   rst_inv   rst       awake vdd vss sg13g2_nand2_1
xirstb   rst_a     rst_inv   awake vdd vss sg13g2_nand2_1
xismpna  smpn_inv  smpn      awake vdd vss sg13g2_nand2_1
xismpnb  smpn_a    smpn_inv  awake vdd vss sg13g2_nand2_1
xismppa  smpp_inv  smpp      awake vdd vss sg13g2_nand2_1
xismppb  smpp_a    smpp_inv  awake vdd vss sg13g2_nand2_1
xipchba  pchb_inv  pchb      awake vdd vss sg13g2_nand2_1
xipchbb  pchb_a    pchb_inv  awake vdd vss sg13g2_nand2_1

* ---------------------------------------------------------------- held low while asleep
xidac0   dac0_a    dac0      awake vdd vss sg13g2_and2_1
xidac1   dac1_a    dac1      awake vdd vss sg13g2_and2_1
xidac2   dac2_a    dac2      awake vdd vss sg13g2_and2_1
xidac3   dac3_a    dac3      awake vdd vss sg13g2_and2_1
xidac4   dac4_a    dac4      awake vdd vss sg13g2_and2_1
xiwbit   wbit_a    wbit      awake vdd vss sg13g2_and2_1
.ends revmac_analog
