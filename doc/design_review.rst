Revmac design review
====================

1 Findings
----------

The plan was reviewed before design work by readers who had only the
requirements and the plan, and a second set of cases was read later against
the plan and the specification. The table below gives each failing case, its
severity, the fix and the run or test that shows it. A run named here is a
bench of ``signoff/revmac.toml`` (``make sim BENCH=name``) at the corner given.

Cases T1 to T8 come from a reading of the whole column after its first
landing, with its sign-off run on a clean clone, and cases U1 to U6 from a
reading of the column as it stood at commit bf4bf13. Case V1 comes from a power
run on the routed control.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Shown by
   * - R1
     - With 8u 4u 2u 1u 1u per side every SAR threshold fell on a whole
       level, so level 16 had no code and every level met a comparison with
       no margin.
     - high
     - An offset capacitor of 7.5u on each side samples ground. Side P's
       switches to VREF after the sample, which puts the 31 thresholds at
       half levels from -7.5 to 22.5 (code = level + 8).
     - ``column`` at every corner (17 levels).
   * - R2
     - IL returned to VREF on the edge that opened CDAC P, and CDAC P first
       met OUT on the edge of the N sample.
     - high
     - Both CDACs track OUT during reset, IL returns at the rising edge of
       cycle 4, and every phase output of ``revmac_ctrl`` is registered.
     - ``column`` and ``transfer``.
   * - R3
     - Bottom-plate sampling carries OUT into the top plates, so an
       NMOS-input comparator decided below its input window at ss.
     - medium
     - PMOS-input StrongARM with VCMP at 0.27 V, which keeps the close
       decisions between 0.1 V and 0.45 V.
     - ``offset`` and ``column`` at ss_1p08V_m40C.
   * - R4
     - A weight read during compute lifted the low node of a W = 0 cell and
       drained its floating plate.
     - medium
     - Reads and writes wait until no operation runs (one request is held
       over). The gate NMOS of each cell is minimum width. Its length is
       0.13 um, not 0.3 um, because the longer device leaked 7.5 times more
       at ff 85 C in the kit's models (design notes, section 1.2).
     - ``column`` at ff_1p32V_85C. The logic bench is not built yet.
   * - R5
     - DONE marked only a changed code.
     - medium
     - DONE pulses for one cycle after every result.
     - ``column`` (equal codes back to back in runs A and B are each
       counted at a DONE pulse).
   * - R6
     - Power-down and READY relied on a clock that power-down may stop.
     - high
     - PD and RST_N clear the sequencer and READY at once, with release
       synchronised to CLK. Always-on gates hold WL low, IL at VREF and
       the comparator clock off while PD is high.
     - ``standby`` (power-down with CLK stopped between a write and a
       read) and ``reset`` (PD in mid-operation with CLK stopped).
   * - R7
     - The output swing binds at 1.08 V and 85 C, not at the cold corner.
     - high
     - VCM is a tap of a VREF string (0.26 V at every corner) and the OTA
       keeps both cascode stacks saturated from 0.26 V to 0.81 V.
     - ``transfer`` at fs_1p08V_85C.
   * - R8
     - The sign-off run did not fit its time.
     - high
     - Weights are initial conditions in the column bench, the standby
       bench writes them, power-down current has its own short bench, and
       planted faults aim at short benches.
     - CI run time, recorded in the closing note of each change.
   * - R9
     - A trim inside the StrongARM could not hold its step over corners.
     - high
     - A 4-bit capacitive trim on the comparator inputs, switched from
       VREF, 0.14 LSB a step.
     - ``offset`` (trim_range, 30 samples at tt_1p20V_27C). The trim
       step, read by the offset deck inside ``column`` at the five corners
       of the CI run of commit ad914a3, is 0.138 to 0.140 LSB.
   * - R10
     - The decode error budget did not close.
     - medium
     - INL is held to 0.10 LSB at every corner by design and CDAC mismatch
       is counted.
     - ``transfer`` at every corner.
   * - R11
     - The power-down budget was too small for the logic's leakage.
     - medium
     - A PMOS header removes the logic's supply in power-down.
     - ``leakage`` at ff_1p32V_85C.
   * - R12
     - Wake-up was budgeted on the 5% start-up row, which does not make the
       first code correct.
     - medium
     - The bias, VCM and VCMP settle within 1 mV 0.5 us after release, and
       READY is set from the wake bench.
     - ``wake`` and ``startup`` at ss_1p08V_m40C.
   * - S1
     - On wake-up the logic came up unreset with its isolation already
       open, so a WL enable from an undefined flip-flop could overwrite a
       weight.
     - high
     - Two always-on flip-flops, cleared by PD and clocked by CLK, hold
       the logic in reset and the isolation gates closed for two CLK edges
       after PD falls, by which time the gated rail is up. The logic's
       own synchroniser then releases it two edges later.
     - ``leakage`` at ff_1p32V_85C: after the power-down window PD is
       released with the logic as kit cells on its gated rail, and the row
       ``wake_isolation`` of ``signoff/revmac.toml`` counts word lines
       that rise and weights that change (0 in the run at
       ff_1p32V_85C).
   * - S2
     - The phase-margin bench left the weights open, and all weights 1
       hides the least stable state (all weights 0, feedback factor 0.83).
     - medium
     - The loop-gain bench runs all weights 0 and all weights 1 at three
       output levels and prints the lowest margin as pm_deg.
     - ``loopgain`` at every corner.
   * - T1
     - The sign-off took 64 to 75 minutes on 8 cores before anything was
       drawn, and the column bench ran two ngspice processes in one
       worker.
     - high
     - The column bench runs one ngspice at a time. Simulator settings were
       measured on level runs and kept only where codes and thresholds did
       not move (design notes, section 4). Every bench has a CPU budget
       from its measured cost. The threshold deck runs inside the model
       bench. The CI run of commit 1ca3e77 took 60 minutes, and the run of
       commit c51bd68, on a slower day, 79; the specification's aim of 30
       is not met.
     - The CI run of commit 1ca3e77: wall time and the minutes of each
       bench in the design notes, section 4.2; open in the pending list.
   * - T2
     - The trim was searched on a deck of the CDAC and comparator alone,
       whose mismatch draw is not the column's.
     - high
     - The column bench searches the trim in the same whole-column deck as
       its 17 levels: a bench host bisects both edges of the window of trim
       codes that decode level 8 and sets TRIM to its centre. The deck
       prints the threshold shift of one comparator input device and one
       CDAC switch.
     - ``column``, and the stretch row ``decode_mismatch`` (20 samples at
       ss_1p08V_m40C), which still misses at sample 4: with mismatch the IL
       ramps and the OTA settle too late for the P sample (design notes,
       section 2.13).
   * - T3
     - No figure showed how close each decision comes to its threshold.
     - medium
     - The thresholds bench bisects the switching point of the CDAC and
       comparator at each half level from -0.5 to 16.5 and prints its error
       and the comparator's input common mode.
       With the charge amplifier's steps it shows the top-level lean: at
       ss the step is 1.1 percent below VREF/16 and the thresholds grow
       0.68 percent faster, 0.14 LSB at level 16 in all. The lean is not
       mended, because the charge amplifier's part has no cause found yet
       (design notes, section 1.19).
     - ``thresholds`` at every corner, row ``threshold_error`` of the
       project's own.
   * - T4
     - Signals from the gated logic rail reached always-on buffers without
       isolation.
     - medium
     - rst, smpn, smpp and pchb are held high, and dac[4:0] and wbit low,
       by always-on gates on awake (design notes, section 1.17).
     - ``leakage`` at ff_1p32V_85C, which prints the logic rail's level
       beside pd_current_ua.
   * - T5
     - WL, WEN and SAE ended on the edge that changed the write data and
       address.
     - medium
     - The pulses are registered and end one cycle before address or data
       can change. An access takes two cycles (design notes, section 1.18).
     - ``standby`` at every corner: back-to-back writes of alternating
       data, and reads of rows 0 to 3 just after writing the neighbour's
       opposite bit.
   * - T6
     - The worst case of floating plates was not run.
     - medium
     - Not closed. The case is run, and three attempts are recorded
       (design notes, section 1.14). The one that met the budget, a
       thick-oxide gate NMOS, is outside the specification's rule of
       sg13_lv transistors, so the cell keeps its thin-oxide gate and the
       row stays in ``signoff/pending`` with its figure.
     - ``floating`` at every corner (W = 0001, X = FFFE and FFFF), row
       ``floating_plates`` of the project's own.
   * - T7
     - LINE and OUT left the rails at the input-line edges.
     - medium
     - Each IL falls as a ramp of one bias unit and rises through a
       current-limited PMOS (design notes, sections 1.13 and 1.16).
     - ``transfer`` at every corner, rows ``line_above_ground``,
       ``out_below_vdd`` and ``out_above_ground``, and the crossing runs.
   * - T8
     - The development decks were not product benches.
     - low
     - The model bench runs its own block runs at its corner: the charge
       amplifier's step and settling on the transfer deck's circuit, the
       thresholds deck and a bisection at a second trim code. The
       development decks were removed.
     - ``model`` at every corner, rows ``model``, ``model_typical`` and
       ``threshold_error``.
   * - U1
     - W = 0 plates float by the plan, so IL coupling and gate leakage move
       them (0.087 LSB at ff_1p32V_85C against 0.05).
     - high
     - A hold NMOS gated by qb ties a W = 0 plate to a VREF rail, and a link
       NMOS gated by q passes IL when W = 1, both 0.15/0.3 um from a sweep at
       VSB = 0.55 V (design notes, section 1.20).
     - ``floating`` at every corner, row ``floating_plates``, and row
       ``plate_hold`` over 20 samples at ss.
   * - U2
     - The settling window does not hold over mismatch at ss, because the
       IL ramps copy the bias unit in weak inversion.
     - high
     - Runs with the mismatch of single devices switched off found most of
       the spread in the constant-gm core, whose offsets moved every ramp
       and the OTA at once. The core now runs at K = 16 with larger pairs
       (design notes, section 2.14).
     - ``settling`` over 20 samples at ss, row ``settling`` (0.05 LSB,
       mean plus 3 sigma), and the stretch row ``decode_mismatch``.
   * - U3
     - The whole-column runs stepped through the levels in rising order, so
       a code that depends on the operation before could not show.
     - high
     - The column bench takes levels 0, 8, 1, 7, 2, 6, 3, 5, 4 and then
       16, 9, 15, 10, 14, 11, 13, 12, each after a distant one, in one deck
       behind its trim search (design notes, section 4.3).
     - ``column`` at every corner and the 20 samples of ``decode_mismatch``.
   * - U4
     - READY comes eight CLK edges after the release, so wake-up cannot
       reach 1.5 us.
     - medium
     - One two-flop synchroniser of always-on kit cells, cleared by PD or
       RST_N, releases the isolation and the logic together, and READY is
       the logic's released reset, two CLK edges after the release. The
       wake bench's first operation is at level 16 and holds the change of
       VCM and VCMP between its N and P samples (design notes, sections 5.9
       to 5.11).
     - ``wake`` at ss, rows ``wake``, ``wake_drift`` (1 mV) and the
       stretch row ``wake_stretch``; ``leakage`` at ff, row
       ``wake_isolation``; ``logic`` and ``reset``.
   * - U5
     - Noise is not stated.
     - medium
     - The ``noise`` bench states it at every corner from .noise, kT/C and
       the comparator's pair (datasheet, section 12). It misses its 0.027
       LSB rms after three attempts (design notes, section 6.6).
     - ``noise`` at every corner, row ``noise``, open in the pending list.
   * - U6
     - The sign-off took 119.7 minutes on a slow day, 20 s inside CI's
       limit.
     - high
     - One deck a column run, the threshold and offset decks cut to fewer
       transients, shorter preambles in the power and standby benches, and
       the settings that were measured and not kept recorded (design notes,
       sections 4.3 and 4.4).
     - The CI runs named in the design notes, sections 4.2 and 4.7, with
       the worker minutes of each bench; open in the pending list while
       above 30 minutes.
   * - V1
     - The power deck held no clock tree; with the routed control, active
       power was 73.42 uW.
     - high
     - Four kit clock gates, a tree of sg13g2_buf_1, and the routed netlist
       in the power and leakage decks (design notes, section 8).
     - ``power`` at tt, row ``active_power``.
