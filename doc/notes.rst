Revmac design notes
===================

Each entry records a failure met while the column was designed, its cause and
the fix that was made.

Where the figures come from: entries 1.1 to 2.8 report development runs of
2026-12-25, made while the blocks were designed, with development decks
(removed once the model bench's block runs took their place) and the
benches of ``signoff/revmac.toml`` on the circuit as
it stood then, at the corner that each entry names (typical where it names
none). Only 1.2 names its bench. The command lines and logs of those runs
were not kept, so their figures record what was seen and cannot be traced
to a run. Entries 2.9 and 2.10 name their runs. Entries 1.13 and later, and
the sections on layout and sign-off time, give the command that made each
figure, run on the working tree of the change that they describe.

1 Circuits
----------

1.1 SAR codes stuck at 0 and 31
   The first whole-column run decoded every level to 0 except the last
   (31). The top plates did not move when the SAR register changed, because
   the DAC bit buffers in ``revmac_analog`` drove nets named ``dac4_a``
   while the CDAC read ``dac_a4``, which floated. The CDAC instance now
   reads the buffer outputs, and level 0 decodes to code 8.

1.2 Gate NMOS of the compute switch
   The plan asked for L of 0.3 um or more on the bit cell's gate NMOS to cut
   the leakage of a floating plate. In the kit's models the threshold falls
   with length at this width (0.375 V at 0.13 um, 0.24 V at 0.3 um), so at
   ff 1.32 V 85 C the 0.3 um device leaked 2.66 nA against 0.35 nA at
   0.13 um (a development deck of the bit cell's leakage). The gate NMOS is
   0.15/0.13 um.

1.3 Floating W = 0 plates at the fast corner
   A W = 0 plate drifts through the leakage of its gate NMOS once IL falls.
   Fifteen such rows would take 0.15 LSB against a budget of 0.05 LSB. This
   entry stayed open. Entry 1.14 gives three attempts to close it, and 1.20
   the driven plate that closed it.

1.4 Power-down clamp on LINE
   A clamp NMOS from LINE to ground in power-down leaked 4 nA at ff 85 C even
   at minimum width and L of 0.5 um, about 0.08 LSB over 190 ns. It was
   removed, and the line pin now leaks 11 pA.

1.5 Bias core without its diode
   A netlist slip left the PMOS mirror of the constant-gm core without its
   diode, so the mirror gate floated. A 1.5 to 1 current imbalance showed it.

1.6 Start-up leg current
   The first start-up leg (PMOS 0.15/10 um with its gate on PD) drew 0.58 uA
   while the core ran. It is now a PD switch in series with a long PMOS gated
   by vbn, about 0.13 uA.

1.7 Booster headroom
   The input pair of the OTA's gain booster ran below 0.1 V of VSD with wide
   devices. The pair now has its well on VDD and a narrow width, which gave
   14 dB more gain.

1.8 Comparator kickback turned into wrong codes
   The first comparator kicked the top plates by 60 to 120 mV of common
   mode, and the two plates moved unequally because their bottom plates
   recovered at different rates. The threshold error depended on the code,
   up to 2 LSB, so decisions with 0.5 LSB of margin came out wrong. The
   comparator now has a weak tail and releases its reset about 4 ns after
   the tail turns on, side N's offset capacitor holds VREF through a PMOS
   that matches side P's, and the DAC pull-ups have their bulk at VREF.

1.9 Trim node reset
   Resetting the trim capacitors' common node while trk was high made side
   N's input capacitance 3% larger than side P's during its DAC step, which
   gave 0.11 LSB of error at codes 9 and 24. The node is no longer reset.

1.10 Top plate below ground
   At level 16 and ss the fast NMOS pull-downs of the DAC raced the slow
   pull-up of the offset capacitor at the P sample, and a top plate fell to
   -0.24 V. The pull-downs now turn on a few ns later, and the minimum is
   -0.022 V.

1.11 Trim step at the slow corner
   The trim drivers were too weak at ss, so the trim step read 0.20 LSB
   instead of 0.14. They are now 2 um wide with their bulk at VREF.

1.12 SAR register between conversions
   Side N's bottom plates follow the SAR register from the N sample on, so a
   register still holding the last code moved them at the sample edge. The
   register now returns to 10000 after the last decision and rests there.

1.13 LINE and OUT outside the rails at the input-line edges
   With IL switched by hard edges, LINE fell to -0.15 V and OUT to -0.1 V
   at level 16 as IL fell, and OUT rose to 1.04 V as IL returned (transfer
   bench at fs_1p08V_85C, first landing). Each IL now falls as a current
   ramp and rises through a current-limited PMOS from VREF. The first ramp
   was a copy of a long PMOS from VDD, about 0.1 uA a row. On the
   schematic with estimated wire loads it held LINE at 0.112 V and OUT at
   0.180 to 0.872 V at tt (1.16 gives its later form). The transfer
   bench prints LINE's lowest and OUT's highest and lowest values at level
   16, and three rows of the project's own hold them (line_above_ground,
   out_below_vdd, out_above_ground).

1.14 Floating plates at the fast corner, three attempts
   The floating-plate bench (W = 0001, X = FFFE and FFFF) gave 0.136 LSB at
   ff_1p32V_85C on the schematic with the estimated IL coupling (0.044 LSB
   of it), against the budget of 0.05 LSB. The plates of W = 0 rows sat
   near 0.28 V and fell by 3.4 mV in the 190 ns from the IL edge to the P
   sample, because the gate NMOS (gate and source at 0 V) leaks into its
   grounded IL, 286 pA at 0.3 V and ff 1.32 V 85 C. Each attempt was run with
   ``signoff sim signoff/revmac.toml floating --corner ff_1p32V_85C
   --samples 0``.

   First, the gate PMOS's well was tied to the plate, so that the plate's
   junction no longer faced VDD. The error rose to 0.305 LSB, because the IL
   diffusion then coupled into the plate through the well.

   Second, a thick-oxide NMOS (sg13_hv_nmos, 1/0.45 um) leaks 7.4 pA there.
   The extracted array gave 0.0104 LSB, and every transfer and crossing row
   held. The specification allows sg13_lv transistors only, so the cell went
   back to the thin-oxide 0.15/0.13 um device. Of the thin-oxide sizes this
   one leaks least (1.2).

   Third, the drawn array shields the IL stripe of the gate PMOS from its
   plate stripe (layout, 3.2). The NMOS's stripes stand too close for a
   shield, and each IL still couples 0.146 fF into its own plate. The figure
   with the thin-oxide gate on the extracted array is in the datasheet. The
   row floating_plates stays in ``signoff/pending`` while it misses, and the
   three attempts are recorded one a file in ``doc/attempts``, which the
   row's out_of_reach list names.

1.15 Thick-oxide gate too weak at the slow corner
   During the second attempt of 1.14 the thick-oxide gate at 0.3/0.45 um
   passed only 0.16 uA at VGS 0.83 V at ss 1.08 V -40 C, and the transfer
   bench on the extracted array gave a full scale of 0.325 V, because the
   plates lagged IL by up to 0.2 V. It was widened to 1 um before the
   device was dropped.

1.16 Input-line ramp too slow on the extracted array
   The extracted array adds 8 fF of wiring to each IL. The first ramp (1.13)
   then took about 150 ns to fall at tt and the transfer bench gave an INL
   of 0.033 step at tt and a full scale of 0.398 V at ss. IL also rose too
   slowly at ss, through two minimum PMOS at VSG = VREF, and stood at 0.505
   V at the next N sample. The ramp current is now one unit of the bias
   (NMOS 1/2 um on vbn, like xmn1), about 0.13 uA a row at ss -40 C, so it
   tracks the OTA's own bias and stops in power-down. The rising PMOS are
   0.5/0.3 um. At ss -40 C a plate is within 1 mV of ground 116 ns after
   the falling edge and within 1 mV of VREF 140 ns after the rising edge
   (the deck of ``signoff sim signoff/revmac.toml transfer --corner
   ss_1p08V_m40C --samples 0``, run again with IL and the plate saved). The transfer bench on the extracted array gives the figures in
   the README.

1.17 Isolation of every crossing from the logic rail
   rst, smpn, smpp, dac[4:0], wbit and pchb reached kit buffers on VDD
   straight from the gated logic rail. Each now passes an always-on gate
   held by awake: the reset switch and both CDACs rest in their idle state
   (rst, smpn and smpp high) and pchb is held high, through two NAND2 each,
   while the DAC bits and wbit are held low by AND2. The leakage bench
   prints the logic rail's level in power-down, 8.6 mV at ff_1p32V_85C,
   with pd_current_ua at 0.63 uA (schematic array, ``signoff sim
   signoff/revmac.toml leakage --corner ff_1p32V_85C --samples 0``).

1.18 Weight access pulses ending on the data edge
   WL, WEN and SAE were decoded from registers and a half-cycle marker, and
   the address and write data changed on the rising edge that ended them.
   Each pulse is now the XOR of a falling-edge toggle register and its
   rising-edge copy, so it starts and ends on a register edge with one
   flip-flop changing at a time. An access takes two cycles. The pulses run
   in the low half of the first, end at the rising edge that starts the
   second, precharge returns at its falling edge, and the address and data
   can change at the rising edge after that. The margin from the end of a
   pulse to a change of address or data is one CLK cycle (125 ns), and to
   the precharge half a cycle. One access every two cycles replaces the
   plan's one a cycle, and a request that arrives during an access is held
   one deep.

1.19 Top-level lean at the slow corner
   The threshold bench shows the switching points of the CDAC and
   comparator rising against their half levels with the trial code. At
   ss_1p08V_m40C the error is -0.043 LSB at code 8 and +0.074 LSB at code
   24, with 0.098 LSB at code 17 (``signoff sim signoff/revmac.toml
   thresholds --corner ss_1p08V_m40C --samples 0``, deck at reltol 1e-3),
   and at the crossing ss_1p32V_m40C it steps by 0.078 LSB between codes
   15 and 16, where the CDAC's largest unit takes over. A trim centred on
   level 8 therefore leaves the top levels with the least margin on their
   upper side, which is where the failing mismatch samples miss.

   The lean has two parts, read on 2026-12-26 from the decks of the CI run
   of commit 82c69bb, run B re-run by hand with OUT and the sampling
   signals saved. The charge amplifier's step, OUT at the P sample less OUT
   at the N sample, grows by 34.2 to 34.3 mV a level at tt and ff and by
   33.8 to 34.0 mV at ss, against VREF/16 = 34.4 mV: 0.3, 0.2 and 1.1
   percent low. The CDAC's thresholds in that run's threshold bench grow
   0.39 (tt), 0.25 (ff) and 0.68 (ss) percent faster than VREF/16. The two
   add up to 0.06, 0.04 and 0.14 LSB at level 16 against a trim centred on
   level 8. At ss OUT is settled at the P sample (it moves by 0.2 to 0.45
   mV in the last 10 ns), LINE moves by 0.3 mV from level 9 to level 16,
   and the plates reach 0.05 mV, so the 1.1 percent is neither settling
   nor the OTA's gain; its cause is not found yet. A threshold bench at ss
   with the DAC settling for 125 ns instead of 62.5 ns gave the same errors
   at codes 8 to 16 (run by hand on a copy of the bench), so the CDAC's
   part is not settling either. The lean is not mended. Moving the CDAC's
   gain to meet the charge amplifier's would trade it for an error of the
   threshold row, which judges the CDAC against VREF/16, so the mend
   belongs in the charge amplifier at ss once its cause is found. The model
   will take the thresholds and steps of these benches.

1.20 Driven weight-0 plates
   The bit cell no longer leaves a W = 0 plate floating (1.3, 1.14). Its
   transmission gate gave way to two sg13_lv NMOS on the plate, so the cell
   keeps eight transistors. The link device (IL to bp, gated by q) lets the
   plate follow IL when W = 1, and the hold device (the array's VREF rail to
   bp, gated by qb) holds it at VREF when W = 0. Both pass VREF with the
   source at VREF and the bulk at ground, which at ss 1.08 V -40 C is VGS =
   0.53 V with VSB = 0.55 V, a point the gm/ID tables miss. ``python3
   tools/plate_sweep.py`` sizes both there and writes
   ``tables/plate_sweep.csv``. It steps IL from ground to VREF into a 38 fF
   plate (Cu and the extracted wiring of bp0) and reads the time to within 1
   mV of VREF, the conductance at VREF and the leakage with the gate at ground
   and VREF across.

   The link candidates at W = 0.15 um are compared in the table below.

   ======  ============  ============  ============  ==============
   L (um)  ss g, settle  sf g, settle  ff g          ff off current
   ======  ============  ============  ============  ==============
   0.13    0.38 uS, 409  1.6 uS, 98    129 uS        0.35 nA
   0.2     2.8 uS, 61    7.5 uS, 24    99 uS         1.14 nA
   0.3     6.4 uS, 29    12.3 uS, 16   73 uS         2.66 nA
   0.5     8.2 uS, 24    13.1 uS, 16   47 uS         4.51 nA
   1.0     6.7 uS, 30    9.6 uS, 22    24 uS         5.14 nA
   ======  ============  ============  ============  ==============

   Settling times are in ns. The old gate size (0.15/0.13 um) passes VREF 14
   times slower at ss than L = 0.3 um, and longer devices gain little at -40 C
   while they leak more at ff. The link device is 0.15/0.3 um. It leaves 625
   ns from the IL return to the next N sample against 29 ns, and over the 20
   mismatch samples below the W = 1 plate stood at most 0.104 mV from VREF at
   that sample, so no wider device was needed.

   For the hold device the sweep ramps IL from VREF to ground in 60 ns beside
   a W = 0 plate, through 0.146 fF of coupling and the off link device, and
   reads the plate's distance from VREF at the P sample, 187.5 ns after the
   ramp starts. The candidates are an NMOS gated by qb and a PMOS gated by q
   with its well on VREF.

   ===========  ==========  =============  ==========  ================
   Device, L    ss g        ss error (mV)  ff g        ff error (mV)
   ===========  ==========  =============  ==========  ================
   NMOS 0.13    0.38 uS     0.59           129 uS      0.021
   NMOS 0.3     6.4 uS      0.000          73 uS       0.037
   PMOS 0.13    1.7 uS      0.001          40 uS       0.065
   PMOS 0.3     4.1 uS      0.000          14 uS       0.187
   ===========  ==========  =============  ==========  ================

   Every hold device is 0.15 um wide, with L in um. The error at ff is the
   link device's leakage into the grounded IL across the hold device. The hold
   device is the NMOS of 0.15/0.3 um, because it has the most conductance at
   ss, holds the plate five times closer than the PMOS of the same size at ff,
   and needs no second n-well in the cell. Its off current at ff (2.66 nA,
   against 0.24 pA for the PMOS) flows from VREF into a grounded W = 1 plate
   and on through the link device into IL's pull-down, so it passes no charge
   through Cu. The W = 1 plate stood 0.27 mV above ground at the P sample of
   the floating bench at ff.

   In the drawn cell the link device keeps a grounded Metal1 stripe between
   its IL and plate stripes, which its 0.3 um gate leaves room for, and the
   extracted IL-to-plate coupling fell from 0.146 fF to 1.4 aF. VREF runs on
   the track between the bit lines and on a Metal3 column line with the port
   vref. ``signoff run signoff/revmac_array.toml -j 2`` passed DRC, LVS and
   row_step (0.0019 step), and ``make rules`` found no violation. The area is
   still 19355 um2.

   The floating bench now also prints how far the W = 1 plate is from VREF at
   the N sample after each IL return (w1_return_mv) and how far every W = 0
   plate is at the P sample after its IL falls (w0_coupled_mv), and the larger
   as plate_hold_mv, which a row of the project's own holds within 1 mV at ss
   over 20 samples. Every run below is ``signoff sim signoff/revmac.toml BENCH
   --corner CORNER --samples 0 -j 1`` on the extracted array, except the
   mismatch run (``--samples 20``).

   ==============  =================  ==============  ================
   Corner          float_error_lsb    w1_return_mv    w0_coupled_mv
   ==============  =================  ==============  ================
   tt_1p20V_27C    0.0016             0.0017          0.0004
   ss_1p08V_m40C   0.0024             0.0421          0.0057
   ff_1p32V_85C    0.0021             0.0179          0.0367
   sf_1p08V_m40C   0.0018             0.0049          0.0003
   fs_1p08V_85C    0.0024             0.0101          0.0279
   ==============  =================  ==============  ================

   The floating error at ff was 0.087 LSB before. Over 20 samples at ss,
   plate_hold_mv reads 0.393 mV at the mean plus 3 sigma, and 0.496 mV at
   worst (sample 15). In that sample LINE still rose at about 60 mV/us 35 ns
   before the P sample, because of a slow IL ramp (design review U2), and the
   displacement current through Cu across a hold device weakened by mismatch
   (about 1.6 uS) lifted row 4's plate. At ss without mismatch a W = 1 plate
   is within 1 mV of ground 108 ns after IL starts to fall and within 1 mV of
   VREF 112 ns after IL starts to rise, 11 ns behind IL itself (the floating
   deck run again with IL saved).

   The transfer bench gave an INL of 0.0092 step, a full scale of 0.5485 V,
   LINE at 0.154 V or more and OUT from 0.234 V to 0.838 V at ss_1p08V_m40C,
   and 0.0077 step, 0.5482 V, 0.122 V and 0.221 V to 0.878 V at ff_1p32V_85C.
   The standby bench at tt_1p20V_27C read its 20 bits with no error, and the
   loopgain bench at sf_1p08V_m40C gave a phase margin of 75.7 degrees. The
   row floating_plates has left ``signoff/pending`` and lost its out_of_reach
   list. The three attempts stay in ``doc/attempts`` as its history.

2 Benches and tools
-------------------

2.1 d_cosim with Icarus
   A module port wider than 32 bits hangs ngspice in its first time step
   with ``simulation="ivlng"``, and vector bits map to nodes most
   significant first, in the order of the port declarations. Every port of
   ``revmac_ctrl`` is 16 bits or less, and ``benches/cosim/make_cosim.py``
   writes the node lists in that order.

2.2 Operating point of the compute phase
   With the reset switch open, the line, the CDAC N top plates and the W = 0
   plates have no DC path, so the loop-gain operating point failed. The bench
   gives every node 1 Tohm to ground and sets OUT's level through a 1 Gohm
   leg. The bit-cell latches then settled at their metastable point, so
   all-0 and all-1 weights gave the same margin. The weights are now held
   through the write path (every WL on, write driver at the weight).

2.3 Reversed current injection
   For a one-way loop a reversed current source moves the Tian and the
   Middlebrook result together, so their cross-check cannot catch it (a loop
   of 39.2 dB read as 41 dB). The extraction now also requires the node
   impedance of the current run to be positive real at the lowest frequency.

2.4 Transient step of the whole column
   ngspice caps its internal step at the print step when no maximum is
   given, so ``tran 0.2n`` forced 5,000 points per microsecond and a 10 us
   run took 16 minutes. The decks use ``tran 1n ... 0 5n``, which is 2.3
   times faster with the same codes.

2.5 Kit-cell port order in Yosys
   ``write_spice`` guessed the port order of kit cells that it had no module
   for. ``tools/kit_blackboxes.py`` declares each kit cell in the order of its
   SPICE subcircuit.

2.6 Kit-cell logic in the transient
   With the logic as kit cells the step collapsed at the VREF node in the
   first conversion ("timestep too small"). A larger relative tolerance and
   trapezoidal integration failed earlier. The benches with kit-cell logic
   give every node 1 Tohm to ground, which adds about 1 pA a node.

2.7 numpy 2
   ``numpy.trapz`` is gone in numpy 2, which signoff's Python provides, so
   the leakage bench failed. Averages now use ``numpy.trapezoid`` where it
   exists.

2.8 Bench counting
   The first write and read bench printed zero bit errors while its
   comparisons could not run, because the threshold vector was not saved.
   The bench now counts right answers, so a comparison that cannot run shows
   as an error.

2.9 Trim search on another mismatch draw
   In the CI run of 2026-12-25 (commit ad914a3) the stretch row of 20
   trimmed mismatch seeds at ss_1p08V_m40C missed: samples 2, 9 and 15 gave
   3, 2 and 6 wrong levels, all in run B (levels 11 to 16 one code low);
   the other 17 samples and all five corners without mismatch decoded every
   level. Cause: the trim search ran ``benches/offset.sp``, which holds only
   the CDAC and the comparator. ngspice draws mismatch per instance in
   netlist order, so with the same seed that deck's comparator is not the
   column's. At sample 15 the search found -0.22 LSB and chose trim 6. Run
   B of that sample, re-run here at trims 5 to 11 with only TRIM changed,
   decoded all eight levels at trims 8 to 11 and failed from level 10, 11
   and 15 at trims 5, 6 and 7. Sample 2, re-run at trim 8, failed from
   level 11, against level 14 at its searched trim 9, so it too needs a
   higher trim. OUT itself was read in the
   same re-runs: the step of levels 9 to 16 is 0.0340 to 0.0344 V a level
   at sample 15 against 0.0343 to 0.0345 V without mismatch, so the charge
   amplifier moves the top level by 0.12 LSB at most; the rest is in the
   CDAC and the comparator. Fix (next change, not made yet): search the
   trim on whole-column decks, which hold the same instances as runs A and
   B, by the window of trims that decode level 8, and set TRIM to its
   centre, as the plan's error budget assumes. That run must first show
   that decks of the same netlist with other stimuli draw the same
   mismatch, and its cost counts against the CI time. Both failing samples
   wanted a higher trim, so the margin of the top level at ss without
   mismatch is to be read too: a systematic error there is not an offset.

2.10 A reset-test line that failed nothing
   The reset testbench prints "READY did not rise" when READY stays low
   after the release, but ``benches/reset.py`` only passed such lines on to
   standard error, so that check could not fail. The bench now fails on
   any line other than its two figures, the lines of the unknown bits that
   unknown_outputs counts, and Icarus's note on ``$finish``. Run here: the
   clean RTL gives 0 unknown outputs and exits 0; the planted fault
   ``logic_code_unreset`` on a copy gives 105; a copy with the READY
   condition inverted fails with the line named.

2.11 Trim on the column's own mismatch draw
   The column bench now finds the trim window on whole-column decks of the
   same netlist as runs A and B: level 8 at the even trim codes, then at the
   odd codes beside the window that they show, which gives the same window
   as all sixteen codes in ten conversions. Every deck prints the threshold
   shift of one comparator input device and one CDAC switch, and the bench
   stops if they differ. In the CI run of commit 82c69bb (2026-12-25) sample
   1 at ss_1p08V_m40C printed 1.80 mV and -11.9 mV in all four decks. The
   stretch row of 20 samples still missed at samples 4, 15 and 20 (11, 2
   and 1 wrong levels); the other 17 and the five corners decoded every
   level. Sample 15 took trim 10 from a window of 7 to 13 and read levels 15
   and 16 one code low, the same top-level lean as before (1.19). Sample 4
   found its window at 11 to 15, against the top of the trim range, and its
   codes are wrong in both directions (levels 0 to 2 one code high, levels
   9 to 14 one code low and levels 15 and 16 two low), so it is not an
   offset that any trim removes. 2.13 gives the cause of each miss.

2.12 Step collapse at VREF
   In the same CI run the power bench at tt_1p20V_27C and the threshold
   bench at fs_1p08V_85C stopped with "timestep too small" at node vref, and
   four of the 25 column runs needed their fallback. The same decks, run
   again by hand, behaved differently. The threshold deck passed with
   reltol 1e-3, with KLU and with rshunt. The power deck collapsed at the
   same instant (1.818 us, just after a falling CLK edge) with reltol 1e-3,
   with KLU and with both, and passed with a maximum step of 2 ns instead
   of 5 ns, in 22 CPU minutes. The whole-column benches (power, standby,
   wake and leakage) now run a deck again with a maximum step of 2 ns when
   its step collapses, as the column bench runs its own again at reltol
   1e-4, and the threshold deck runs with KLU, which gave 0.027 to 0.105 LSB
   at the five corners (``signoff sim signoff/revmac.toml thresholds
   --corner C --samples 0``). The power bench at tt then collapsed once and
   passed on its rerun, with 40.9 uW and the right codes, in 33 CPU minutes
   (``signoff sim signoff/revmac.toml power --corner tt_1p20V_27C --samples
   0``). The cause at VREF was not found.

   In the CI run here of commit aec7528 (2026-12-26) the trim deck of the
   column at fs_1p08V_85C collapsed again, at 3.697 us, and its fallback at
   reltol 1e-4 ran for ten minutes. Re-run by hand, the deck collapsed at
   the same instant with reltol 1e-3 and KLU, and with gmin 1e-11 added.
   It completed with a maximum step of 2 ns (274 CPU seconds), without KLU
   (273 s), and at reltol 1e-4 with KLU (484 s), all with the same eight
   codes. A collapsed whole-column deck, in the column bench and in the
   others, is now run again first with the 2 ns step at its own reltol,
   and then at reltol 1e-4 with KLU and the 2 ns step. The log of each
   collapsed run is kept beside the next one.

2.13 Causes of the three mismatch misses
   Run B of samples 4, 15 and 20 at ss_1p08V_m40C from the CI run of commit
   82c69bb was re-run by hand with every IL, OUT, LINE and the sampling
   signals saved, at the bench's settings, beside run B without mismatch.
   The cause is the same in all three: with mismatch the IL ramps, and the
   OTA behind them, are slower, so OUT is still rising when CDAC P samples
   it at the end of cycle 2.

   ===========  ===================  ===================  ================
   Run B at ss  IL fall 0.5 to       OUT rise in the      Step a level,
                0.05 V, level 16     10 ns before the     levels 9 to 16
                (16 rows)            P sample             (P less N)
   ===========  ===================  ===================  ================
   no mismatch  61 to 81 ns          0.2 to 0.45 mV       34.1 to 34.3 mV
   sample 4     84 to 164 ns         5.5 to 17.6 mV       32.0 to 32.8 mV
   sample 15    52 to 101 ns         1.6 to 2.5 mV        33.6 to 33.9 mV
   sample 20    70 to 104 ns         1.2 to 2.0 mV        33.8 to 33.9 mV
   ===========  ===================  ===================  ================

   Samples 15 and 20 lose 1 to 1.5 percent of the step, 0.16 to 0.26 LSB
   at level 16 against their level-8 trim, which with the lean of 1.19 puts
   levels 15 and 16 one code low. Sample 4 is the extreme: the step is
   5 to 7 percent low and row 15's ramp alone takes 164 ns. A conversion
   gain that low, with the trim centred on level 8, reads the low levels
   high and the high levels low, as its codes show (levels 0 to 2 one code
   high, levels 9 to 16 up to two codes low). The re-run gave the CI run's
   codes for all eight levels.

   Two attempts to make the ramps follow the bias less, on sample 4's run
   B deck at its trim of 13 with only the named devices changed (same seed,
   same instances in the same order; the two mismatch probes printed the
   same values as the CI run):

   - Ramp devices of 2 um by 4 um instead of 1 um by 2 um, four times the
     area. In these models the longer device has the lower threshold, so
     the ramps ran 2.5 times faster (34 to 54 ns) and OUT settled (0.7 to
     1.7 mV in the last 10 ns), but the step fell from 34.3 to 33.5 mV a
     level, LINE fell to 54 mV against the 50 mV of line_above_ground, and
     at the CI run's trim of 13 level 9 read one code high and level 16
     one low. Not kept: the ramp must not outrun the OTA (1.13).
   - The same with the constant-gm core at twice its length and four times
     its area. The bias currents moved with it, OUT stopped rising at about
     0.62 V and levels 11 to 16 read 17 or 18. Not kept.

   A mend has to cut the ramp's spread without moving its mean: for
   example the ramp mirror in strong inversion from a diode of its own, or
   a longer compute phase, which the plan's timing does not allow. The
   stretch row stays listed in signoff/pending with these causes.

   In the CI run of commit 9cb4d85, with the one-deck column bench of 4.3,
   samples 15 and 20 decoded all 17 levels and sample 4 read nine wrong
   (level 0 one code high, levels 9 to 16 one code low), at trim 14 from a
   window of 13 to 15. The settling was not mended. The trim search now
   counts level 8 on the top eight W = 1 rows of weights with four zeros,
   where it counted the eight ones of 5A3C before. At sample 15 the trial
   at trim 14 read 16 where the old search read 17, so the window became 7
   to 14 against 7 to 13 and TRIM 11 against 10, which offsets the
   top-level lean that read levels 15 and 16 one code low. Sample 20 took
   TRIM 11 from a window of 8 to 14. The old run's window of sample 20 was
   not kept.

2.14 Settling over mismatch set by the bias core
   The settling bench (level 16, every weight 1, OUT at the P sample
   against OUT with the inputs held 500 ns longer) gave a mean plus
   3 sigma of 0.755 LSB over 20 samples at ss_1p08V_m40C on commit 2487bdc,
   0.92 LSB at sample 4, whose ramps took 89 to 159 ns. The fastest ramp of
   each sample ranged from 35 to 89 ns, so most of the spread moved every
   ramp, and the OTA with them, at once. Runs with the mismatch of single
   devices switched off (mm_ok = 0, diagnosis only) found the cause in the
   constant-gm core, where an offset between the pairs moves the unit
   current. Each line below is one 20-sample run at ss_1p08V_m40C with
   ``signoff sim signoff/revmac.toml settling --samples 20``, the first on
   commit 2487bdc and the others on working trees of the core's variants
   from it, with the floating-plate bit cell of that commit; the last is
   the tree of commit 0c60a58.

   ==============================================  ==================  =========
   Core                                            Mean plus 3 sigma   Largest
   ==============================================  ==================  =========
   K = 4, xmp 1/1 um, xmn1 1/2 um (2487bdc)        0.755 LSB           0.920
   same, no mismatch in the core (diagnosis)       0.034 LSB           0.030
   same, no mismatch in xmp1 and xmp2 (diagnosis)  0.169 LSB           0.187
   same, no mismatch in xmn1 and xmn2 (diagnosis)  0.097 LSB           0.084
   K = 16, xmp 4/4 um, rppd 420 um                 0.051 LSB           0.059
   same, no mismatch in xmn1 and xmn2 (diagnosis)  0.007 LSB           0.003
   K = 16, xmn1 2/2 um in two fingers, xmp 8/4 um  0.006 LSB           0.004
   K = 16, xmn1 2/2 um, xmp 4/2 um, rppd 200 um    0.015 LSB           0.011
   ==============================================  ==================  =========

   A larger K halves the pull of both offsets on the current, because the
   core sets I R near n UT ln K. xmn1 now carries 0.9 uA in two 1 um
   fingers, each still the 0.45 uA unit that the NMOS mirrors copy, and
   the PMOS pair doubles its current at L = 2 um. The PMOS mirrors on pb
   (xmcs, xmbt) moved to the core's L of 2 um with the same ratios. A
   first try with xmn1 as one finger of 2 um and xmn2 in fingers of 4 um
   (rppd 210 um) gave the fastest ramp 15 percent slower at ss than the
   old core and 7 percent at tt, because the mirrors copy xmn1 with
   fingers of 1 um, whose threshold differs by the narrow-width effect.
   Fingers of 1 um in both brought ss to 6 percent, the same as tt, and
   the shorter rppd the rest. With
   xmp at L = 4 um the start-up took 0.43 us at ss, because of the
   gate area on pb. The last line is kept: its rppd of 200 um puts the
   nominal ramps within 2 percent of the old core at the five corners
   (50.3 ns against 51.2 ns for the fastest row at ss), so LINE, OUT and
   the OTA see the old currents. The core costs 0.9 uA more, about 1.1 uW
   at typical. On the tree of commit 0c60a58, with ``signoff sim`` and no
   mismatch, the settling bench gives ramps of 20 to 77 ns and settling
   errors of -0.012 to -0.006 LSB at the five corners, the start-up bench
   0.212 us at ss (0.288 us before), the transfer bench INL 0.0069 step and
   full scale 0.549 V at ss and LINE at least 0.121 V (fs, of tt, ss, ff
   and fs), and the loopgain bench 74.9 degrees at sf.

   In the CI run of commit 20b1d89 the settling row gave 0.0112 LSB (mean
   plus 3 sigma of 20 samples at ss), and all 17 levels decoded in every
   one of the 20 mismatch samples of the stretch row decode_mismatch,
   sample 4 included.

   The other mends were not needed. Strong-inversion ramp mirrors would
   have cut only the spread between rows, which is the smaller part, and
   a longer window or more OTA current leave the core's pull on every
   ramp in place.

3 Layout
--------

The figures of this section come from ``signoff run
signoff/revmac_array.toml`` (DRC, LVS, capacitance extraction and the row
row_step) and from ``make rules``, on the working tree of each step.

3.1 Metal1 pads under the minimum area
   The first drawing gave 128 violations of M1.d, the minimum area of
   Metal1, at the contact pads of the bit-cell devices. The pads are now
   0.32 um square.

3.2 Input line coupled to the plates and bit lines coupled to each other
   The first track order coupled each IL by 4.7 fF to its own bottom plate
   and bl to blb by 73 fF. Reordering the tracks of the bit cell brought
   them to 0.244 fF and 7.4 fF. A grounded Metal1 stripe over the poly of
   the compute PMOS, between its IL and plate stripes and tied to the ground
   track, brings the IL-to-plate coupling to 0.146 fF. The NMOS's source and
   drain stripes are 0.41 um apart, too close for a stripe with its spacing.
   A grounded track between the IL and plate tracks did not help, because
   the coupling is between the device stripes. With the thick-oxide NMOS of
   1.14, whose stripes stand further apart, a stripe over both gates gave
   0.021 fF.

3.3 Row-step bench at the slow corner
   The array's own row measured each row's charge step on the rising IL
   edge, which at ss had not settled and gave 0.078 step against 0.02. The
   bench now measures the falling edge after 420 ns of settling, as the
   column does (3.6 gives its figures).

3.4 Load on OUT
   The feedback units' top plates on TopMetal1 first loaded OUT with 96
   fF to ground. Slots of 0.8 um in the shield under them cut it to 74 fF.

3.5 Estimated wiring against LVS
   LVS refuses the ideal capacitors with which the schematic of the array
   estimated its wiring (cwire and ccouple). They are gone from
   ``cells/revmac_array.spice``, and ``signoff/revmac.toml`` gives the array
   its layout, so every bench that holds the array simulates its
   capacitance extraction.

3.6 Time step of the row-step bench
   At the bench's step of 0.05 ns the row-step figure was mostly
   integration error (0.0027 to 0.0043 step, and 0.009 to 0.017 with a
   0.1 ns step). With a maximum step of 0.025 ns rows 0 and 8 are the
   largest and the others are about 1e-4 step. The figure is now 0.0021
   (tt), 0.0016 (ss) and 0.0022 (ff) step, against 0.02. The whole
   ``signoff run signoff/revmac_array.toml`` took 78 s of wall time and
   224 CPU seconds.

4 Sign-off time
---------------

4.1 Simulator settings
   The settings were compared on the deck of run B of the column bench
   (levels 9 to 16) at ss_1p08V_m40C on the schematic array, written by the
   bench and run by hand two or three times for each setting, one ngspice process a
   run
   with others running beside it, so the CPU times carry some load. All
   gave the same eight codes. The table lists the CPU seconds.

   =============================  ===========  ========
   Setting (gear in every case)   CPU seconds  Kept
   =============================  ===========  ========
   reltol 1e-4                    513 to 595   fallback
   reltol 1e-4, KLU               475 to 513   fallback
   reltol 1e-3                    280 to 336   no
   reltol 1e-3, KLU               209 to 274   yes
   reltol 1e-3, KLU, tmax 10 ns   226 to 242   no
   =============================  ===========  ========

   On the schematic array of the final circuit, run B at trim 8 took 508 s
   at 1e-4 with Sparse and 228 s at 1e-3 with KLU at ss (87494 and 44399
   transient iterations), and 454 s and 230 s at ff, with the same codes
   and the comparator inputs 20 ps before each decision within 0.004 LSB.
   The threshold bench moved by one bisection step (0.008 LSB) at most at
   ss and ff between those settings. A whole column bench run with the kept
   settings took 11.8 (tt), 11.7 (ss) and 13.2 (ff) CPU minutes there. The
   maximum step of 10 ns cut the iterations by only 2% and was not kept. The offset and threshold decks stay at reltol 1e-4, because of the
   collapses of 2.12. KLU is kept out of the loop-gain
   bench's .noise and AC runs. The column bench runs one ngspice process at
   a time, and its trim search converts ten codes instead of sixteen (2.11).
   On the extracted array a whole column bench run took 20 CPU minutes at
   tt and ss with sixteen trim codes and reltol 1e-3, and 15 minutes at ff
   with the two-stage search and KLU.

   ngspice lowers trtol from 7 to 1 in any circuit with an XSPICE device,
   so every deck with the logic in d_cosim runs at trtol 1; the control
   variable xtrtol keeps another value. On run B of the extracted array
   (decks of the CI run of commit 82c69bb, run by hand), xtrtol 7 took 0.58
   of the transient iterations at ss and at ff (25844 against 44333, and
   24936 against 46105). At ss it gave the same eight codes with the
   comparator inputs 20 ps before each decision within 0.31 mV (0.018 LSB
   of 17.8 mV); at ff three of the eight codes were wrong. xtrtol 3
   collapsed at ss at 2.69 us. Neither was kept.

   The other whole-column benches (standby, wake, leakage and power) ran at
   reltol 1e-4 with Sparse. The standby deck at ss_1p08V_m40C, run by hand
   at reltol 1e-3 with KLU, read all 20 bits right in 54864 transient
   iterations, so standby and wake, which hold the logic in d_cosim, now
   run at the column bench's settings, with the fallbacks of 2.12. The
   power deck at tt, with the logic as kit cells, collapsed at reltol 1e-3
   with KLU with both the 5 ns and the 2 ns maximum step (``signoff sim
   ... power --corner tt_1p20V_27C``), so power and leakage stay at reltol
   1e-4.

   The threshold and offset decks were tried at other settings on
   2026-12-26, with the decks that the CI run of commit c51bd68 wrote, run
   by hand one ngspice process a deck with up to seven beside it. Each
   transient of those decks starts from an operating point, and its time
   goes to device evaluation (2.06 of 2.33 s in one threshold transient at
   ss, 944 time points). The table gives what each gave against the
   decks as run in CI (reltol 1e-4, KLU in the threshold deck only).

   ===============================  =======================================  ====
   Setting (gear in every case)     Result                                   Kept
   ===============================  =======================================  ====
   thresholds, reltol 1e-3, KLU     every switching point within 0.016 LSB   no
                                    at the five corners (``signoff sim ...
                                    thresholds``), 388 against 528 CPU s at
                                    ss
   thresholds, reltol 1e-3, KLU,    switching points moved by up to 0.086    no
   maximum step 1 ns                LSB at ss and 0.30 LSB at ff
   offset, reltol 1e-3, KLU,        offset_lsb moved from -0.193 to 0.018    no
   maximum step 1 ns                at sample 1
   offset, reltol 1e-3, KLU         offset and trim step unchanged at        no
                                    samples 1 and 2 in 0.70 and 0.91 of the
                                    CPU time; in the run of all 30 samples
                                    (``signoff sim ... offset --samples
                                    30``) the step collapsed at VREF at
                                    sample 17
   ===============================  =======================================  ====

   The threshold setting met the measure of T1 (within 0.02 LSB at ss and
   ff) but was not kept: the offset deck holds the same CDAC and comparator
   and collapsed at 1e-3 with KLU, and a plain deck has no fallback, so one
   collapse would end the sign-off for about two minutes of wall time.

   The power deck at tt collapsed with the 5 ns step in the CI runs of
   commits 82c69bb and c51bd68 and in the separate run of 2.12; in the
   last CI run it collapsed after eight and a half minutes, and its rerun
   with the 2 ns step took 25 minutes of wall time, 33 minutes in all
   against the bench's time-out of 40. The CI run of commit aec7528 on
   the project's CI machine took 84 minutes and ended in a failure of
   signoff/revmac.toml whose lines were not shown; a time-out of this
   bench is one cause that fits.
   It now starts with the 2 ns step, and its time-out is 60 minutes. The
   time-out of any one ngspice run in the Python benches is one hour, so
   that the bench's own time-out in ``signoff/revmac.toml`` governs.

4.2 Budget of each bench
   The CI run of commit 9cb4d85 on a clean clone (``bash .ci/run`` with an
   empty HOME, CI set and a copy of the shared folder beside it, 8 cores,
   2026-12-26) exited 0 after 2630 s of wall time, 2374 s of it in the
   rows of ``signoff/revmac.toml`` and 203 s in its planted faults, and
   ended in SIGNOFF OPEN for ``signoff/revmac.toml`` (only floating_plates
   failing) and SIGNOFF PASS for ``signoff/revmac_array.toml``. The table
   gives each bench's worker minutes in that run, summed over its runs
   from the file times of each run folder by ``tools/bench_minutes.py``,
   beside the run of commit 1ca3e77, whose benches were those of commit
   bf4bf13, on an earlier and faster day. With one ngspice process a
   worker, a run's span is its CPU time. Each time-out in
   ``signoff/revmac.toml`` stands at twice the longest run or more.

   ==========  =====  ==================  ==================  =============
   Bench       Runs   Minutes, 1ca3e77    Minutes, 9cb4d85    Longest run
   ==========  =====  ==================  ==================  =============
   column      25     264.7               223.0               15.5
   offset      30     35.7                20.9                0.8
   model       5      33.4                18.7                4.7
   power       1      21.1                15.6                15.6
   standby     5      19.6                13.9                3.0
   transfer    5      4.9                 5.3                 1.1
   leakage     1      5.2                 5.0                 5.0
   loopgain    5      2.4                 2.2                 0.6
   wake        1      1.4                 1.4                 1.4
   flow        1      1.5                 1.2                 1.2
   floating    5      1.4                 1.2                 0.3
   startup     5      0.3                 0.3                 0.1
   logic       1      0.0                 0.0                 0.0
   reset       1      0.0                 0.0                 0.0
   all         91     391.7               308.6
   ==========  =====  ==================  ==================  =============

   The longest column run is sample 10 at ss, whose deck collapsed at VREF
   at 18.9 us and ran again with the 2 ns step. Two runs on two days do not
   give a ratio, so the costs of this change were also measured side by
   side on one machine, commit bf4bf13 from a clean checkout with ``rusage
   all`` added and this change's working tree, with ``signoff sim`` and
   eight to twelve ngspice processes on eight cores. The table gives user
   CPU seconds and transient iterations.

   ======================  ============  ============  =================  =================
   Bench runs              CPU before    CPU after     Iterations before  Iterations after
   ======================  ============  ============  =================  =================
   column, tt              626           540           151689             128443
   column, ss and samples  1891          1685          451575             385843
   1 and 2 at ss
   model, tt               404           206           390514             191649
   offset, samples 1, 2    132           76            132520             76052
   standby, tt             234           145           56949              36821
   power, tt               1278          931           30652              30221
   ======================  ============  ============  =================  =================

   Weighted by the worker minutes of bf4bf13's own run on the slow day
   (column 516, offset 78, model 70, standby 34, power 33 and 30 for the
   rest, 761 in all), the iteration ratios (the CPU ratio for power, whose
   iterations are cheaper with KLU) give 594 minutes, 0.78 of that run, and
   the two CI runs above give 0.79. The aim of half was not reached. The
   column bench is 223 of the 309 minutes, one deck a run gave 0.85 of its
   iterations, every simulator setting that cut them further turned a code
   or a trim edge at some corner (4.4), and its 42 isolation gates, 30
   percent of a deck, need the control's outputs inverted to be built
   with fewer devices.

   Six attempts were recorded, and no row, sample or corner was dropped.

   ==========  ===============================================  ===========
   Commit      Change                                           CI wall time
   ==========  ===============================================  ===========
   82c69bb     reltol 1e-3 with KLU on the column decks, one    72 min
               ngspice process a worker, two-stage trim search
   aec7528     pending rows only, on the project's CI machine   84 min,
                                                                failed
   c51bd68     standby and wake decks at reltol 1e-3 with KLU,  79 min
               fallback chain for every column deck
   363d769     power deck starts with the 2 ns step             not run to
                                                                its end
   1ca3e77     threshold deck inside the model bench, with the  60 min
               model, logic and flow benches added
   9cb4d85     one deck a column run, threshold and offset      44 min
               decks with fewer transients, shorter preambles,
               KLU in the power deck, xtrtol 7 in standby
   ==========  ===============================================  ===========

   The run of 1ca3e77 met 60 minutes with 12 s to spare, on a day when
   the column's decks ran 1.55 times faster than in the run of c51bd68,
   and bf4bf13, with the same benches, took 119.7 minutes on a slower day.
   At 0.78 of bf4bf13's cost this change would take about 93 minutes on
   that day, inside CI's limit of 120 but not inside half of it. The
   specification's aim of 30 minutes is not met, and the sign-off time
   stays open in ``signoff/pending``.

4.3 One deck a column run
   The column bench now runs one deck a corner or sample. A bench host
   (``benches/cosim/column_host.sv``) runs in the same Icarus simulation as
   revmac_ctrl, because d_cosim holds one Icarus run a deck, and drives
   START, X, TRIM and the weight-write pins through the deck's bridges and
   100 ohm source resistors. It waits for READY, then bisects both edges of
   the window of TRIM codes that decode level 8 and sets TRIM to the
   centre of that window, taking a half-code centre upwards. It then takes
   levels 0, 8, 1, 7, 2, 6, 3, 5, 4 on weights with rows 2, 5, 10 and 13 at
   0 and X on those rows too, writes the four rows to 1 through the
   periphery, and takes levels 16, 9, 15, 10, 14, 11, 13, 12. The search
   usually takes seven trials, against ten conversions in the two trim decks
   before. A trial whose every result ends the search is followed at once
   by the first level. The host raises a pin when its plan is done, and
   ``stop when`` ends the transient there. Each result is printed as it
   comes, and the bench checks every code the host read against the code
   at DONE in the waveforms, and the window against the trials.

   The first host took the code to fall as TRIM rises. On the column at tt
   trim 8 read 16 and trim 4 read 15, the other way, and that run was
   stopped there. The code rises with TRIM, as the trim table of the
   datasheet gives, and the host now searches that way. The next run set
   TRIM a quarter cycle after the edge that registers CODE, through a delay
   in the host. ngspice then rejected a step that the Icarus run had
   already passed, and the shim printed "time reversal" at 8.156 us, at the
   delayed event after the last trial, which failed the run. Every host
   event now falls on a CLK edge, and TRIM changes at the falling edge of
   cycle 0.

   ``signoff sim signoff/revmac.toml column --corner C --samples 0`` on the
   working tree of this change (reltol 1e-3 with KLU, as before) decoded all
   17 levels at tt_1p20V_27C, ss_1p08V_m40C and ff_1p32V_85C. The windows
   were 5 to 11 (trim 8) at tt and ff and 6 to 12 (trim 9) at ss. The
   decks of commit bf4bf13, run beside them, gave 5 to 11 at tt and 5 to 12
   at ss, also trim 9. The low edge at ss moved because trim code 5 sits on
   a switching point: it read 16 as the first conversion of the old edge
   deck and 15 after trim 6 in the new one.

   One deck is 26.3 us of transient against 32 us in four decks (four
   preambles of 1.25 us and 27 conversions), and took 128232 transient
   iterations at ss and 128443 at tt against 150000 and 151689 for the four
   decks of bf4bf13, 0.85 of them, in 0.86 of the CPU time (538 and 540
   against 630 and 626 s, eight to twelve ngspice processes on eight
   cores).

4.4 Cost of a time point
   The levers below were measured on the decks of runs A and B of the
   column bench of commit bf4bf13 (extracted array, reltol 1e-3 with KLU,
   trtol 1 as ngspice sets it beside XSPICE devices), written by the bench
   at tt_1p20V_27C and run by hand with the ss_1p08V_m40C and ff_1p32V_85C
   headers, one ngspice process a run with up to nine beside it. The short
   deck is run B cut to its preamble and two conversions (3.375 us), which
   took 14278, 13888 and 14170 transient iterations at tt, ss and ff, 3.6 a
   time point, with half of the accepted points within 0.5 ns after a CLK
   edge. The comparator inputs were read 20 ps before each decision. The
   table gives the iterations against the unchanged deck at tt, ss and ff.

   =============================  ================  =========================  ====
   Lever                          Iterations        Result                     Kept
   =============================  ================  =========================  ====
   bench edges of 1 ns            1.12, 1.10, 1.13  codes unchanged            no
   bench edges of 2 ns            1.16, stop, 1.17  "timestep too small" at    no
                                                    ss
   logic output edges of 150 ps   1.01              no gain                    no
   vntol 1e-4 or 1e-5, abstol     0.97 to 1.02      no gain                    no
   1e-11, itl4 30, maxord 3
   chgtol 3e-14                   0.69, 0.74, 0.74  short deck at ff one code  no
                                                    off
   chgtol 1e-13                   0.54, 0.58, 0.55  short deck at tt and ss    no
                                                    one code off
   reltol 2e-3                    0.79, 0.76, 0.78  run A at ff level 2 read   no
                                                    11; one deck at tt and ff
                                                    all levels right, window
                                                    edge 11 moved to 12 and
                                                    TRIM from 8 to 9
   xtrtol 2                       0.80, 0.77, 0.79  run A at ff level 2 read   no
                                                    11; one deck at ff level
                                                    7 read 16
   reltol 2e-3 and xtrtol 2       0.62, 0.66, 0.67  one deck at tt four        no
                                                    levels off, at ff four
   trap and reltol 2e-3           0.66, 0.69, 0.65  run A at tt level 8 read   no
                                                    15
   trap                           0.77, 0.84, 0.78  runs A and B right at      no
                                                    every corner, inputs
                                                    within 0.25 mV; one deck
                                                    at tt window 4 to 12
                                                    against 5 to 11
   isolation gates removed        0.99, 0.98, 1.01  CPU 0.68 to 0.70, a bound  no
                                                    only
   =============================  ================  =========================  ====

   In every run that read a code wrong, the comparator inputs before the
   flipped decision were within 0.15 mV of the unchanged deck, with 6 to
   10 mV of input. The latch nodes hold charges near 1e-16 C, far below
   chgtol, so their truncation error is hardly checked, and with a looser
   setting the step during regeneration grows to 1 or 2 ns against a time
   constant of about 0.4 ns. Gear integration then holds the latch
   balanced, and trapezoidal integration can reverse it. A setting must
   therefore be judged on the codes of whole decks at every corner. The
   smallest comparator input at a decision in runs A and B is 4.4 mV at ss.

   Trapezoidal integration alone kept every code of runs A and B, and the
   threshold deck moved by 0.014 LSB at most with it. On the one-deck
   column (``signoff sim ... column`` with method=trap on a copy of this
   change) all 17 levels decoded at tt, ss and ff and at samples 1 and 2
   at ss, in 0.79 to 0.80 of the iterations (101976 against 128443 at tt).
   The trim search, whose trials sit on the switching points, read
   otherwise: at tt trim 4 read 16 and trim 12 read 16, so the window grew
   from 5 to 11 to 4 to 12, nine codes where a step of 0.139 LSB allows seven or
   eight, and at sample 1 it grew from 5 to 10 to 3 to 11, which moved TRIM
   from 8 to 7. Trapezoidal integration resolves the latch wrongly at the
   smallest inputs, so the column keeps gear at reltol 1e-3.

   With the 42 AND2 isolation gates replaced by wires, the iterations did
   not change and the CPU time fell by 30 percent, so those gates are 30
   percent of a column deck. A gate of fewer devices needs the opposite
   polarity: a NOR2 of four devices gives the output low while asleep only
   from an inverted signal, so every crossing output of revmac_ctrl would
   have to be inverted through the RTL, the model, the benches and the
   flow, for about 10 percent of a deck. It was not built.

   A trim search that looks for the high edge seven codes above the low
   edge first, since the window is about one LSB over the trim step wide,
   was tried on the host's stand-in tests and not kept. After such a trial
   only one result ends the search, so the host cannot take the first level
   at once, and a confirmation trial takes back the trial that it saves.

4.5 Cost of the model bench
   The thresholds deck now starts each switching-point search four grid
   steps either side of the point before it, in three halvings. A search
   that ends on an edge is run again 16 grid steps either side and then
   over the full window, so the resolution and the grid stay 1/128 LSB.
   The trim point at code 12 is the deck's last search, and the separate
   trim run of the model bench is gone. The decision is read 23 ns after
   CLK falls instead of 39 ns, because at ss the latch had split about
   11.5 ns after the edge at the switching points, and a decision still
   open at the read fails the bench. Every operating point of the deck had
   failed its plain Newton iterations on a floating DAC plate and ended in
   gmin stepping, so it now starts there (noopiter), which left the
   transient iterations at tt the same.

   Each run was ``signoff sim signoff/revmac.toml model --corner C
   --samples 0 -j 1`` under ``/usr/bin/time -v``, with ``rusage all``
   after each transient, on commit bf4bf13 and on this change side by side,
   with about twelve processes on eight cores. The table gives user CPU
   seconds and the transient iterations summed over the bench's decks.

   ==============  ===========  ===========  =================  =================
   Corner          CPU before   CPU after    Iterations before  Iterations after
   ==============  ===========  ===========  =================  =================
   tt_1p20V_27C    404          206          390514             191649
   ss_1p08V_m40C   420          253          398352             249649
   ff_1p32V_85C    420          229          398488             196000
   sf_1p08V_m40C   428          231          388073             191827
   fs_1p08V_85C    429          220          400906             182427
   ==============  ===========  ===========  =================  =================

   The 128 short transients became 54 to 79 (79 at ss, where the point of
   code 17 jumps from 0.027 to 0.098 LSB and its search is redone over the
   full window). Every switching point, max_error_steps and
   threshold_error_lsb printed the same at the five corners, and the trim
   step moved by at most 0.0012 LSB a code (-0.1394 to -0.1406 at tt). The
   planted fault of the model still gives max_error_steps 2.41 at tt, now
   in 222 CPU seconds.

   Three levers were not kept. A maximum step of 2 ns moved switching
   points by up to 0.039 LSB at tt, and one of 0.5 ns also moved them. An N
   sample 5 ns after the operating point caught the comparator's output
   latch, which the operating point can leave halfway (0.52 V on both
   sides at fs), as it flipped, and moved a point by 0.5 LSB. Ideal sources
   in place of the kit buffers on the static code and trim lines cut 16
   percent of the deck but moved points by one grid step at ss and fs.

   The reset, logic and model benches now share one Icarus runner,
   ``revmac/icarus.py``, which fails on a compile error, a time-out, a
   missing or repeated figure and any line that is not a figure or an
   allowed note. The reset test printed checks 40 and unknown_outputs 0,
   and the logic bench failures 0 and conversions 10601, as before.

4.6 Cost of the offset, standby and power benches
   Each bench was run on commit bf4bf13 and on this change side by side
   with ``signoff sim signoff/revmac.toml BENCH --corner C --samples N``,
   with ``rusage all`` after each transient, and eight or more ngspice
   processes on eight cores.

   The offset deck now bisects a window of its full search: 0.375 LSB
   either side of level 7.5 at trim code 8, then a window of eight grid
   cells around the expected trim step at code 15. Every probe of a window
   is one that the full search also makes, an edge that no probe has
   passed is probed last, and the full range is searched when the level
   lies past it. The decision is read at 231.5 ns and each transient ends
   at 232 ns, because the latch has settled by 222 ns. A sample takes 9
   transients instead of 15 (10 in two of the 30 samples): 39259 against
   68311 iterations and 38 against 67 CPU seconds at sample 1. All 30
   samples gave the figures of the old deck, with offset_ratio at -0.380
   and 0.239 at mean minus and plus 3 sigma, in 1138 against 2018 CPU
   seconds. In samples 22 and 29 a window edge is probed last, so outp,
   read in the last transient, differs by 0.32 mV. Two settings were not
   kept: source stepping for the operating point (0.89 of the iterations)
   moved the trim step of sample 4 by two grid cells, and a time step of
   0.4 ns (0.71 of the iterations) moved the offset of sample 3 by 0.035
   LSB. The deck's switching level carries about 0.005 LSB of numerical
   noise, so any change of numerics moves a result by a cell or two.

   The standby bench takes its first access at 1125 ns, and its first
   read 1125 ns after PD falls, the edges after READY. It sets xtrtol to
   7 again, which ngspice lowers to 1 beside the d_cosim logic. It read
   the same 20 bits (bit_errors 0) at tt, ss and ff in 0.64 to 0.67 of the
   iterations and 0.62 to 0.69 of the CPU time (36821 against 56949
   iterations at tt). The same setting turned three column codes at ff
   (4.1), but the standby figure is a read bit that sits on a rail.

   The power bench starts its first operation at 1125 ns and runs with
   KLU. At tt it gave the same three codes and 40.948 uW in 30221 against
   30652 iterations and 931 against 1278 CPU seconds. With the new start,
   Sparse with the 2 ns step collapsed at VREF at 3.57 us, so the
   fallback is KLU with the 1 ns step, which gave the same codes and
   40.957 uW.

4.7 Cost of the plate, settling, drift and noise rows
   The CI run of commit 20b1d89 on a clean clone (``bash .ci/run`` with an
   empty HOME, CI set and a copy of the shared folder beside it, 8 cores,
   2026-12-26) exited 0 after 2851 s of wall time, 2595 s of it in the rows
   of ``signoff/revmac.toml`` and 195 s in its planted faults, with SIGNOFF
   OPEN for ``signoff/revmac.toml`` (only the noise row failing) and SIGNOFF
   PASS for ``signoff/revmac_array.toml``. The table gives each bench's
   worker minutes from ``tools/bench_minutes.py`` beside the CI run of
   commit 9cb4d85 (4.2).

   ==========  =====  ==================  ==================  =============
   Bench       Runs   Minutes, 9cb4d85    Minutes, 20b1d89    Longest run
   ==========  =====  ==================  ==================  =============
   column      25     223.0               245.7               18.9
   power       1      15.6                20.5                20.5
   offset      30     20.9                20.0                1.2
   model       5      18.7                19.7                4.7
   standby     5      13.9                11.9                2.5
   floating    25     1.2 (5 runs)        7.1                 0.3
   transfer    5      5.3                 4.6                 1.0
   leakage     1      5.0                 4.1                 4.1
   noise       5      (none)              2.4                 0.5
   settling    20     (none)              2.4                 0.1
   loopgain    5      2.2                 2.3                 0.6
   wake        1      1.4                 1.8                 1.8
   flow        1      1.2                 1.6                 1.6
   startup     5      0.3                 0.3                 0.1
   logic       1      0.0                 0.0                 0.0
   reset       1      0.0                 0.0                 0.0
   all         136    308.6               344.6
   ==========  =====  ==================  ==================  =============

   The new rows cost about 11 worker minutes: the 20 plate samples at ss
   (5.9), the settling samples (2.4), the noise bench at five corners (2.4)
   and the wake bench's second deck (0.4). A column deck costs what it did,
   127130 transient iterations at tt against 128443 in 4.2 (``rusage all``
   in the deck), and 120 to 132 thousand at the other corners and samples.
   The column bench grew by 23 minutes because three of the 20 mismatch
   decks at ss (samples 1, 14 and 19) collapsed at VREF and ran again with
   the 2 ns step, against one in the run of 9cb4d85; which samples collapse
   follows the mismatch draw. The power deck took 20.5 minutes against
   15.6, on the same transient of three operations. The sign-off stays
   inside CI's limit of 120 minutes but not inside the specification's aim
   of 30, and the sign-off time stays open in ``signoff/pending``.

5 Model, logic and flow
-----------------------

The runs of this section were made on 2026-12-26 on the working tree of the
change that added the model, with ``signoff sim signoff/revmac.toml BENCH
--corner CORNER --samples 0`` unless another command is named.

5.1 Icarus and $countones of an expression
   The first model counted the selected W = 1 rows with
   ``$countones(sel & weight)`` and gave level 9 for eight rows. Icarus 13
   returned 13 for ``$countones(16'h00ff & 16'hffff)`` and 8 for the same
   value held in a variable, in a two-line test. The model now puts the
   rows in a variable before counting them.

5.2 Offset between the samples with no row selected
   The model applied its offset only when a row was selected, so OUT at the
   P sample equalled the N sample at level 0. The step run shows 0.05 mV
   at tt and 0.17 mV at ss between the two samples with no input line
   moving. The offset is now applied from the N sample on.

5.3 Settling of the model at a slow loop
   The step is taken from the settled level 16, not from its P sample,
   because the model settles toward its step by itself. The slew is the
   steepest rise between tenths of the step, since the select edge gives a
   spike of 0.08 V/ns for under a nanosecond, and the time constant is a
   log-linear fit of the slope between 25 and 1 percent of the slew. With
   these the model is within 0.002 step of the transistors at tt and 0.021
   at ss. The model slews at one rate for every level, while each input
   line ramps on its own current, and it switches at once from slew to an
   exponential. Both are small against the row at the five corners, and
   both show at a loop that is still settling at the P sample (5.4).

5.4 Planted fault of the model
   Slips that cut the OTA's output swing did not compress the top levels
   at tt, because the gain-boosted loop still drove OUT to 0.85 V. The INL
   stayed at 0.002 step with the cascode bias device drawing four times its
   current, and with the booster bias device at 0.15/5 um; it reached 0.026
   step with that device at 0.15/10 um and 0.006 step with the booster
   mirror at 0.3 um. The planted fault is the OTA tail reference of the
   bias drawn at the minimum width of 0.15 um in place of 0.85 um. The OTA
   tail falls to about 1.2 uA, OUT at level 16 reads 0.686 V at the P
   sample against 0.771 V settled, and the model, built from the step run,
   places it at 0.752 V, so max_error_steps is 2.41 at tt and the rows
   ``model`` and ``model_typical`` fail. The runs were made on a copy of
   the project with the patch applied.

5.5 Figures that began with "error"
   The error-line pattern of the Python benches matched any log line that
   began with "error", so the thresholds deck's figures ``error_codeN``
   stopped the model bench. The pattern now takes "error" as a whole word
   only.

5.6 Weight requests and READY
   The logic bench (``python3 benches/logic.py``) showed that the control
   holds one weight request during an access or an operation and drops a
   further one: writes asked on four consecutive cycles wrote rows 0, 1
   and 2 and not the fourth, and two writes asked during one operation
   kept the first. This is the control's contract, and the datasheet
   states it. READY rises eight CLK edges after PD falls, through the
   column's wake synchroniser and the control's own, and six after RST_N
   rises with PD already low. The bench checks both counts.

5.7 Clock tree and density of the routed control
   In the flow (``python3 flow/run.py``) a clock buffer distance of 100 um
   left the root buffer driving 16 loads against the kit's limit of 8, and
   50 um met it. The tree's dummy loads showed minimum-capacitance
   violations of -0.00 in the timing report, and the tree is built without
   them. A core of 110 um routed clean at 79 percent utilisation, and the
   die is 180 um with a core of 140 um, at 52 percent, to leave room.

5.8 Cost of the new benches
   Each figure below is the user CPU time of one run under ``/usr/bin/time``
   on an otherwise lightly loaded machine. The model bench took 392 s at
   tt_1p20V_27C, 421 s at ss_1p08V_m40C and 401 s at ff_1p32V_85C, of which
   the thresholds deck is about 270 s; the step run takes about 26 s, the
   transfer deck 55 s and the trim bisection the rest. The logic bench took
   2 s, and the flow bench 73 s of user time in 83 s of wall time. The
   thresholds deck no longer runs as a bench of its own, so the model bench
   adds about 2 CPU minutes a corner to the sign-off, and its planted fault
   runs it once more at tt. In the CI run of commit 1ca3e77 the model bench
   took 33.4 worker minutes over the five corners, and the three planted
   faults of ``signoff/revmac.toml`` 361 s of wall time side by side.

5.9 Wake-up through two synchronisers and a count
   The wake bench gave 2.13 us at ss_1p08V_m40C against the stretch row of
   1.5 us. The release of PD passed the column's always-on synchroniser,
   then the control's own pair of flip-flops and a count of four, so READY
   rose eight CLK edges after the release, and DONE comes nine edges after
   READY. A count of one edge after the synchroniser would still put DONE
   at 1.5 us plus the gate delays after a release on an edge.

   PD and RST_N now clear one always-on pair of kit flip-flops in
   ``revmac_analog`` at once, through an AND2 of RST_N and inverted PD. Its
   output awake opens the isolation gates and, through a buffer, is the
   control's only reset (rstl). The control has lost its own pair, its
   count and its PD input, and READY is its reset input, so READY rises at
   the second CLK edge after the later release. The pair stays on the
   always-on supply, because it must hold the isolation closed while the
   logic's rail is off. Its first flip-flop needs a CLK edge after the
   release, so the rail has been on for one CLK period or more when the
   isolation opens and the logic leaves reset. The leakage bench
   (``signoff sim signoff/revmac.toml leakage --corner CORNER --samples 0
   -j 1``) gave the figures below, with the release on a CLK edge.

   ==============  ============  =========  ==================  =============
   Corner          Rail at 90 %  awake      wake_weight_errors  pd_current_ua
   ==============  ============  =========  ==================  =============
   ff_1p32V_85C    1.19 ns       250.50 ns  0                   0.774
   ss_1p08V_m40C   2.24 ns       250.82 ns  0                   0.0035
   ==============  ============  =========  ==================  =============

   READY's count is set by the first operation. Between its N and P
   samples VCM and VCMP must move by less than 1 mV, and the row
   wake_drift holds the larger change at ss. The wake bench takes that
   operation at level 16 and releases PD on a CLK edge, which the
   synchroniser misses, and 2 ns before one, which it takes and which puts
   the first N sample 377 ns after the release. With no count the larger
   change was 0.270 mV at ss and 0.192 mV at tt, and wake_us was 1.3751 at
   both corners (section 7 of the datasheet). All runs of this entry were
   made on commit 8edc8dd, the merge of this change with the driven plates
   and the constant-gm core at K = 16. Before that merge (commit c27cebc)
   the larger change was 0.475 mV at ss, and pd_current_ua was 0.6369 at
   ff against 0.631 with the old synchroniser.

   The benches that waited for the old READY now take their first access or
   operation at the edge after the new one, 375 ns after PD falls at 50 ns.
   On commit 8edc8dd the standby bench read its 20 bits right at tt and ss,
   the power bench gave its three codes (12, 14 and 16) and 42.51 uW at tt,
   and the column bench at tt decoded the 17 levels with the trim window 5
   to 11 and TRIM 8.

5.10 READY missing from the kit-cell netlist
   With READY equal to the control's reset input, Yosys kept a bare
   assignment between two ports, which write_spice leaves out, and
   ``tools/logic_spice.py`` only noted READY as an unused port, so READY
   would have floated in the power and leakage decks. The synthesis script
   now puts a kit buffer on such an assignment (insbuf), and the wrapper
   stops when no cell drives an output. The routed control has its own
   output buffer on READY.

5.11 READY at time zero in the column deck
   The first column run after 5.9 stopped with "no DONE at 1313000"
   (``signoff sim signoff/revmac.toml column --corner tt_1p20V_27C
   --samples 0 -j 1``). From the deck's initial state the wake flip-flops
   drive awake high from 0.27 to 0.39 ns before PD clears them, which the
   wake bench showed on READY, and the host took that pulse for READY and
   counted its operations from the edge at 250 ns. The host now samples
   READY at the falling edges of CLK, as a host on CLK does. The pulse
   comes from the deck's initial state and not from a release of PD or
   RST_N, and the control sees no CLK edge during it.

6 Noise
-------

The runs of this section were made on the working tree of the change that
added the noise bench, with ``signoff sim signoff/revmac.toml noise --corner
CORNER --samples 0 -j 1`` unless another command is named. The figures of
the datasheet's noise section come from commit 2dc8718.

6.1 Latches halfway at the operating point
   Holding all sixteen weights at 1 through the write driver, with every
   word line on, left every latch at 0.32 V (q) and 0.55 V (qb) at tt,
   with 150 uA drawn from VDD, so the cases of weights 0 and 1 gave the same
   noise (0.0315 LSB of OUT). A nodeset of the latch nodes alone was lost in
   gmin stepping, with plain Newton iterations, with source stepping and
   with noopiter. The bench now runs 20 ns of transient from the latch
   states with the word lines off, writes its last point with ``wrnodev``,
   and starts the .noise deck from that point as a nodeset of every node.
   Newton then converges at once, and the bench fails unless every latch
   lies within 0.1 V of its rail. The loop-gain bench holds its weights
   through the write driver as the first noise deck did, which was not
   checked here.

6.2 Switch noise at the top plate
   The density of VCMP itself stayed at 5.6 to 7.5 nV/sqrt(Hz) from 1 to
   10 GHz,
   because with CDAC P tracking the top switch's noise appears on the
   buffer's output, so VCMP cannot stand for the sampled top plate. The
   top plate was used instead, and then the offset capacitor's pull-down,
   the transmission gates and the top switch of CDAC P still held 11
   percent of the weighted noise in the decade below 10 GHz at tt. Their
   contributions are taken out of the sweep and counted as kT/C of the top
   plates. Their own weighted share up to 10 GHz reads 0.0133 LSB at tt,
   against 0.0120 LSB of kT/C from the capacitances. What remains holds 1
   to 2.4 percent of the weighted noise in the last decade, within the
   bench's limit of 5 percent.

6.3 Comparator transient at the slow corner
   The transient of the comparator's decision stopped at ss with
   "timestep too small" and every node at nan at its first point. A path
   of 1 Tohm from every node (``rshunt``) mended it. noopiter did not.

6.4 Kit resistors in .noise
   The kit's rhigh and rppd (r3_cmc) give 4kTR within 0.1 percent in
   .noise at 27 C, for the resistance that the current probe sees (65.1
   and 10.3 kohm for 20 um), in ``tests/test_noise.py``. ngspice's
   ``noisy=0`` makes the level leg of the compute deck silent, and
   ``rshunt`` adds no noise, both checked in short decks by hand.

6.5 Cost of the noise bench
   A run took 25 s (fs), 30 s (ff), 32 s (sf), 34 s (tt) and 42 s (ss) of
   wall time under ``/usr/bin/time``, one corner at a time, while other
   work ran on the machine. The nine .noise runs with the contribution of
   every device take most of it.

6.6 Noise against its budget, three attempts
   The noise row misses at every corner: 0.0430 (tt), 0.0342 (ss), 0.0516
   (ff), 0.0360 (sf) and 0.0483 LSB (fs) on commit 2dc8718, against 0.027
   LSB. Each part alone takes a large share of the budget at ff: the kT/C
   of the two top-plate samples 0.014 LSB, the charge amplifier with the
   VCMP buffer 0.037 LSB and the comparator 0.033 LSB. A breakdown of the
   compute-phase .noise at ff with the sampling weight put 45 percent of
   OUT's noise in the reference divider, 47 percent in the OTA (input pair
   28, folding sinks 24, PMOS mirror 18, gain boost 13 percent of that
   share), and 55 percent of the top plate's noise in the VCMP buffer.
   The three attempts (doc/attempts/noise_1.rst to noise_3.rst) each cut
   one part and broke another row's margin: filtering the divider left VCM
   settling for microseconds after the supply comes up, filtering VCMP moved
   it at the P sample with the level, and slowing the comparator's
   integration left it undecided at ss within its half cycle. None was
   kept. Halving the rms noise of the OTA and of the VCMP buffer at a fixed
   load needs about four times their current, about 45 uW more at typical
   for the OTA alone, beyond the 50 uW of active_power. The row stays in
   signoff/pending with its best figure.

