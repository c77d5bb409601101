* ----------------------------------------------------------------------------
* revmac_comparator.spice -- PMOS-input StrongARM with capacitive offset trim
* ----------------------------------------------------------------------------

.subckt revmac_comparator inp inn clk trk trim0 trim1 trim2 trim3 dec vref vdd vss

* ---------------------------------------------------------------- StrongARM
* Outputs reset low while clk is high. inp above inn makes the inn branch stronger,
* so son rises and sets the latch. The tail floats down to about the input level
* during reset and its rise at evaluation kicks both inputs by about 60 mV. The
* kick is common mode, but the DAC plates on VREF and on ground recover at
* different rates, so a kick during integration becomes a code-dependent threshold
* error (1 LSB at first). The reset switches therefore release a few ns after the
* tail turns on (rst below), so the tail settles and the plates recover before
* the pair integrates, and the weak tail keeps the remaining ramp slow.
xmtail   tail clk  vdd  vdd sg13_lv_pmos w=0.3u l=2u    $ weak, slow kickback
xmip     xp   inp  tail vdd sg13_lv_pmos w=4u l=0.5u    $ WL 2 um2 for 2.2 mV offset sigma
xmin     xn   inn  tail vdd sg13_lv_pmos w=4u l=0.5u    $ WL 2 um2 for 2.2 mV offset sigma
xmlp     sop  son  xp   vdd sg13_lv_pmos w=1u l=0.13u   $ latch, referred offset divided by pair gain
xmln     son  sop  xn   vdd sg13_lv_pmos w=1u l=0.13u   $ latch, referred offset divided by pair gain
xmnp     sop  son  vss  vss sg13_lv_nmos w=1u l=0.3u    $ L 0.3 to halve its own offset
xmnn     son  sop  vss  vss sg13_lv_nmos w=1u l=0.3u    $ L 0.3 to halve its own offset
xmrxp    xp   rst  vss  vss sg13_lv_nmos w=0.5u l=0.13u $ reset, small load
xmrxn    xn   rst  vss  vss sg13_lv_nmos w=0.5u l=0.13u $ reset, small load
xmrop    sop  rst  vss  vss sg13_lv_nmos w=0.5u l=0.13u $ reset, small load
xmron    son  rst  vss  vss sg13_lv_nmos w=0.5u l=0.13u $ reset, small load

* ---------------------------------------------------------------- reset release
xmrd1n   rd1  clk  vss  vss sg13_lv_nmos w=0.5u l=0.13u $ fast set of reset
xmrd1p   rd1  clk  vdd  vdd sg13_lv_pmos w=0.3u l=2u    $ weak, 4 ns release at typical
xcrd     rd1  vss  cap_cmim w=3.5u l=3.5u
xmrd2n   rst  rd1  vss  vss sg13_lv_nmos w=0.5u l=0.13u $ drives four reset gates
xmrd2p   rst  rd1  vdd  vdd sg13_lv_pmos w=1u l=0.13u   $ drives four reset gates

* ---------------------------------------------------------------- output latch
* NOR latch, set by son and reset by sop, holds dec while both are low.
xmqn1    q    sop  vss  vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
xmqn2    q    qb   vss  vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
xmqp1    q1   sop  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum logic
xmqp2    q    qb   q1   vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum logic
xmqbn1   qb   son  vss  vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
xmqbn2   qb   q    vss  vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
xmqbp1   qb1  son  vdd  vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum logic
xmqbp2   qb   q    qb1  vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum logic
xmdecn   dec  qb   vss  vss sg13_lv_nmos w=0.5u l=0.13u $ drives the logic input
xmdecp   dec  qb   vdd  vdd sg13_lv_pmos w=1u l=0.13u   $ drives the logic input

* ---------------------------------------------------------------- trim timing
* trk falls when side P samples. The trim steps are applied four slow stages later,
* well after the top switches of the DAC have opened.
xmtd1n   td1  trk  vss  vss sg13_lv_nmos w=0.3u l=1u    $ L 1 for delay
xmtd1p   td1  trk  vdd  vdd sg13_lv_pmos w=0.3u l=1u    $ L 1 for delay
xmtd2n   td2  td1  vss  vss sg13_lv_nmos w=0.3u l=1u    $ L 1 for delay
xmtd2p   td2  td1  vdd  vdd sg13_lv_pmos w=0.3u l=1u    $ L 1 for delay
xmtd3n   td3  td2  vss  vss sg13_lv_nmos w=0.3u l=1u    $ L 1 for delay
xmtd3p   td3  td2  vdd  vdd sg13_lv_pmos w=0.3u l=1u    $ L 1 for delay
xmtd4n   td4  td3  vss  vss sg13_lv_nmos w=0.3u l=1u    $ L 1 for delay
xmtd4p   td4  td3  vdd  vdd sg13_lv_pmos w=0.3u l=1u    $ L 1 for delay
xmtd5n   apply td4 vss  vss sg13_lv_nmos w=0.5u l=0.13u $ drives four gates
xmtd5p   apply td4 vdd  vdd sg13_lv_pmos w=1u l=0.13u   $ drives four gates

