The model bench
===============

``benches/model.py`` is the sign-off's command bench ``model``. At the corner that the sign-off
gives it, it simulates the blocks of the read and write paths, writes the real-number model's
parameter file ``build/model/CORNER.params`` (and a copy in the run's folder), runs the model in
Icarus on the read bench's stimulus, and runs the whole-macro read deck ``benches/read.sp``
itself to compare. Every simulation is one ngspice run on one thread with nominal devices, the
sign-off's header and its netlist, which holds the extracted column. The bench's cell list must
name ``replica``, which times LEN.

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
     - ``read_path.sp``, both phases 5 ns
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
     - ``write_row.sp`` at the corner's VDDL, searched
     - shortest CLK high phase (50% rise to 50% fall) at which both writes pass the write test
   * - read_high_ns
     - ``read_path.sp``, searched
     - shortest CLK high phase at which a read leaves every DOUT bit right
   * - low_ns
     - ``read_path.sp``, searched
     - shortest CLK low phase after a write at which the next read is right
   * - period_ns
     - ``read_path.sp``, searched
     - shortest period of a write, CLK low for low_ns at its end, after which the next read is
       right
   * - vddl_max_v
     - ``write_row.sp`` with CLK high for 5 ns, searched
     - highest VDDL at which both writes pass the write test

A write passes the write test when Q crosses 90% of VDDC in the write of 1 and 10% in the write
of 0, each within 3 ns of WL rising, and every cell of the row holds both values once WL has
fallen. A write that does not hold counts as a miss, even when Q crossed 90% of the collapsed
VDDC before it fell back.

``read_path.sp`` is a read slice (ctrl, the replica, rowdec, all 16 rowsw and row wells, the
extracted column, the other 15 cells of rows 3 and 12 on their own bitlines, 16 latches), with
the slice loads of ``benches/read_slice.sp``. The sequencer's output cells are driven by PWL
sources timed as in the row slice, so the bench can set each phase of each cycle exactly. The
supplies are up from the start and the cells and latches start by ``.ic``. The deck runs two
cycles. Cycle 1 reads row 3 (aaaa), or writes aaaa over the 5555 that row 3 then holds, and
cycle 2 reads row 12 (5555). DOUT starts at the word that the first read must change, so every
bit moves, half of them rising and half falling. The deck prints ``errors``, the DOUT bits wrong
just before each next rise plus the cells of rows 3 and 12 that do not hold their words at the
end, and CLK's measured high and low phase in cycle 1, which the bench checks against what it
asked for. It runs at trtol 1, as the macro read does.

``write_row.sp`` and the write bench ``benches/write.sp`` include the same row slice,
``benches/row_slice.sp``. In both the row's 16 cells start at 0 by ``.ic`` with the supplies
up, so each writes a 1 and then a 0 in two cycles. The write bench also addresses row 5 from the
start, as the cycle writing 0 that it replaces did. In ``write_row.sp`` the
parameter thigh sets CLK's high phase, and with it the falling edges of PRE_I, WLEN_I and WR_I
and of the CLK reference. The bench sets thigh and VDDL in every run and checks the high phase
that the run measured.

The model's access is max(clk_len_ns, clk_wl_ns + wl_so_ns) plus the slower of dout_rise_ns and
dout_fall_ns. The bench prints ``access_err_pct``, the model's ``access_ns`` from Icarus, the
transistors' ``read_access_ns``, ``read_len_ns`` (CLK to LEN in the macro read's read of 0), the
parameters, and the four clock limits that the model enforces. It stops with an error when a
run fails, a figure is missing, either read gets a bit wrong, the model's access differs from
its parameters' sum by more than 5 ps, or the model enforces a limit under its parameter.

Clock limits in the model
-------------------------

