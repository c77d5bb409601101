* ----------------------------------------------------------------------------
* revmac_rowdrv.spice -- input line drivers and bit line periphery
* ----------------------------------------------------------------------------
.subckt revmac_rowdrv
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ wen wdata pchb sae bl blb il0 il1 il2 il3 il4 il5 il6 il7 il8 il9
+ il10 il11 il12 il13 il14 il15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 rdata vref vbn vdd vss

* ---------------------------------------------------------------- input line drivers
* Each IL falls as a current ramp that the OTA can follow, because a hard edge threw
* LINE below ground and OUT towards VDD. The ramp current is a copy of the bias unit
* (one 1 um finger of xmn1 in revmac_bias), so it follows the OTA's own slew current
* over corners, and it stops in power-down with the bias. The switches sit at IL and
* the current devices at the rails, so the current devices keep their gate-source
* voltage and inject no channel charge into IL. IL rises from xilup at VSG = VREF,
* which also holds IL at VREF when idle. The PMOS wells sit on VREF, because a well at
* VDD would lift the threshold above that drive at ss.
xilsw0   il0   sel0   ilp0   vref sg13_lv_pmos w=0.5u l=0.3u  $ L 0.3 has the lowest VT at ss
xilup0   ilp0   vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u  $ plate within 1 mV of VREF 112 ns after release at ss -40 C
xildn0   il0   sel0   ilm0   vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs0   ilm0   vbn    vss    vss  sg13_lv_nmos w=1u l=2u  $ one bias unit, plate within 1 mV of ground in 116 ns at ss -40 C
xilsw1   il1   sel1   ilp1   vref sg13_lv_pmos w=0.5u l=0.3u
xilup1   ilp1   vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u
xildn1   il1   sel1   ilm1   vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs1   ilm1   vbn    vss    vss  sg13_lv_nmos w=1u l=2u
xilsw2   il2   sel2   ilp2   vref sg13_lv_pmos w=0.5u l=0.3u
xilup2   ilp2   vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u
xildn2   il2   sel2   ilm2   vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs2   ilm2   vbn    vss    vss  sg13_lv_nmos w=1u l=2u
xilsw3   il3   sel3   ilp3   vref sg13_lv_pmos w=0.5u l=0.3u
xilup3   ilp3   vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u
xildn3   il3   sel3   ilm3   vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs3   ilm3   vbn    vss    vss  sg13_lv_nmos w=1u l=2u
xilsw4   il4   sel4   ilp4   vref sg13_lv_pmos w=0.5u l=0.3u
xilup4   ilp4   vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u
xildn4   il4   sel4   ilm4   vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs4   ilm4   vbn    vss    vss  sg13_lv_nmos w=1u l=2u
xilsw5   il5   sel5   ilp5   vref sg13_lv_pmos w=0.5u l=0.3u
xilup5   ilp5   vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u
xildn5   il5   sel5   ilm5   vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs5   ilm5   vbn    vss    vss  sg13_lv_nmos w=1u l=2u
xilsw6   il6   sel6   ilp6   vref sg13_lv_pmos w=0.5u l=0.3u
xilup6   ilp6   vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u
xildn6   il6   sel6   ilm6   vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs6   ilm6   vbn    vss    vss  sg13_lv_nmos w=1u l=2u
xilsw7   il7   sel7   ilp7   vref sg13_lv_pmos w=0.5u l=0.3u
xilup7   ilp7   vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u
xildn7   il7   sel7   ilm7   vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs7   ilm7   vbn    vss    vss  sg13_lv_nmos w=1u l=2u
xilsw8   il8   sel8   ilp8   vref sg13_lv_pmos w=0.5u l=0.3u
xilup8   ilp8   vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u
xildn8   il8   sel8   ilm8   vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs8   ilm8   vbn    vss    vss  sg13_lv_nmos w=1u l=2u
xilsw9   il9   sel9   ilp9   vref sg13_lv_pmos w=0.5u l=0.3u
xilup9   ilp9   vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u
xildn9   il9   sel9   ilm9   vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs9   ilm9   vbn    vss    vss  sg13_lv_nmos w=1u l=2u
xilsw10  il10  sel10  ilp10  vref sg13_lv_pmos w=0.5u l=0.3u
xilup10  ilp10  vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u
xildn10  il10  sel10  ilm10  vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs10  ilm10  vbn    vss    vss  sg13_lv_nmos w=1u l=2u
xilsw11  il11  sel11  ilp11  vref sg13_lv_pmos w=0.5u l=0.3u
xilup11  ilp11  vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u
xildn11  il11  sel11  ilm11  vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs11  ilm11  vbn    vss    vss  sg13_lv_nmos w=1u l=2u
xilsw12  il12  sel12  ilp12  vref sg13_lv_pmos w=0.5u l=0.3u
xilup12  ilp12  vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u
xildn12  il12  sel12  ilm12  vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs12  ilm12  vbn    vss    vss  sg13_lv_nmos w=1u l=2u
xilsw13  il13  sel13  ilp13  vref sg13_lv_pmos w=0.5u l=0.3u
xilup13  ilp13  vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u
xildn13  il13  sel13  ilm13  vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs13  ilm13  vbn    vss    vss  sg13_lv_nmos w=1u l=2u
xilsw14  il14  sel14  ilp14  vref sg13_lv_pmos w=0.5u l=0.3u
xilup14  ilp14  vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u
xildn14  il14  sel14  ilm14  vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs14  ilm14  vbn    vss    vss  sg13_lv_nmos w=1u l=2u
xilsw15  il15  sel15  ilp15  vref sg13_lv_pmos w=0.5u l=0.3u
xilup15  ilp15  vss    vref   vref sg13_lv_pmos w=0.5u l=0.3u
xildn15  il15  sel15  ilm15  vss  sg13_lv_nmos w=0.15u l=0.13u
xilcs15  ilm15  vbn    vss    vss  sg13_lv_nmos w=1u l=2u

