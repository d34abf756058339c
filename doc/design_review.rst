Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases through it and reported only faults they could show. A second reading of the plan
added four more cases (R1 to R4). Each line gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. "Not yet" marks a part that is not built.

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
       periphery, all 16 row switches and all 16 DOUT latches on LEN.
     - write bench
   * - R4
     - A read of 1 decays to 0 when CLK stays high for long.
     - moderate
     - LEN closes a fixed delay after it opens, or at RD_I fall if earlier.
     - project row read_hold: a read of 1 with CLK held high for 10 us at ff and 85 C, the
       column's other cells at 0 (0 DOUT changes, bitline still at 1.77 V at the end)
