The model bench
===============

``benches/model.py`` is the sign-off's command bench ``model``. At the corner that the sign-off
gives it, it simulates the blocks of the read and write paths, runs the write bench and the read
slice once on nominal devices for the clock phases that they need, writes the real-number
model's parameter file ``build/model/CORNER.params`` (and a copy in the run's folder), runs the
model in Icarus on the read bench's stimulus, and runs the whole-macro read deck
``benches/read.sp`` itself to compare. Every simulation is one ngspice run on one thread with
nominal devices, the sign-off's header and its netlist, which holds the extracted column, and
the sign-off's ``.spiceinit`` settings (``set skywaterpdk`` included). The bench's cell list must
name ``replica``, which times LEN.

How the parameters are taken
----------------------------

Crossings are at 50% of VDD unless the table says otherwise.

.. list-table::
   :header-rows: 1

   * - parameter
     - run
     - measured
   * - clk_len_ns
     - ``benches/model/read_path.sp``
     - CLK to LEN, the slower of the read of 0 and the read of 1
   * - clk_wl_ns
     - the same run
     - CLK to the read wordline, the slower of the same two reads
   * - wl_so_ns
     - the same run
     - WL to SO in the read of 0, on the extracted column
   * - dout_rise_ns, dout_fall_ns
     - the same run
     - LEN, or SO if later, to DOUT into 20 fF on the extracted column's latch, in the read of
       1 and of 0
   * - write_ns
     - ``benches/write.sp``
     - write_high_need_ns, the nominal need of the write high phase
   * - read_high_ns
     - ``benches/read_slice.sp``
     - read_high_need_ns, the nominal need of the read high phase
   * - low_ns
     - ``benches/read_slice.sp``
     - read_low_need_ns, the nominal need of the low phase
   * - period_ns
     - ``benches/write.sp``
     - write_cycle_need_ns, the nominal need of the period
   * - vddl_max_v
     - ``benches/model/write_row.sp`` with CLK high for 5 ns, searched
     - highest VDDL at which both writes pass the write test

A write passes the write test when Q crosses 90% of VDDC in the write of 1 and 10% in the write
of 0, each within 3 ns of WL rising, and every cell of the row holds both values once WL has
fallen. A write that does not hold counts as a miss, even when Q crossed 90% of the collapsed
VDDC before it fell back.

``read_path.sp`` is a read slice (ctrl, the replica, rowdec, all 16 rowsw and row wells, the
extracted column, the other 15 cells of rows 3 and 12 on their own bitlines, 16 latches) with
the loads of ``benches/read_slice.sp``: the wire of the 15 schematic columns on WL, VDDC, PRE_N,
WEN and VSENSE, and one column's wire on each of their D and SO lines. The sequencer's output
cells are driven by PWL sources timed as in the row slice. The supplies are up from the start,
and the cells of rows 3 and 12, column 0's other cells (at 0) and the latches start by ``.ic``,
so the deck needs no cycle to set them. Cycle 1 reads row 3 (aaaa) with both phases 5 ns and
cycle 2 reads row 12 (5555), high for 4 ns and low for 1 ns. DOUT starts at the word that the
first read must change, so every bit moves, half of them rising and half falling. The deck
prints ``errors``, the DOUT bits wrong just before each next rise plus the cells of rows 3 and 12
that do not hold their words at the end, and the bench stops unless it is 0. It saves only the
nodes that its measures read and runs at trtol 1, as the macro read does.

``write_row.sp`` and the write bench ``benches/write.sp`` include the same row slice,
``benches/row_slice.sp``, whose 16 columns are each the extracted column. In both the row's 16
cells start at 0 by ``.ic`` with the supplies up (the write bench sets every other cell of the
array too), so each writes a 1 and then a 0 in two cycles. The write bench also addresses row 5 from the
start, as the cycle writing 0 that it replaces did, and starts without an operating point
(``uic``). In ``write_row.sp`` the bench sets VDDL, thigh (CLK's high phase, and with it the
falling edges of PRE_I, WLEN_I and WR_I and of the CLK reference) and cycles in every run, and
checks the high phase that the run measured. With cycles 1 the run stops after the write of 1,
whose waveforms and figures are then the same as in a run of both writes (for example
9.98979 ns for Q crossing 90% at tt and 1.10 V in both).

The model's access is max(clk_len_ns, clk_wl_ns + wl_so_ns) plus the slower of dout_rise_ns and
dout_fall_ns. The bench prints ``access_err_pct``, the model's ``access_ns`` from Icarus, the
transistors' ``read_access_ns``, ``read_len_ns`` (CLK to LEN in the macro read's read of 0), the
parameters, the four nominal needs, the four limits that the model enforces and each limit's
margin over its need. It stops with an error when a run fails, a figure is missing, either read
gets a bit wrong, the model's access differs from its parameters' sum by more than 5 ps, or the
model enforces other limits than the table's. A typed limit under its nominal need also fails
the bench, after it has printed every figure.