7 Multi-bit mode
----------------

The runs of this section were made on 2026-12-26 on the working tree of the
change that added the multi-bit mode, with ``signoff sim signoff/revmac.toml
BENCH --corner CORNER --samples 0`` unless another command is named. The
machine of these runs was about 2.4 times slower than the one of sections 4
and 5: 440 idle inverters of 880 PSP devices took 11.8 ms of matrix load an
iteration against 5 ms in 4.4, and a column deck at tt took 11.7 ms an
iteration against 4.2 ms in 4.2.

7.1 Icarus and $isunknown of a concatenation
   A first trial bench of the mode (revmac_ctrl around the model, one
   4-plane operation) read CODE unknown from the third decision of its first
   plane on. The model sets its decision unknown when the trial code or the
   trim holds an unknown bit, and tested ``$isunknown({dac_a, trim})``.
   Icarus 13 returned 1 for ``$isunknown({a, b})`` of two known vectors in a
   short test, and 0 for each vector alone. The model now tests each vector
   on its own. Why the earlier benches never met it was not looked into.

7.2 Plane codes outside 8 to 24
   A popcount lies between 0 and 16, so a code below 8 or above 24 is a
   decision one or more levels wrong at level 0 or 16. The control enters
   such a plane as the nearest popcount, 0 or 16, so SUM stays an unsigned
   number of 0 to 4080 and one such plane moves it by as little as it can.
   Adding CODE - 8 as it stands would need a signed accumulator of 14 bits
   for the range of -2040 to 5865. The logic bench forces the model's
   decision high or low for whole planes to check both cases.