* ---------------------------------------------------------------- trim gating
xmg0n1   g0   trim0 g0s  vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
xmg0n2   g0s  apply vss  vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
xmg0p1   g0   trim0 vdd  vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum logic
xmg0p2   g0   apply vdd  vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum logic
xmg1n1   g1   trim1 g1s  vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
xmg1n2   g1s  apply vss  vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
xmg1p1   g1   trim1 vdd  vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum logic
xmg1p2   g1   apply vdd  vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum logic
xmg2n1   g2   trim2 g2s  vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
xmg2n2   g2s  apply vss  vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
xmg2p1   g2   trim2 vdd  vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum logic
xmg2p2   g2   apply vdd  vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum logic
xmg3n1   g3   trim3 g3s  vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
xmg3n2   g3s  apply vss  vss sg13_lv_nmos w=0.3u l=0.13u $ minimum logic
xmg3p1   g3   trim3 vdd  vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum logic
xmg3p2   g3   apply vdd  vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum logic

* ---------------------------------------------------------------- trim drivers on VREF
xmt0p    pt0  g0   vref vref sg13_lv_pmos w=2u l=0.13u  $ VSG 0.55, settles before the first decision
xmt0n    pt0  g0   vss  vss sg13_lv_nmos w=0.3u l=0.13u $ full VGS
xmt1p    pt1  g1   vref vref sg13_lv_pmos w=2u l=0.13u  $ VSG 0.55, settles before the first decision
xmt1n    pt1  g1   vss  vss sg13_lv_nmos w=0.3u l=0.13u $ full VGS
xmt2p    pt2  g2   vref vref sg13_lv_pmos w=2u l=0.13u  $ VSG 0.55, settles before the first decision
xmt2n    pt2  g2   vss  vss sg13_lv_nmos w=0.3u l=0.13u $ full VGS
xmt3p    pt3  g3   vref vref sg13_lv_pmos w=2u l=0.13u  $ VSG 0.55, settles before the first decision
xmt3n    pt3  g3   vss  vss sg13_lv_nmos w=0.3u l=0.13u $ full VGS
xmtrp    ptr  td4  vref vref sg13_lv_pmos w=2u l=0.13u  $ VSG 0.55, settles before the first decision
xmtrn    ptr  td4  vss  vss sg13_lv_nmos w=0.3u l=0.13u $ full VGS

* ---------------------------------------------------------------- trim capacitors
* A step of 0.14 LSB is 0.72 fF against the DAC unit, below the smallest cap_cmim
* (2.1 fF at 1.14 um). Each input therefore takes its binary trim units (the smallest
* cap_cmim) on a node m that reaches the input through a series capacitor of 3.25 um.
* The node divides a unit step by the sum of 15 units and the series capacitor, so
* a unit moves the input by 2.1 fF x 16.4 fF / 48 fF = 0.72 fF of charge, a ratio of
* kit capacitors that holds at every corner. Side inn carries the fixed code 8, and
* its unused units are grounded to match the load of side inp.
* The nodes m are never reset. A reset released at trk would hold side N's
* input capacitance larger during its DAC step than side P's, a gain mismatch of
* 3% seen as a threshold error of 0.1 LSB at codes 9 and 24. An off NMOS gives
* each node its DC level instead.
xmrmp    mp   vss  vss  vss sg13_lv_nmos w=0.3u l=1u    $ always off, DC path only
xmrmn    mn   vss  vss  vss sg13_lv_nmos w=0.3u l=1u    $ always off, DC path only

xcsp   inp mp  cap_cmim w=3.25u l=3.25u
xcsn   inn mn  cap_cmim w=3.25u l=3.25u

xcp0a  mp  pt0 cap_cmim w=1.14u l=1.14u
xcp1a  mp  pt1 cap_cmim w=1.14u l=1.14u
xcp1b  mp  pt1 cap_cmim w=1.14u l=1.14u
xcp2a  mp  pt2 cap_cmim w=1.14u l=1.14u
xcp2b  mp  pt2 cap_cmim w=1.14u l=1.14u
xcp2c  mp  pt2 cap_cmim w=1.14u l=1.14u
xcp2d  mp  pt2 cap_cmim w=1.14u l=1.14u
xcp3a  mp  pt3 cap_cmim w=1.14u l=1.14u
xcp3b  mp  pt3 cap_cmim w=1.14u l=1.14u
xcp3c  mp  pt3 cap_cmim w=1.14u l=1.14u
xcp3d  mp  pt3 cap_cmim w=1.14u l=1.14u
xcp3e  mp  pt3 cap_cmim w=1.14u l=1.14u
xcp3f  mp  pt3 cap_cmim w=1.14u l=1.14u
xcp3g  mp  pt3 cap_cmim w=1.14u l=1.14u
xcp3h  mp  pt3 cap_cmim w=1.14u l=1.14u

xcnra  mn  ptr cap_cmim w=1.14u l=1.14u
xcnrb  mn  ptr cap_cmim w=1.14u l=1.14u
xcnrc  mn  ptr cap_cmim w=1.14u l=1.14u
xcnrd  mn  ptr cap_cmim w=1.14u l=1.14u
xcnre  mn  ptr cap_cmim w=1.14u l=1.14u
xcnrf  mn  ptr cap_cmim w=1.14u l=1.14u
xcnrg  mn  ptr cap_cmim w=1.14u l=1.14u
xcnrh  mn  ptr cap_cmim w=1.14u l=1.14u
xcnda  mn  vss cap_cmim w=1.14u l=1.14u
xcndb  mn  vss cap_cmim w=1.14u l=1.14u
xcndc  mn  vss cap_cmim w=1.14u l=1.14u
xcndd  mn  vss cap_cmim w=1.14u l=1.14u
xcnde  mn  vss cap_cmim w=1.14u l=1.14u
xcndf  mn  vss cap_cmim w=1.14u l=1.14u
xcndg  mn  vss cap_cmim w=1.14u l=1.14u

.ends revmac_comparator