Clock limits in the model
-------------------------

The model checks every cycle against four limits, typed per corner in ``model/clock_limits.txt``
and read through ``+limits=FILE`` next to ``+params=FILE``. The model takes the row of its
parameter file's corner. A missing table, a missing corner, a row that is not a corner and four
numbers, or a value that is not a number above zero stops the model with ``$fatal``, whichever
corner the row is for.

.. list-table::
   :header-rows: 1

   * - limit (table column)
     - a cycle that breaks it
   * - write high phase (write_high_ns)
     - the write leaves its word unknown
   * - read high phase (read_high_ns)
     - DOUT goes unknown when CLK falls
   * - low phase before a rise (low_ns)
     - the access that the rise starts is spoilt, and so is a write just before it
   * - period from the last rise (period_ns)
     - the same

A spoilt read leaves DOUT unknown until the next good read, and a spoilt write leaves the word
unknown. For example, the read bench's stimulus at 150 MHz (6.667 ns, CLK high for half of it)
reads all 48 checked bits unknown in the model at ss, whose period limit is 8.20 ns, and all 48
right at tt (limits 2.35, 2.30, 1.1 and 6.05 ns). The stretch row pattern_150mhz passes on
nominal transistors at ss (CI of commit 9ab8839), but the typed period covers the slowest of
30 write samples.

The typed limits must cover mismatch, which the model bench does not simulate. The write bench
runs 30 samples at all five corners and holds the write high phase and the period, and the read
slice runs 30 samples at ss (-40 and 85 C) and nominal at ff and holds the read high phase and
the low phase. The read high phase at ff is typed over 30 samples there (signoff sim,
2026-12-25), which need up to 1.704 ns against 1.622 ns nominal. The model bench checks the nominal needs against the table at every corner.

``seq_bench`` (``make seq-bench``) runs the model with the tt values of
``tests/cases/model_params_tt.txt`` and the committed table. It holds one case on each side of
each tt limit: a high phase 0.1 ns under the write and the read limit, a low phase and a period
0.1 ns under theirs, and the same 0.1 ns over, which must work.

Nominal needs
-------------

The write bench and the read slice include ``benches/measure/write_phase.sp`` and
``benches/measure/read_phase.sp`` after their own measures. Each prints an estimate of the phase
that the run needs, taken from its own waveforms at the bench's 10 ns clock. The model bench runs
both decks once, nominal, at its corner, and the need figures become the four phase parameters.

.. list-table::
   :header-rows: 1

   * - figure
     - deck
     - estimate
   * - write_high_need_ns
     - write
     - the last cell's flip (Q above QB in the write of 1, Q under 10% of VDDC in the write of
       0) after CLK rises, less the chain by which an early CLK fall would restore VDDC: CLK to
       WR_I falling, WR_I to CLP (taken as CLP's rise after WR_I's), CLP falling to VDDC halfway
       back from VDDL
   * - write_cycle_need_ns
     - write
     - CLK rise to the array free (WL down and every bitline back above 90% of VDD), less CLK
       rise to the end of precharge in the next cycle
   * - read_high_need_ns
     - read slice
     - CLK rise to the last DOUT bit crossing 50%, less CLK falling to RD_I falling and RSO to
       LEN (the gate that RD_I closes LEN through)
   * - read_low_need_ns
     - read slice
     - CLK fall to every bitline back above 90% of VDD after the read of 0, less CLK rise to the
       end of precharge

The estimates lean to the safe side. The read slice cannot time a read after a write, so
read_low_need_ns is the easier case, and the write cycle need stands for the low phase after a
write. A crossing that never comes leaves a need at 1000 and a failed measure in the log, and
either stops the bench.

The sign-off decks save only the nodes of their own measures, so the bench adds a ``.save`` of
every node that the control section reads when it composes them. A deck with no node ``clk``
would get the reference CLK of ``write_row.sp``; the write bench now carries that reference
itself. The measures that the
sign-off lets each deck fail (its ``may_fail``) are read from ``signoff/seastore.toml``.

The VDDL search
---------------

The highest writing VDDL is found by bisection on the 10 mV grid from 0.80 to 1.60 V with CLK
high for 5 ns. As VDDL rises it is the write of 1 that fails first, so the bisection runs the
write of 1 alone (``cycles`` 1, 15 ns instead of 25 ns), and a run of both writes at the point
found confirms it. The 81 points take 7 runs of one cycle. If the write of 0 failed at that point,
the bisection would be repeated with both writes below it. The grid's lowest point, the 0.8 V
rail, is not run while a higher point writes, since the bisection assumes that a lower VDDL
writes whenever a higher one does. When no point above it writes, the confirming run is made
there and the bench stops with an error if it fails. A corner bench makes at most 7 runs of the
write of 1 and one of both writes, where the searches that the typed table replaced made up to
15 runs of ``write_row.sp`` and 19 of ``read_path.sp``.