7.3 Size of the control
   With the mode the synthesized control (``make logic``) has 451 kit cells
   and 112 flip-flops against 327 and 94, and 8985 um2 of cells against
   7157. Its kit-cell netlist holds 5792 transistors. The flow (``python3
   flow/run.py``) routed it with no violation and a worst slack of 0.304 ns
   at the slow corner and 0.097 ns at the fast one (hold), against 0.310
   and 0.099 ns before. The leakage bench at ff_1p32V_85C gave
   pd_current_ua 0.7725 and wake_weight_errors 0.

7.4 Power deck collapse with the accumulator
   With the accumulator's cells in the kit-cell logic the power deck at
   tt_1p20V_27C stopped with "timestep too small" at node vref, at 2.943 us
   (5.8 ns after a falling CLK edge, in the third operation's decisions),
   with KLU and the 2 ns step, after 35 CPU minutes, and its 1 ns fallback
   had not finished when the bench's time-out of 60 minutes ran out
   (``signoff sim signoff/revmac.toml power --corner tt_1p20V_27C
   --samples 0``). The same deck run by hand with two 1 pF cap_cmim from
   VREF to VSS inside revmac_analog collapsed at the same instant to six
   digits after 2405 CPU s, and at reltol 1e-3 it collapsed at 0.313 us, so
   the capacitor was not kept and the cause stays open (2.12). Column decks
   run with that capacitor (tt, and ss with samples 1, 2 and 14, the last
   set by hand) decoded every level and needed no fallback, with 148199
   transient iterations at tt against 147693 without it. The power deck now
   starts with the 1 ns step, and its time-out and those of the other
   whole-column benches were raised for the slower machine.

7.5 Mode on the model and on transistors
   The logic bench (``python3 benches/logic.py``) checks 11401 operations of
   2 to 8 planes and 12105 single-bit conversions with no failure, in 42 s
   of CPU against 2 s before the mode; 10601 of those conversions are the
   earlier ones, with the same codes at the same times. Twelve slips of the
   control, each run on a copy (XNEXT on every plane, SUM never shifted or
   never cleared, no hold of the level, START taken in mid-operation, X
   taken only at the start, an access let in between planes and others),
   were each caught. The planted fault ``logic_sum_uncleared`` gives 500158
   failed checks, all of them on SUM. The model bench's sweep checked 8192
   operations at tt_1p20V_27C and ss_1p08V_m40C with no SUM error, in 10 to
   20 s of Icarus a corner. The column bench's 4-bit MAC gave SUM 162 with
   plane codes 24, 9, 23 and 8 at both corners, at TRIM 8 (tt) and 9 (ss).
   It took 147693 transient iterations at tt against 127130 for the deck
   without it in the CI run of commit 9797d6e, 16 percent more, with 14.5
   percent of the accepted time points after the last level's DONE.

7.6 Clock power of the accumulator
   The power row gave 45.58 uW at tt_1p20V_27C in the CI run of commit
   57b438b against 42.51 uW in that of commit 9797d6e, with the same three single-bit operations
   and codes 12, 14 and 16. The accumulator's register is enabled only in
   the mode, so its data hold still in single-bit operation, but its twelve
   flip-flops, the first-plane and mode flags, the plane count and XNEXT,
   18 in all, take every CLK edge. The kit's Liberty gives sg13g2_dfrbpq_1
   about 32 fJ of internal clock energy a cycle at typical, 0.26 uW at
   8 MHz, which accounts for the 3.1 uW. A clock gate on the accumulator's
   thirteen flip-flops, opened by the mode, would take back about 3.3 uW.
   The clock gates of section 8.2 have since taken these flip-flops off
   the free-running clock.

7.7 Cost of the sign-off
   The CI run of commit 57b438b on a clean clone (``bash .ci/run`` with an
   empty HOME, CI set and a read-only copy of the shared folder beside it,
   8 cores, 2026-12-26) exited 0 after 7543 s of wall time, 6726 s of it in
   the rows of ``signoff/revmac.toml`` and 641 s in its four planted
   faults, with SIGNOFF OPEN for ``signoff/revmac.toml`` (only the noise row
   failing) and SIGNOFF PASS for ``signoff/revmac_array.toml``. That is
   over CI's limit of 120 minutes. The table gives each bench's worker
   minutes from ``tools/bench_minutes.py`` beside the CI run of commit
   9797d6e on another machine.

   ==========  =====  ==================  ==================
   Bench       Runs   Minutes, 9797d6e    Minutes, 57b438b
   ==========  =====  ==================  ==================
   column      25     253.6               608.6
   model       5      21.7                63.9
   offset      30     20.8                62.1
   power       1      20.2                41.5
   standby     5      14.0                33.7
   floating    25     8.4                 21.4
   transfer    5      5.0                 14.4
   leakage     1      4.3                 12.2
   settling    20     2.6                 6.5
   loopgain    5      2.2                 6.2
   noise       5      2.0                 6.1
   flow        1      1.5                 5.5
   wake        1      1.7                 4.7
   startup     5      0.3                 0.8
   logic       1      0.0                 0.7
   all         136    358.5               888.5
   ==========  =====  ==================  ==================

   The benches that this change left alone took 2.5 to 3.0 times their
   minutes of the earlier run (offset 2.99, transfer 2.88, noise 3.05,
   floating 2.55), so the machine was about 2.7 times slower, which the
   inverter load of section 7 also shows. Divided by that factor the
   total is about 329 worker minutes against 358.5. This is an estimate;
   commit 9797d6e was not run on this machine. Counts that do not depend
   on the machine: the column deck at tt takes 16 percent more transient
   iterations with the 4-bit MAC, the model bench's sweep adds 10 to 20 s
   of Icarus a corner, and one column deck of 25 used its fallback against
   three in the run of 9797d6e. The power deck, which now starts at the
   1 ns step (7.4), took 41.5 minutes here.

7.8 Stop line numbered past nine
   The first column runs with the 4-bit MAC (``signoff sim
   signoff/revmac.toml column --corner tt_1p20V_27C --samples 0``) passed
   every check and were then failed as "tran simulation interrupted". With
   the thirteen SUM bits the deck saved 20 vectors, and ngspice numbers
   saves and stops in one count, so the stop became number 21 and printed
   ``21: condition met`` with no space before the colon, which the run-end
   pattern of ``revmac/spice.py`` did not accept. The pattern now accepts
   the number with or without the space (test in
   ``tests/test_spice_fallback.py``), and the column deck writes its stop
   ahead of its saves.

8 Clock network of the control
------------------------------

The runs of this section were made on 2026-12-27 on the working tree of
the change that gated the control's clocks, on the machine of section 7,
with ``signoff sim signoff/revmac.toml BENCH --corner CORNER --samples 0``
unless another command is named.

8.1 Power row without the clock tree
   The power and leakage decks ran the Yosys netlist of the control, with
   no clock tree, and hung the clock pins of its 112 flip-flops on the
   bench's CLK source, so neither a tree nor those pins drew from VDD. The
   flow's tree was one sg13g2_buf_8 and twenty sg13g2_buf_16, each leaf
   clocking about seven flip-flops on every edge, with 0.27 pF of clock
   wire. Both decks now run the netlist that the flow routes (``make
   logic``): ``tools/routed_spice.py`` turns 6_final.v into kit cells on
   the logic rail and lumps each net's capacitance from 6_final.spef to
   VSS, 2.17 pF in all. The flow runs once, in the build, and the flow
   bench times that same routed block. On it the power deck at
   tt_1p20V_27C drew 73.42 uW over its first operation (code 12) against
   45.13 uW with the Yosys netlist, before its step collapsed at VREF at
   1.94 us with the 1 ns step, on commit 2613fe9.

8.2 Clock gates and a tree of small buffers
   Most registers load in a few cycles of an operation or an access, so
   100 of the flip-flops now take CLK through four kit clock gates
   (sg13g2_lgcp_1, in ``revmac_clock_gate``), each opened by the load
   condition of its group. In Icarus the gate is a latch open while CLK is
   low and an AND, which puts each gated edge in the time step of its CLK
   edge, ahead of every nonblocking update.

   ======  ==================================  ==========  ================================
   Gate    Enable                              Flip-flops  Registers
   ======  ==================================  ==========  ================================
   plane   begin_op or plane_end               38          X, plane count, CODE, SUM, flags
   SAR     cmpen                               10          dac, trial
   access  we, re, pend_valid or acc_valid     33          access registers, rdata, copies
   toggle  acc_next or acc_valid               19          pulse toggles, pch_off
   ======  ==================================  ==========  ================================

   The phase sequencer, XNEXT, DONE and the sampling, reset and input-line
   registers, 12 flip-flops, stay on CLK. The SAR register rests at 10000
   from the end of cycle 7 to cycle 3, so CMPEN can open its gate. The
   toggles take the falling edge of a gate on CLK whose enable looks one
   cycle ahead, because TritonCTS does not trace the clock through an
   inverter ahead of a gate and left a gate on the inverted clock driving
   its 19 loads unbuffered, against the kit's fanout limit of 8.

   The tree is built of sg13g2_buf_1 alone, in clusters of 8 within
   100 um, buffers 100 um apart, with no delay buffers ahead of the gates,
   because those would switch on every edge. The routed control has 5
   sg13g2_buf_1 and 2 sg13g2_inv_1 on the free-running clock (0.047 pF of
   wire) and 26 sg13g2_buf_1 and 19 sg13g2_inv_1 below the gates
   (0.251 pF), and hold repair covers the skew of about 1 ns with 39
   sg13g2_dlygate4sd3_1. It has 684 cells and 7048 transistors against
   620 and 6542 routed without the gates. The flow (``python3 flow/run.py
   build`` and ``python3 flow/run.py``) gave no violation and a worst slack
   of 0.2044 ns at the slow corner and 0.1051 ns at the fast one, against
   0.3039 and 0.0970 ns before. The logic bench (no failure, 12105
   conversions, 11401 multi-bit operations) and the reset test (no unknown
   output) pass, and an Icarus run outside CI, the gated RTL in lockstep
   with the ungated one over 400000 cycles of random inputs, accesses and
   resets, found no difference at any port.

   OpenSTA's report_power on the routed block (typical Liberty and the
   flow's SPEF, CLK at 8 MHz, every input and flip-flop output at 0.05
   transitions a period, and each gate open for its share of back-to-back
   single-bit operations: plane 1/8, SAR 5/8, access and toggle 0) ranked
   the tree variants. It gives more than the deck, so only its ratios were
   used.

   =====================================  =====  ==========  =====
   Variant, uW                            Clock  Sequential  Total
   =====================================  =====  ==========  =====
   no gates, tree of buf_8 and buf_16     35.84  47.97       86.72
   gates, tree of buf_4                   7.45   11.30       21.70
   gates, tree of buf_1                   3.39   11.19       17.89
   every gate open, tree of buf_1         13.26  47.29       63.87
   =====================================  =====  ==========  =====

   On the gated control the power deck at tt_1p20V_27C drew 35.39 uW over
   its first operation (code 12).

