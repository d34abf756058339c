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
     - ``write_row.sp`` at the corner's VDDL, searched
     - shortest CLK high phase (50% rise to 50% fall) at which both writes pass the test below
   * - vddl_max_v
     - ``write_row.sp`` with CLK high for 5 ns, searched
     - highest VDDL at which both writes pass the test below

A write passes when Q crosses 90% of VDDC in the write of 1 and 10% in the write of 0, each
within 3 ns of WL rising, and every cell of the row holds both values once WL has fallen. A
write that does not hold counts as a miss, even when Q crossed 90% of the collapsed VDDC before
it fell back.

``read_path.sp`` is the read slice of ``benches/read_slice.sp`` (ctrl, rowdec, the extracted
column, the other 15 cells of rows 3 and 12 on their own bitlines, 16 latches), driven by the
sequencer in d_cosim. Rows 3 and 12 start at 0 and 1 by ``.ic``, so the run reads 3, 12 and 3
in three cycles. The read of 12 follows a read of 3 and the read of 3 follows the read of 12, as
in the whole-macro read's rising and falling cycles. It runs at trtol 1, as the macro read does.

``dout.sp`` takes LEN from ctrl itself, driven through the sequencer's output cells by sources
timed as in the write bench, with the 16 latches as its load. Each latch's SO comes from a sense
inverter on a bitline that falls early in a read of 0, so SO is up before LEN opens.

``write_row.sp`` and the write bench ``benches/write.sp`` include the same row slice,
``benches/row_slice.sp``. It holds the supplies, the sequencer's output cells driven by sources
timed as ``benches/seqio.sp`` times them, ctrl, rowdec, row 5's switch and well, the extracted
column, and the row's other 15 cells with their bitline periphery. In ``write_row.sp`` the
row's 16 cells start at 0 by ``.ic`` with the supplies up, so it writes a 1 and then a 0 in two
cycles where the write bench takes three. Its parameter thigh sets CLK's high phase, and with
it the falling edges of PRE_I, WLEN_I and WR_I and of the CLK reference. The bench sets thigh
and VDDL in every run and checks the high phase that the run measured. With CLK high for 5 ns
the write of 1 takes 2.534 ns from WL at ss, against the write bench's 2.538 ns.

The model's access is max(clk_len_ns, clk_wl_ns + wl_so_ns) plus the slower of dout_rise_ns and
dout_fall_ns. The bench prints ``access_err_pct``, the model's ``access_ns`` from Icarus, the
transistors' ``read_access_ns``, ``read_len_ns`` (CLK to LEN in the macro read's read of 0), and
the parameters. It stops with an error when a run fails, a figure is missing, either read gets a
bit wrong, or the model's access differs from its parameters' sum by more than 5 ps.

The write searches
------------------

The write is self-timed. WR_I starts a one-shot collapse pulse in ctrl, and ctrl raises the
write wordline once VDDC has collapsed and drops it once VDDC is back. At ss the written 1
reaches 90% of VDDC only after VDDC is restored, 6.6 ns after CLK rises and well after CLK
falls, so a time from CLK to the storage node asks nothing of the clock. What CLK must do is
stay high long enough for the collapse pulse, since WR_I falls soon after CLK and ends the pulse
early. The model spoils a write whose high phase is shorter than write_ns, so write_ns is the
shortest high phase with which the row slice still writes.

The search for write_ns bisects the 50 ps grid from 1.5 to 5.0 ns at the corner's VDDL. The
run at 5.0 ns, the high phase at 100 MHz, must pass or the bench stops with an error, and the 71
points then take at most 7 more runs. When 1.5 ns passes, the bench gives 1.5 ns and says in the
parameter file's comment that this is the grid's floor. The bisection assumes that a longer high
phase writes whenever a shorter one does.

Below write_ns it is the write of 1 that fails. At ss, with CLK high for 3.05 to 3.20 ns, the
measured cell on the extracted column passes 90% of the collapsed VDDC within about 0.5 ns of WL
and then falls back to 0, while the row's other 15 cells hold their 1. At 2.80 ns none of the
16 cells writes.

The VDDL search bisects the 10 mV grid from 0.80 to 1.60 V with CLK high for 5 ns. The run at
the corner's VDDL (0.8 V) shows that the lowest point writes, and 81 points then take at most 7
runs. A corner bench therefore makes at most 15 runs of ``write_row.sp``.

Figures
-------

From ``signoff sim signoff/seastore.toml model --corner C`` at tt and ss, nominal devices,
extracted column. The bench has not been run at ff, sf and fs in this form.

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
     - 2.470
     - 2.012
     - 0.222
     - 0.256
     - 0.235
     - 2.100
     - 1.11
     - 2.726
     - 2.718
     - 0.28%
   * - ss
     - 2.945
     - 2.216
     - 0.313
     - 0.449
     - 0.354
     - 3.250
     - 0.83
     - 3.394
     - 3.384
     - 0.29%

Times are in ns and VDDL in V. The model's access comes from LEN at both corners, since SO
rises before LEN. The macro read's own CLK to LEN in its read of 0 is 2.460 ns at tt against
the block run's 2.470 ns, and 2.962 ns at ss against 2.945 ns. The block run keeps the slower
of its two reads, which differ by 6 ps at tt. We take the difference to be the sequencer's input
bridge seeing CLK cross only at an analog time point, so the macro read has the same spread.

At both corners write_ns is well inside the 5 ns high phase of the read bench's clock, so the
model writes every word and reads it back. At ss the highest writing VDDL is 0.83 V: at 0.84 V
the measured cell's Q passes 90% of the collapsed VDDC but falls back to 0 once VDDC is
restored, so the 0.8 V rail has 30 mV to spare, against the 50 mV of the row
``vddl_headroom``. That row is listed in ``signoff/pending``.

Run times
---------

Each simulation ran on one thread. The tt and ss benches ran at the same time for part of the
way, so the times compare only roughly. The model in Icarus takes under 0.1 s.

.. list-table::
   :header-rows: 1

   * - run
     - tt
     - ss
   * - read_path
     - 51 s
     - 54 s
   * - dout
     - 13 s
     - 11 s
   * - write_row, each
     - 18 to 25 s
     - 16 to 18 s
   * - write_row runs
     - 13
     - 14
   * - read (whole macro)
     - 153 s
     - 166 s
   * - whole bench
     - 492 s
     - 477 s

The whole bench is the wall time of ``signoff sim``. It takes about 8 minutes on one thread,
over the 5 minutes of its budget. The whole-macro read is a third of it and the 13 or 14 write
runs about half.