The model checks every cycle against four limits, each a parameter from the bench plus a guard
band typed into ``model/seastore.sv``. The guard bands cover mismatch, which the bench does not
simulate. The write's guard band is a share of write_ns, because the spread of the write over
mismatch grows with the time that the collapsed cell takes to flip: under 0.1 ns at tt and
1.2 ns at ss.

.. list-table::
   :header-rows: 1

   * - limit
     - parameter plus guard band
     - a cycle that breaks it
   * - write high phase
     - write_ns x 1.4
     - the write leaves its word unknown
   * - read high phase
     - read_high_ns + 0.4 ns
     - DOUT goes unknown when CLK falls
   * - low phase before a rise
     - low_ns + 0.3 ns
     - the access that the rise starts is spoilt, and so is a write just before it
   * - period from the last rise
     - period_ns + 0.5 ns
     - the same

A spoilt read leaves DOUT unknown until the next good read, and a spoilt write leaves the word
unknown. For example, the read bench's stimulus at 150 MHz (6.667 ns, CLK high for half of it)
reads all 48 checked bits unknown in the model with this date's ss parameters, whose period
limit is 8.1 ns, and all 48 right with the tt parameters (limits 3.08, 2.0, 1.1 and 6.1 ns).
The stretch row pattern_150mhz is not met on the transistors at ss either. ``seq_bench`` holds one
case on each side of each limit: a high phase 0.1 ns under the write and the read limit, a low
phase and a period 0.1 ns under theirs, and the same 0.1 ns over, which must work.

The searches
------------

The write is self-timed. WR_I starts a one-shot collapse pulse in ctrl, and ctrl raises the
write wordline once VDDC has collapsed and drops it once VDDC is back. A written 1 reaches 90%
of VDDC only after VDDC is restored, well after CLK falls at ss. What CLK must do is stay high
long enough for the collapse, since WR_I falls soon after CLK and ends the pulse early. The
search for write_ns bisects the 50 ps grid from 1.5 to 5.0 ns at the corner's VDDL. The run at
5.0 ns must pass or the bench stops with an error, and the 71 points then take at most 7 more
runs. Below write_ns it is the write of 1 on the extracted column that falls back once VDDC is
restored.

The read high phase is bisected on the 100 ps grid from 1.2 to 5.0 ns, with CLK low for 3 ns
after the read and the run stopping at the next rise. Below 1.2 ns RD_I, which rises 1.5 ns after
CLK and falls 0.45 ns after CLK falls, would not rise at all. The run at full phases shows that
5.0 ns passes, and 39 points take at most 6 runs.

The low phase is bisected on the 200 ps grid from 0.2 to 3.0 ns after a write in a 10 ns cycle,
so the write has finished when CLK falls. Precharge starts only when CLK falls, and a bitline
that the write drove to 0 must be back before precharge ends after the next rise. A read after a
read of 0 needs less, since the read of 1 that follows lifts the bitline through the cell: at ss
it passes with 0.4 ns where a read after a write needs 1.0 ns. The bench runs the read after a
read once at low_ns and stops with an error if it fails. The run at 3.0 ns must pass, and 15
points take at most 4 more runs.

The period is bisected on the 200 ps grid from write_ns plus low_ns up to 10 ns, with CLK low
for low_ns at the end of the write. A longer high phase lets the collapse run its full length,
so the write's wordline falls later, and the shortest low phase leaves the longest high phase
for a given period. Its top is the low search's passing run. The bisections assume that a
longer phase passes whenever a shorter one does.

The VDDL search bisects the 10 mV grid from 0.80 to 1.60 V with CLK high for 5 ns. The run at
the corner's VDDL (0.8 V) shows that the lowest point writes, and 81 points then take at most 7
runs. A corner bench makes 15 runs of ``write_row.sp`` and 19 of ``read_path.sp`` at most.

Guard bands against mismatch
----------------------------

