The model bench
===============

``benches/model.py`` is the sign-off's command bench ``model``. At the corner that the sign-off
gives it, it simulates the blocks of the read and write paths, writes the real-number model's
parameter file ``build/model/CORNER.params`` (and a copy in the run's folder), runs the model in
Icarus on the read bench's stimulus, and runs the whole-macro read deck ``benches/read.sp``
itself to compare. Every simulation is one ngspice run on one thread with nominal devices, the
sign-off's header and its netlist, which holds the extracted column.

How the parameters are taken
----------------------------

The block decks are in ``benches/model/``. Crossings are at 50% of VDD unless the table says
otherwise.

.. list-table::
   :header-rows: 1

   * - parameter
     - block run
     - measured
   * - clk_len_ns
     - ``read_path.sp``
     - CLK to LEN, the slower of a read of 1 and the read of 0 after it
   * - clk_wl_ns
     - ``read_path.sp``
     - CLK to the read wordline, the slower of the same two reads
   * - wl_so_ns
     - ``read_path.sp``
     - WL to SO in the read of 0, on the extracted column
   * - dout_rise_ns, dout_fall_ns
     - ``dout.sp``
     - LEN, or SO if later, to DOUT into 20 fF, in a read of 1 and of 0
   * - write_ns
     - ``write_row.sp`` at the corner's VDDL
     - CLK to the slower of Q crossing 90% of VDDC in a write of 1 and 10% in a write of 0
   * - vddl_max_v
     - ``write_row.sp``, searched
     - highest VDDL at which both writes cross within 3 ns of WL and every cell of the row
       holds both values

``read_path.sp`` is the read slice of ``benches/read_slice.sp`` (ctrl, rowdec, the extracted
column, the other 15 cells of rows 3 and 12 on their own bitlines, 16 latches), driven by the
sequencer in d_cosim. Rows 3 and 12 start at 0 and 1 by ``.ic``, so the run reads 3, 12 and 3
in three cycles. The read of 12 follows a read of 3 and the read of 3 follows the read of 12, as
in the whole-macro read's rising and falling cycles. It runs at trtol 1, as the macro read does.

``dout.sp`` takes LEN from ctrl itself, driven through the sequencer's output cells by sources
timed as in the write bench, with the 16 latches as its load. Each latch's SO comes from a sense
inverter on a bitline that falls early in a read of 0, so SO is up before LEN opens.

``write_row.sp`` is the write bench's row slice. The row's 16 cells start at 0 by ``.ic`` with
the supplies up, so it writes a 1 and then a 0 in two cycles where the write bench takes three.
Its write of 1 from WL reads 0.078 ns at tt and 2.532 ns at ss, against the write bench's
0.078 and 2.536 ns.

The search bisects the 10 mV grid from 0.80 to 1.60 V. The run at the corner's VDDL (0.8 V)
shows that the lowest point writes, and 81 points then take at most 7 runs. A write that does
not hold counts as a miss, even when Q crossed 90% of the collapsed VDDC before it fell back.

The model's access is max(clk_len_ns, clk_wl_ns + wl_so_ns) plus the slower of dout_rise_ns and
dout_fall_ns. The bench prints ``access_err_pct``, the model's ``access_ns`` from Icarus, the
transistors' ``read_access_ns``, ``read_len_ns`` (CLK to LEN in the macro read's read of 0), and
the parameters. It stops with an error when a run fails, a figure is missing, either read gets a
bit wrong, or the model's access differs from its parameters' sum by more than 5 ps.

Figures
-------

From ``signoff sim signoff/seastore.toml model --corner C`` for each corner, nominal devices,
extracted column. At ss and fs the model ran as a copy without its check that the high phase of
CLK lasts write_ns (see below); the other corners ran the model as it is.

.. list-table::
   :header-rows: 1

   * - corner
     - clk_len
     - clk_wl
     - wl_so
     - dout rise
     - dout fall
     - write_ns
     - vddl_max_v
     - model access
     - macro access
     - error
   * - tt
     - 2.182
     - 1.723
     - 0.222
     - 0.257
     - 0.236
     - 3.040
     - 1.11
     - 2.439
     - 2.415
     - 1.00%
   * - ss
     - 2.709
     - 1.987
     - 0.313
     - 0.446
     - 0.354
     - 6.297
     - 0.83
     - 3.155
     - 3.142
     - 0.40%
   * - ff
     - 1.881
     - 1.608
     - 0.165
     - 0.209
     - 0.166
     - 2.512
     - 1.27
     - 2.090
     - 2.115
     - 1.20%
   * - sf
     - 2.611
     - 1.886
     - 0.256
     - 0.377
     - 0.290
     - 3.973
     - 0.94
     - 2.988
     - 2.951
     - 1.26%
   * - fs
     - 2.363
     - 1.823
     - 0.275
     - 0.326
     - 0.312
     - 5.445
     - 0.92
     - 2.689
     - 2.666
     - 0.87%

Times are in ns and VDDL in V. The model's access comes from LEN at every corner, since SO
rises before LEN. The macro read's own CLK to LEN in its read of 0 is 2.151 ns at tt against
the block run's 2.182 ns. In the block run the sequencer's WLEN_I followed CLK by 0.483 ns in
one read and 0.510 ns in the next. We take this to be its input bridge seeing CLK cross only at
an analog time point, so the macro read has the same spread, and the block run keeps the slower
of its two reads.

Two results need attention. At ss the highest writing VDDL is 0.83 V: at 0.84 V the measured
cell's Q passes 90% of the collapsed VDDC but falls back to 0 once VDDC is restored, so the
0.8 V rail has 30 mV to spare, against the 50 mV of the row ``vddl_headroom``. And write_ns
runs past the end of CLK's high phase at ss and fs, because the write is self-timed and Q
reaches 90% of VDDC only once VDDC is back. The model, as written, spoils a write whose high
phase is shorter than write_ns, so at ss and fs every write of the read bench is spoilt and
the model's read fails. Both are listed in ``signoff/pending``.

Run times
---------

Each simulation ran on one thread, with other simulations on the machine (sf and fs ran at the
same time), so the times compare only roughly. The model in Icarus takes under 0.1 s.

.. list-table::
   :header-rows: 1

   * - run
     - tt
     - ss
     - ff
     - sf
     - fs
   * - read_path
     - 38 s
     - 58 s
     - 57 s
     - 64 s
     - 46 s
   * - dout
     - 8 s
     - 10 s
     - 12 s
     - 11 s
     - 10 s
   * - write_row, each
     - 17 to 20 s
     - 15 to 22 s
     - 25 to 32 s
     - 21 to 30 s
     - 16 to 20 s
   * - write_row runs
     - 7
     - 8
     - 7
     - 8
     - 7
   * - read (whole macro)
     - 147 s
     - 143 s
     - 148 s
     - 149 s
     - 132 s
   * - whole bench
     - 323 s
     - 354 s
     - 422 s
     - 440 s
     - 310 s

The whole bench is the wall time of ``signoff sim``. At ss it takes about 6 minutes on one
thread, over the 5 minutes of its budget. The whole-macro read is 40% of it and the write runs
another 40%. At ff, -40 C, each write run takes about twice as long as at tt, and the bench takes
7 minutes.
