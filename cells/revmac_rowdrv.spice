* ----------------------------------------------------------------------------
* revmac_rowdrv.spice -- input line drivers and bit line periphery
* ----------------------------------------------------------------------------
.subckt revmac_rowdrv
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ wle0 wle1 wle2 wle3 wle4 wle5 wle6 wle7 wle8 wle9 wle10 wle11 wle12 wle13 wle14 wle15
+ wen wdata pchb sae bl blb il0 il1 il2 il3 il4 il5 il6 il7 il8 il9
+ il10 il11 il12 il13 il14 il15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9
+ wl10 wl11 wl12 wl13 wl14 wl15 rdata vref vdd vss

* ---------------------------------------------------------------- input line drivers
* The PMOS sources sit on VREF, and their shared well is tied to VREF as well, because
* a well at VDD would lift the threshold above the 0.55 V of gate drive at ss.
xilup0   il0   sel0   vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn0   il0   sel0   vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns
xilup1   il1   sel1   vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn1   il1   sel1   vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns
xilup2   il2   sel2   vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn2   il2   sel2   vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns
xilup3   il3   sel3   vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn3   il3   sel3   vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns
xilup4   il4   sel4   vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn4   il4   sel4   vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns
xilup5   il5   sel5   vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn5   il5   sel5   vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns
xilup6   il6   sel6   vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn6   il6   sel6   vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns
xilup7   il7   sel7   vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn7   il7   sel7   vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns
xilup8   il8   sel8   vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn8   il8   sel8   vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns
xilup9   il9   sel9   vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn9   il9   sel9   vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns
xilup10  il10  sel10  vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn10  il10  sel10  vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns
xilup11  il11  sel11  vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn11  il11  sel11  vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns
xilup12  il12  sel12  vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn12  il12  sel12  vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns
xilup13  il13  sel13  vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn13  il13  sel13  vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns
xilup14  il14  sel14  vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn14  il14  sel14  vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns
xilup15  il15  sel15  vref vref sg13_lv_pmos w=1u    l=0.3u   $ VSG 0.55 V, Cu back within 1 mV of VREF in 34 ns at ss
xildn15  il15  sel15  vss  vss  sg13_lv_nmos w=0.15u l=0.13u  $ minimum, full VDD drive still grounds Cu in about 1 ns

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
