Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults they could show. A second reading of the plan
added four more cases (R1 to R4). Each line gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. "Not yet" marks a part that is not built.
Findings 16 to 29 and 34 come from a review of the first cut and of the plan for the corners and
the drawn column.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Transparent input latches open at the edge that ends the access. At ff and -40 C new
       data reaches the bitline before the wordline of the written row falls, and a new
       predecode can glitch an unselected wordline.
     - serious
     - A, WE and DIN are captured in flops at CLK rise (``rtl/seq.sv``). ctrl lets WLEN rise only
       after a four-stage delay from WLEN_I, which copies the flop and predecode path.
     - read bench (inputs move 0.3 ns after CLK rise), pattern bench at every corner, which
       prints ``unselected_wl_max_v``
   * - 2
     - One write line drove both the collapse and the write driver, so a written 0 could be
       left with Q and QB both low when the wordline fell.
     - serious
     - ctrl drives CLP (a one-shot collapse pulse) and WEN (the write phase) apart. CLP ends
       while WL and WEN are on, and the write wordline falls only after the VDDC recovery
       delay.
     - write bench, ``held1`` and ``held0`` at every corner and sample
   * - 3
     - The read margin budget ignored mismatch, so mean minus 3 sigma could fall to 142 mV.
     - serious
     - No cell device is at minimum area. The sizes come from the sweep in ``doc/sizing.rst``.
     - rsnm row, 30 samples at five corners
   * - 4
     - The sizing window between read margin and the write of a 1 was empty, and the wordline
       rose with the collapse.
     - serious
     - The sweep found a window with an nfet_01v8_lvt N2 and N3 and a pfet_01v8_lvt P2. In a
       write the wordline waits for the collapse.
     - write_assist row, ``doc/sizing.rst``
   * - 5
     - A standard rowsw NMOS has under 0.1 V of overdrive at ss and -40 C, so the collapse
       takes over 0.85 ns.
     - moderate
     - The collapse device is six nfet_01v8_lvt of 5/0.15. From its gate the collapse takes
       0.43 ns at ss, and from CLP 0.96 ns, so ctrl waits about 1.2 ns at ss before the
       wordline rises.
     - write bench prints ``collapse_ns``
   * - 6
     - The model's access ignored LEN, which sets both DOUT edges, and would read about 15%
       fast.
     - moderate
     - The model will take max(CLK to LEN, CLK to WL plus WL to SO) plus LEN or SO to DOUT.
     - not yet (model)
   * - 7
     - The sense inverts and the latch did not, so every bit read back inverted.
     - moderate
     - doutlatch gives DOUT as the inverse of SO.
     - read bench ``read_errors`` (reads of 0 and 1), pattern bench
   * - 8
     - The read budget understated the logic and the DOUT driver, and bridge delays taken from a
       timing report would count the output cells twice.
     - moderate
     - The sequencer's bridges carry 0.35, 0.6 and 1.2 ns at every corner up to the input of
       kit output cells simulated as transistors.
     - read_access row at ss, -40 and 85 C
   * - 9
     - The pattern bench is nearer 20 to 25 minutes on one thread, and CI near its limit.
     - moderate
     - CPU is budgeted in core-minutes and the pattern run is timed on one thread at tt.
     - README records the pattern run's time and CI's wall time
   * - 10
     - Precharge turning off was not ordered against the write driver turning on.
     - moderate
     - PRE_N rises right after PRE_I falls, and WEN follows WR_I about 0.85 ns later. Precharge
       returns only once WLEN (with a tail for the wordline), WEN and LEN are all low.
     - power bench, pattern bench at ff
   * - 11
     - The write of a 1 lacks headroom at sf and ss, -40 C, because N3 is a source follower.
     - serious
     - N2 and N3 are nfet_01v8_lvt. Measured headroom is 0.057 V mean at ss, under the 0.1 V
       budget, and the writes still complete (``doc/sizing.rst``).
     - write_assist row at ss and sf
   * - 12
     - With the row collapsed both PMOS are nearly off, so the write time is set by the end of
       the collapse, which the planned write bench did not contain.
     - serious
     - CLP is a one-shot from a delay chain in ctrl, ending about 1.7 ns after WL rises at ss.
       The write bench is a row slice with ctrl, rowdec and rowsw.
     - write_assist row; the write bench prints ``collapse_ns`` and ``recovery_ns``
   * - 13
     - At 150 MHz the collapse runs into CLK fall, and a written 0 can revert.
     - moderate
     - The write wordline is self-timed. It falls at the end of CLP plus the recovery delay,
       whatever the clock does, and precharge waits for it.
     - pattern_150mhz row at ss
   * - 14
     - A sense trip of 0.6 VDD is out of reach at ss and -40 C with a standard PMOS.
     - moderate
     - The sense PMOS is a pfet_01v8_lvt of 1.0/0.35, with a trip of 0.56 VDD at ss and -40 C.
       The LEN delay follows the bitline in the macro.
     - read_access row at ss
   * - 15
     - The write_assist row named bitcell5t, which its row-slice bench does not instantiate.
     - serious
     - The row names column.
     - write_assist row
   * - R1
     - Precharge can start while the DOUT latch is still open after a read of 0, if RD_I falls
       late.
     - serious
     - Precharge waits for LEN as well as WLEN and WEN. RD_I and WR_I are also gated by CLK
       itself in the sequencer, so they fall with CLK.
     - read and pattern benches. A read with RD_I falling by the routed delay is not yet
       simulated (flow)
   * - R2
     - A first-crossing write time passes a cell that never flips.
     - serious
     - write_ns times the last crossing against the cell's own VDDC, and reads 1000 ns when the
       cell does not hold the written value after the wordline falls.
     - write bench
   * - R3
     - The write bench loads VDDC and the wordline with one cell instead of sixteen.
     - moderate
     - The row slice holds all 16 cells of the written row, each bitline with its own
       periphery, and the written row's switch and well. Every cell of the row must hold both
       values. The other rows' switches never move in a write and are kept as the restore
       PMOS's on-resistance, and only the measured column's latch is kept, since LEN stays low.
     - write bench
   * - R4
     - A read of 1 decays to 0 when CLK stays high for long.
     - moderate
     - LEN closes a fixed delay after it opens, or at RD_I fall if earlier.
     - project row read_hold: a read of 1 with CLK held high for 10 us at ff and 85 C, the
       column's other cells at 0 (0 DOUT changes, bitline still at 1.77 V at the end)
   * - 16
     - With the cell's well on VDD, QB stops near 1.07 V in the collapse, so the cut needed an
       lvt P2 and a wide lvt N3, and the 5T read 297 mV against 400 mV for the 6T.
     - serious
     - The cell's PMOS sources and well are on VDDC and the cell has no lvt PMOS. The sweep in
       ``doc/sizing.rst`` was redone against the best writable 6T of the same area, which reads
       528 mV. No writable 5T reads above about 335 mV at tt, so the read advantage is out of
       reach at VDDL of 0.8 V and stays pending with its figure.
     - rsnm row at five corners (30 samples); project row read_advantage; write_assist
   * - 17
     - The leakage bench wrote two rows and left 14 as the supply ramp set them.
     - serious
     - Every row is written all ones and then all zeros, and the worse state is standby_ua.
     - leakage row (stretch)
   * - 18
     - Power credited VDDL's sinking current and had no breakdown behind its budget.
     - serious
     - Each supply's mean is clamped at zero. The power bench prints the block breakdown,
       which led to smaller write drivers, latches, ctrl delay stages and line drivers, and to a
       bitline on metal4 in the drawn column.
     - power row; the breakdown in the design notes
   * - 19
     - CI took 3,283 s, mostly six pattern runs of over 30 minutes.
     - serious
     - The pattern stimulus is PWL, the XSPICE trtol is restored to 7 and device bypass is on,
       so a pattern run is about 13 to 15 minutes at tt. The write bench's row slice is leaner
       (about 23 s a run).
     - CI wall time; the run table in the design notes
   * - 20
     - The sequencer's flops are two-state, which hides their power-up unknowns.
     - moderate
     - Not yet: it belongs to the logic work that follows.
     - logic_reset, the logic fault (pending)
   * - 21
     - The locked corner comments took sf as the slow-NMOS corner.
     - moderate
     - The locked limits now say so; no condition changed. The crossings run adds fs at -40 C
       and sf at 85 C.
     - crossings run (design notes)
   * - 22
     - The write time is set by the collapse and the recovery, and the row well slows the
       recovery.
     - moderate
     - The well is carried by ``rowwell`` beside the extracted column. CLP is sized from the
       slowest sample's flip with the new cell, and the write wordline waits for the collapse.
     - write_assist at every corner and sample
   * - 23
     - The read path had seen no mismatch.
     - moderate
     - A read slice runs 30 samples at ss, -40 and 85 C.
     - project rows read_slice and len_margin
   * - 24
     - N3 lifts a written 1 above the collapsed VDDC, forward biasing P1's drain against the well.
     - serious
     - The write bench prints the largest forward bias over the row's 16 cells. P1 of 0.64 um
       holds it to 0.47 V at ff, -40 C.
     - project row well_forward_bias at every corner and sample
   * - 25
     - The row's well strip adds 55 to 60 fF to VDDC, and Magic's extraction gives the well only
       an area capacitance.
     - serious
     - ``rowwell`` carries the strip's edge junction beside the extracted column, whose
       extraction carries the area part (about 58 fF a row in all at 0.8 V). rowsw and the ctrl
       delays were retimed for it.
     - write_assist; the design notes record the load
   * - 26
     - With no credit for VDDL and the well recharged in every write, power exceeds 400 uW.
     - serious
     - The breakdown found the cuts listed under 18. The 320 uW target is not reached (see the
       design notes).
     - power row
   * - 27
     - The trial sizing table ran without the well, changed two sizes at once and was nominal.
     - moderate
     - The sweep was redone with the well, at the 6T's area, judged by flip time over 30
       samples at ss and fs, -40 C, by rsnm against the 6T at tt and sf, and by all-ones leakage.
     - ``doc/sizing.rst``
   * - 28
     - A short P2 keeps the standby near its budget with every cell holding 1.
     - moderate
     - P2's length is part of the sweep. L 0.18 leaks 1.6 nA a cell holding 1 at ff and 85 C,
       against 74 nA at L 0.15.
     - leakage row (stretch)
   * - 29
     - Six 15-minute pattern runs and 150 one-minute write runs fill the CPU budget.
     - moderate
     - The design notes keep a table of every run in CI with its cost.
     - CI wall time at each landing
   * - 30
     - seq_bench needed the model's parameters from the file that the model bench writes under
       ``build/``, which is absent in a clean clone and may be stale; the same held for bridge
       delays read from the flow's output.
     - serious
     - seq_bench takes a fixed parameter set from ``tests/cases/model_params_tt.txt``, marked as
       test values with the model-bench run that gave them. The routed delays are typed into the
       d_cosim bridges as constants naming the flow run, and seq_flow prints their margin.
     - logic_bench; project row bridge_margin
   * - 31
     - Read literally, logic_reset counted the four-state address and data flops as unknown in
       the first low phase, which only a sequencer gating every output with CLK could meet.
     - serious
     - The row states that the phase enables are defined from power-up and every output from
       the first rising edge. The flops are four-state and seq_reset counts both cases.
     - logic_reset
   * - 32
     - The flow's violation figure mixed routing DRC with slew, capacitance and fanout, while
       logic_route counts DRC markers and antenna violations.
     - serious
     - seq_flow prints violations (route DRC markers and antenna nets) and drv_violations (slew,
       capacitance, fanout) apart.
     - logic_route
   * - 33
     - A fault in a drawn cell's schematic only breaks LVS, and model_access cannot catch a
       circuit slip because the model's terms and the transistor read move together.
     - serious
     - The circuit fault that moves a model figure sits in doutlatch, which stays schematic: the
       DOUT pin driver's PMOS typed at the kit's minimum width, caught by read_access at ss. It moves
       the model's LEN-to-DOUT term.
     - the fault ``tests/faults/doutlatch_narrow_driver.patch`` in CI
   * - 34
     - The model bench runs a whole-macro read and a VDDL search at each corner, and a fault aimed
       at it would rerun all five corners.
     - moderate
     - No fault aims at the model or the pattern. The CPU table in the design notes counts the
       model bench at its measured cost, about 40 core-minutes (8 minutes a corner with its
       high-phase and VDDL searches), over the 25 planned.
     - the CPU table in the design notes
   * - 35
     - The model accepted clock periods and phases that the transistors fail. Its write_ns came
       from nominal devices at a 10 ns period, and nothing limited the period, the low phase or a
       read's high phase, so a chip simulation at 150 MHz at ss passed where the pattern failed.
     - serious
     - The model carries the shortest period, low phase and read and write high phases that
       the model bench finds at nominal devices, each with a guard band typed into the model,
       and spoils an access that breaks one. The write and read slice benches print each
       sample's need.
     - seq_bench's cases with too short a phase; the model bench. The rows that hold the guard
       band against the slowest sample are not yet in ``signoff/seastore.toml`` (listed in
       ``signoff/pending``)
   * - 36
     - The read slice ran with xtrtol 7 and bypass, which move edges by about 3%, and the
       len_margin, read_slice and read_rd_late rows (a 0.1 ns bound) came from it.
     - serious
     - The read slice runs at the solver's default step control.
     - len_margin at ss and len_margin_ff at ff
   * - 37
     - The slices were lighter than the macro: a row's VDDC missed the well area of its 15
       schematic cells, and the idle bitlines carried a 15 fF estimate.
     - serious
     - rowwell takes the well area as a parameter and the slices pass the 15 schematic cells'
       area. Idle bitlines carry the extracted bitline's wire and their idle cells' access
       junctions as kit devices.
     - write_assist, len_margin
   * - 38
     - No test covered the measurement code in the decks' control sections. Flipping the
       worst-of comparison in the write bench would have reported the faster write.
     - serious
     - Each deck's measurement is an include file under ``benches/measure/``, run by the deck and
       by its tests on stand-in decks in ``tests/cases/``: a signal with a known answer,
       unequal values in both orders where a worst is picked, and a missing crossing or a
       garbled input that must fail.
     - ``tests/test_measurements.py``
   * - 39
     - The write bench timed one of the row's 16 cells, so a cell crossing 3.5 ns after the
       wordline passed write_assist.
     - serious
     - The write bench times the crossing of every cell of the row, for both values, and
       reports the slowest.
     - write_assist
   * - 40
     - A PWL source drove the sense inputs in the model's DOUT block, and 100 Ohm resistors stood
       for 15 rowsw blocks in the row slice.
     - moderate
     - The model's DOUT term is measured on the real column, sense and latch, and the row slice
       carries all 16 rowsw as transistors.
     - model_access; write_assist
   * - 41
     - Every whole-macro bench counted the wordline and VDDC wire twice: rowdec added 11 fF a
       wordline and rowsw 11 fF a VDDC on top of the extracted columns' metal.
     - moderate
     - The two wire capacitors are gone from rowdec and rowsw. The slices, where 15 columns
       stay schematic, carry those columns' share of the wire as bench loads.
     - power; read_access
   * - 42
     - A failed crossing in the read bench left the previous bit's time in place, so a DOUT
       bit that never moved did not fail read_access.
     - moderate
     - Every measure in a loop starts from a failing value, so a missing crossing makes the
       access figure fail.
     - the read bench's tests in ``tests/test_measurements.py``
   * - 44
     - Two open items were stale: the 150 MHz pattern read 278 errors, not 196, and CI took
       1,937 s, not 3,454 s.
     - minor
     - ``signoff/pending`` carries the figures of the latest CI run on a clean clone.
     - ``signoff/pending`` at each landing
   * - 51
     - The model's clock limits rested on 30-sample needs taken before the last ctrl change,
       with thin margins (write high phase 4.61 against 4.76 ns at ss), its read_path block
       lacked the read slice's loads, and nothing in CI held a limit against a sample.
     - serious
     - The limits are one typed table per corner (``model/clock_limits.txt``) that the model
       reads. The write bench and the read slice print each sample's margin to its corner's
       typed limit, and project rows hold every margin at or above zero. read_path carries the
       read slice's loads.
     - write_high_margin, write_period_margin, read_high_margin, read_low_margin and their ff
       rows; the model bench's nominal margins
   * - 52
     - len_margin_ff ran nominal devices only (0.1026 ns), while 16 of 30 samples at ff,
       1.98 V and -40 C fell under 0.1 ns (0.0912 ns least).
     - serious
     - The replica's pull-down is the cell's width weakened by length (1.05/0.45), and a
       tighter nominal row adds the spread of a recorded 30-sample run (11.6 ps).
     - len_margin_ff_spread; the 30-sample run in the design notes
   * - 53
     - README and the datasheet gave figures that were not CI's worst (forward bias 0.241 V at
       ss where CI read 0.467 V at ff, two write figures for one row).
     - moderate
     - README's table and the datasheet take each row's worst over its corners and samples from
       CI's report and name the corner and sample.
     - README's table against CI's report at each landing
   * - 54
     - Standby left out the sequencer, which sits inside the macro.
     - serious
     - The leakage bench runs the sequencer's gate-level netlist as the kit's transistors and
       counts its supply.
     - leakage; standby_margin
   * - 55
     - The crossings were not rerun on the replica and the gated sense supply, and the design
       notes quoted an earlier circuit's figures.
     - moderate
     - ``make crossings`` is rerun after each change of the read or write path and its record
       replaces the last one, failures included.
     - the crossings record in the design notes
   * - 56
     - Power was 397.4 uW against 400 uW, with no room for the drawn periphery's wiring.
     - serious
     - Power is analysed against its floor (``make power-account``, 32% of the landed design's
       power was floor) and cut by changes of structure: the row enable steered by the
       predecode, and a DOUT latch clocked by LEN alone, from 397.6 to 375.4 uW at tt with read
       access at ss no slower. Not yet at the 350 uW that the drawn periphery needs: longer
       delay stages, the third attempt, failed the write margins at tt.
     - power; power_margin (pending); read_access_bound; the floor tables in the design notes
   * - 57
     - CI took about 339 core-minutes, which a 2-core machine cannot finish in 120 minutes.
     - serious
     - The model bench takes its phase needs from nominal runs in place of bisections, the
       slices start from ``.ic`` states without warm-up cycles, and the leakage bench settles
       only as long as its current needs. Not yet met: CI of commit 9ab8839 took 305.5
       core-minutes, the write bench (119, its row now 16 extracted columns) and the pattern
       (98) being the rest to cut.
     - the table of CI runs in the design notes; ``ci_budget`` in ``signoff/pending``
   * - 63
     - Drawn cells at ss lost writes of 1.
     - serious
     - All 16 row-slice columns are extracted, Q and QB couple less, N3 is 1.2/0.25 (lower
       threshold, less mismatch), and the replica wordline holds through reads.
     - write_assist, write_high_margin