8.3 Step collapse of the power deck on the routed control
   The power deck's step collapsed at VREF on the routed control, as on
   the Yosys netlist before (2.12, 7.4): at 1.94 us without the gates,
   and at 2.318 us with them, 5 ns after a falling CLK edge in the second
   operation's last decision, after 43 minutes with KLU and the 1 ns step.
   Its fallback, without KLU at the 2 ns step, had not finished when the
   bench's time-out of 100 minutes ran out. The deck was then run by hand
   in six variants at once, all with KLU and reltol 1e-4.

   ====================================  ===================================
   Variant                               Result
   ====================================  ===================================
   trtol 20, 1 ns step                   collapsed at 2.943 us
   chgtol 1e-13 and vntol 10 uV, 1 ns    collapsed at 0.943 us
   0.5 ns step                           completed in 74 minutes
   without KLU, 1 ns step                stopped by hand at 2.31 us
   itl4 100 or 50, 1 ns or 2 ns step     stopped by hand before 1.1 us
   cshunt 10 aF, 1 ns step               completed in 65 minutes
   ====================================  ===================================

   The ungated deck's log had warned of a singular matrix at the internal
   gate node of a kit cell's transistor before it collapsed, and a node
   with no capacitance of its own is one that cshunt gives a path. With
   10 aF on every node the deck completed with codes 12, 14 and 16 and
   36.255 uW, and its first operation drew 35.407 uW against 35.389 uW
   without it, 0.05 percent more. The deck at the 0.5 ns step gave the
   same codes and 36.352 uW. Every deck with the logic as kit cells
   (power and leakage) now runs with cshunt, and the power deck falls back
   to the 0.5 ns step.