The write bench and the read slice, which run 30 mismatch samples, include
``benches/measure/write_phase.sp`` and ``benches/measure/read_phase.sp`` at the end of their
control sections. Each prints, for every sample, an estimate of the phase that the sample needs,
taken from its own waveforms at the bench's 10 ns clock.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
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

The estimates lean to the safe side. On nominal devices at ss the write high phase reads
3.56 ns against the 3.40 ns that the search finds, the write cycle 7.82 ns against a 7.6 ns
period, and the read high phase 1.97 ns against the 1.9 ns that the search found on the same
circuit. The read slice cannot time a read after a write, so read_low_need_ns (0.38 ns at ss)
is the easier case, and the write cycle estimate stands for the low phase after a write.

The two benches were run with 30 samples on copies of their decks with the include lines
added, the write at tt and ss and the read slice at ss and -40 C only. The read slice at 85 C
and the write at ff, sf and fs were not run. The slowest samples and the model's limits from this
date's parameters are below.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, slowest of 30
     - tt limit
     - ss, slowest of 30
     - ss limit
   * - write_high_need_ns
     - 2.25
     - 3.08
     - 4.61
     - 4.76
   * - write_cycle_need_ns
     - 5.90
     - 6.1
     - 7.99
     - 8.1
   * - read_high_need_ns
     - not run
     - 2.0
     - 2.10
     - 2.2
   * - read_low_need_ns
     - not run
     - 1.1
     - 0.45
     - 1.3

At ss one sample of the 30 does not write a 1 into the extracted column's cell at all, so its
write figures fail and are left out above. The write high phase spreads far more at ss than the
other figures, since the flip of a 1 under the collapsed supply hangs on the ratio of N3
against N1.

Figures
-------

From ``signoff sim`` of a copy of ``signoff/seastore.toml`` whose model bench names
``replica`` among its cells, at tt and ss, nominal devices, extracted column, on the circuit of
this date with the replica-timed LEN. The bench has not been run at ff, sf and fs in this form.
The enforced limits above come from the model on these parameter files.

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
     - 2.257
     - 1.913
     - 0.229
     - 0.252
     - 0.223
     - 2.509
     - 2.507
     - 0.09%
   * - ss
     - 2.566
     - 2.077
     - 0.322
     - 0.434
     - 0.334
     - 3.000
     - 2.994
     - 0.19%

.. list-table::
   :header-rows: 1

   * - corner
     - write_ns
     - read_high_ns
     - low_ns
     - period_ns
     - vddl_max_v
   * - tt
     - 2.20
     - 1.6
     - 0.8
     - 5.6
     - 1.10
   * - ss
     - 3.40
     - 1.8
     - 1.0
     - 7.6
     - 0.83

Times are in ns and VDDL in V. The model's access comes from LEN at both corners, since SO
rises before LEN. At ss the highest writing VDDL is 0.83 V, so the 0.8 V rail has 30 mV to
spare against the 50 mV of the row ``vddl_headroom``.

Run times
---------

Each simulation ran on one thread, with one or two other simulations on the machine. The model
in Icarus takes under 0.1 s.

.. list-table::
   :header-rows: 1

   * - runs
     - tt
     - ss
   * - read_path at full phases
     - 18 s
     - 14 s
   * - write_row, each (13 at tt, 14 at ss)
     - 13 to 17 s
     - 16 to 21 s
   * - read_path, read high phase (5 at tt, 6 at ss)
     - 10 to 12 s
     - 11 to 15 s
   * - read_path after a write, and the read after a read (11 at tt, 11 at ss)
     - 16 to 19 s
     - 15 to 25 s
   * - read (whole macro)
     - 106 s
     - 120 s
   * - whole bench
     - 563 s
     - 698 s

The whole bench is the wall time of ``signoff sim``. It takes about 9 to 11 minutes on one
thread, against about 8 before the clock limits were searched. The 11 runs of ``read_path``
after a write add about 3 minutes, and the block runs' own cost is mostly the operating point
that the ``.ic`` lines start them from.