Figures
-------

From the model bench in CI on a clean clone of commit 9ab8839 (2026-12-25), at all five
corners, nominal devices, extracted column, with the typed table of that commit (its parameter
files under ``build/model/``), in ns.

.. list-table::
   :header-rows: 1

   * - corner
     - clk_len
     - clk_wl
     - wl_so
     - dout rise
     - dout fall
     - model access
     - macro access
     - error
   * - tt
     - 2.356
     - 1.934
     - 0.248
     - 0.205
     - 0.187
     - 2.561
     - 2.569
     - 0.30%
   * - ss
     - 2.693
     - 2.136
     - 0.341
     - 0.320
     - 0.279
     - 3.013
     - 3.006
     - 0.24%
   * - ff
     - 2.196
     - 1.870
     - 0.190
     - 0.155
     - 0.132
     - 2.351
     - 2.344
     - 0.30%
   * - sf
     - 2.562
     - 2.067
     - 0.293
     - 0.253
     - 0.231
     - 2.815
     - 2.814
     - 0.03%
   * - fs
     - 2.555
     - 2.028
     - 0.303
     - 0.282
     - 0.248
     - 2.837
     - 2.853
     - 0.57%

The nominal needs, the typed limits and their margins, with the highest writing VDDL:

.. list-table::
   :header-rows: 1

   * - corner
     - write high
     - read high
     - low
     - period
     - vddl_max_v
   * - tt
     - 2.218 of 2.35 (0.132)
     - 1.751 of 2.3 (0.549)
     - 0.387 of 1.1 (0.713)
     - 5.908 of 6.05 (0.142)
     - 1.10
   * - ss
     - 3.308 of 4.15 (0.842)
     - 2.046 of 2.3 (0.254)
     - 0.470 of 1.3 (0.830)
     - 7.903 of 8.2 (0.297)
     - 0.84
   * - ff
     - 1.858 of 1.95 (0.092)
     - 1.622 of 1.8 (0.178)
     - 0.295 of 1.1 (0.805)
     - 5.719 of 5.85 (0.131)
     - 1.27
   * - sf
     - 2.899 of 3.3 (0.401)
     - 1.906 of 2.3 (0.394)
     - 0.445 of 1.3 (0.855)
     - 7.681 of 8.05 (0.369)
     - 0.94
   * - fs
     - 2.779 of 3.05 (0.271)
     - 1.952 of 2.3 (0.348)
     - 0.439 of 1.3 (0.861)
     - 6.809 of 7 (0.191)
     - 0.92

Times are in ns (need of limit, margin in parentheses) and VDDL in V. The model's access comes
from LEN at these corners, since SO rises before LEN. At ss the highest writing VDDL is 0.84 V, so
the 0.8 V rail has 40 mV to spare against the 50 mV of the row ``vddl_headroom``.

Run times
---------

In CI on a clean clone of commit b48d801 the bench took 294 to 522 s a corner (ff the longest),
32.6 core-minutes for the five, against 82 with the bisections. With the row slice's 16
extracted columns it took 373 to 757 s a corner (ff the longest), 44.8 core-minutes (CI of
commit 9ab8839). The table below is from the
bench's first runs at tt, ss and ff. Each simulation ran on one thread on a machine whose 8
cores were all busy with other simulations, as in CI. The model in Icarus takes under 0.1 s.

.. list-table::
   :header-rows: 1

   * - runs
     - tt
     - ss
     - ff
   * - read_path
     - 24 s
     - 25 s
     - 43 s
   * - write bench, nominal
     - 33 s
     - 30 s
     - 32 s
   * - read slice, nominal
     - 70 s
     - 69 s
     - 57 s
   * - write_row, write of 1 alone (7 runs)
     - 15 to 19 s
     - 16 to 19 s
     - 18 to 31 s
   * - write_row, both writes (1 run)
     - 19 s
     - 25 s
     - 33 s
   * - read (whole macro)
     - 166 s
     - 151 s
     - 184 s
   * - whole bench (``signoff sim``)
     - 413 s
     - 426 s
     - 482 s

The whole-macro read takes about 40% of the bench and the two nominal deck runs about a quarter.
The bench with the phase searches took 1,553 s at ff on the same machine before it reached the
model (the run of ``signoff sim`` at ff on 2026-12-24, stopped by the model's new ``+limits``),
against 482 s now. At ff ``read_path.sp`` takes twice as long as at tt, since its operating point
needs gmin stepping there.