* ---------------------------------------------------------------- word line buffers
xwlan0   wlb0   wle0   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap0   wlb0   wle0   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn0   wl0    wlb0   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp0   wl0    wlb0   vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle
xwlan1   wlb1   wle1   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap1   wlb1   wle1   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn1   wl1    wlb1   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp1   wl1    wlb1   vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle
xwlan2   wlb2   wle2   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap2   wlb2   wle2   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn2   wl2    wlb2   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp2   wl2    wlb2   vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle
xwlan3   wlb3   wle3   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap3   wlb3   wle3   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn3   wl3    wlb3   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp3   wl3    wlb3   vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle
xwlan4   wlb4   wle4   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap4   wlb4   wle4   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn4   wl4    wlb4   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp4   wl4    wlb4   vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle
xwlan5   wlb5   wle5   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap5   wlb5   wle5   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn5   wl5    wlb5   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp5   wl5    wlb5   vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle
xwlan6   wlb6   wle6   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap6   wlb6   wle6   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn6   wl6    wlb6   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp6   wl6    wlb6   vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle
xwlan7   wlb7   wle7   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap7   wlb7   wle7   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn7   wl7    wlb7   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp7   wl7    wlb7   vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle
xwlan8   wlb8   wle8   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap8   wlb8   wle8   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn8   wl8    wlb8   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp8   wl8    wlb8   vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle
xwlan9   wlb9   wle9   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap9   wlb9   wle9   vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn9   wl9    wlb9   vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp9   wl9    wlb9   vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle
xwlan10  wlb10  wle10  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap10  wlb10  wle10  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn10  wl10   wlb10  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp10  wl10   wlb10  vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle
xwlan11  wlb11  wle11  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap11  wlb11  wle11  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn11  wl11   wlb11  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp11  wl11   wlb11  vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle
xwlan12  wlb12  wle12  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap12  wlb12  wle12  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn12  wl12   wlb12  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp12  wl12   wlb12  vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle
xwlan13  wlb13  wle13  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap13  wlb13  wle13  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn13  wl13   wlb13  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp13  wl13   wlb13  vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle
xwlan14  wlb14  wle14  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap14  wlb14  wle14  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn14  wl14   wlb14  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp14  wl14   wlb14  vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle
xwlan15  wlb15  wle15  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is one buffer gate
xwlap15  wlb15  wle15  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS for a balanced edge
xwlbn15  wl15   wlb15  vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum, load is two access gates
xwlbp15  wl15   wlb15  vdd vdd sg13_lv_pmos w=0.3u  l=0.3u   $ L 0.3 leaks a quarter of L 0.13 when idle

* ---------------------------------------------------------------- bit line precharge
xpre_bl   bl  pchb vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ bit lines of about 10 fF back to VDD within a few ns
xpre_blb  blb pchb vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ as xpre_bl

* ---------------------------------------------------------------- write driver
* Only the side that must go low is driven. The other stays at its precharge level,
* so a write must follow a precharge half-cycle.
xwdinvn   wdatab wdata vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum
xwdinvp   wdatab wdata vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS
xwen_bl   bl     wen    wbl  vss sg13_lv_nmos w=0.6u l=0.13u  $ stack of two is four access widths, flips the cell at sf
xwdat_bl  wbl    wdatab vss  vss sg13_lv_nmos w=0.6u l=0.13u  $ as xwen_bl
xwen_blb  blb    wen    wblb vss sg13_lv_nmos w=0.6u l=0.13u  $ as xwen_bl
xwdat_blb wblb   wdata  vss  vss sg13_lv_nmos w=0.6u l=0.13u  $ as xwen_bl

* ---------------------------------------------------------------- read sense latch
* A bit line that falls while sae is high sets its side of the latch. Both lines high
* (precharge, idle) hold it, so rdata stays valid after sae and the word line fall.
xsaeinvn  saeb sae vss vss sg13_lv_nmos w=0.15u l=0.13u  $ minimum
xsaeinvp  saeb sae vdd vdd sg13_lv_pmos w=0.3u  l=0.13u  $ minimum, twice the NMOS
xsetbl    rset   blb  vdd   vdd sg13_lv_pmos w=0.5u l=0.13u  $ overpowers the keeper NMOS about tenfold
xsetsae   rdata  saeb rset  vdd sg13_lv_pmos w=0.5u l=0.13u  $ as xsetbl
xclrbl    rclr   bl   vdd   vdd sg13_lv_pmos w=0.5u l=0.13u  $ as xsetbl
xclrsae   rdatab saeb rclr  vdd sg13_lv_pmos w=0.5u l=0.13u  $ as xsetbl
xkeepn    rdata  rdatab vss vss sg13_lv_nmos w=0.15u l=0.5u  $ weak keeper, long L
xkeepp    rdata  rdatab vdd vdd sg13_lv_pmos w=0.3u  l=0.13u $ holds rdata high
xkeepbn   rdatab rdata  vss vss sg13_lv_nmos w=0.15u l=0.5u  $ weak keeper, long L
xkeepbp   rdatab rdata  vdd vdd sg13_lv_pmos w=0.3u  l=0.13u $ holds rdatab high

.ends revmac_rowdrv