8.4 Cost of the sign-off with the routed control
   The first CI run with the gated control, of commit 94720d1 on
   2026-12-27, stopped the power deck at the runner's default time-out of
   60 minutes while it ran beside the other benches, so the power bench
   now gives its deck 95 minutes (commit 2b5016e). The CI run of commit
   2b5016e on a clean clone (``bash .ci/run`` with an empty HOME, CI set
   and a read-only copy of the shared folder beside it, 8 cores,
   2026-12-28) exited 0 after 3632 s of wall time, 3148 s of it in the rows
   of ``signoff/revmac.toml`` and 290 s in its four planted faults, with
   SIGNOFF OPEN for ``signoff/revmac.toml`` (only the noise row failing)
   and SIGNOFF PASS for ``signoff/revmac_array.toml``. Its power deck
   completed at the 1 ns step with codes 12, 14 and 16 and 36.255 uW; the
   leakage deck gave 0.7709 uA and no word line or weight disturbed, and
   the flow 0.2044 and 0.1051 ns. The flow now runs in ``make all``, where
   it took about 110 s of wall time (the times of the first build file
   and of the routed netlist), and the flow bench only reads its reports.
   The table gives each bench's worker minutes from
   ``tools/bench_minutes.py`` beside the run of section 7.7.

   ==========  =====  ==================  ==================
   Bench       Runs   Minutes, 57b438b    Minutes, 2b5016e
   ==========  =====  ==================  ==================
   column      25     608.6               276.8
   power       1      41.5                40.9
   offset      30     62.1                27.2
   model       5      63.9                25.1
   standby     5      33.7                13.9
   leakage     1      12.2                9.6
   floating    25     21.4                7.7
   transfer    5      14.4                5.9
   loopgain    5      6.2                 2.8
   noise       5      6.1                 2.6
   settling    20     6.5                 2.5
   wake        1      4.7                 1.8
   startup     5      0.8                 0.3
   logic       1      0.7                 0.3
   flow        1      5.5                 0.0
   reset       1      0.0                 0.0
   all         136    888.5               417.7
   ==========  =====  ==================  ==================

   The benches that this change left alone took 2.2 to 2.8 times fewer
   minutes here (offset 2.28, transfer 2.44, noise 2.35, floating 2.78), so
   this machine was about 2.4 times faster than that of the run of commit
   57b438b. The power and leakage decks were then run side by side on
   this machine, four runs at once on 8 cores (``signoff sim
   signoff/revmac.toml BENCH --corner CORNER --samples 0`` under
   ``/usr/bin/time``, 2026-12-28), on clean clones of commit 1e14c82, whose
   circuits and benches are those of 57b438b, and of commit f54fc8e, whose
   are those of 2b5016e. The power deck at tt_1p20V_27C took 20.5 minutes
   of wall time (1233 s of user time, 45.576 uW) against 41.3 minutes
   (2477 s, 36.255 uW), 2.0 times, and the leakage deck at ff_1p32V_85C
   5.0 minutes (302 s, 0.7725 uA) against 9.2 minutes (548 s, 0.7709 uA),
   1.8 times, for the routed control's 7048 transistors and 2.26 pF of
   wire load against 5792 transistors and no wire.
   The sign-off time stays in ``signoff/pending``: 60.5 minutes is twice
   the specification's aim, and a machine twice as slow would be over
   CI's limit of 120.
