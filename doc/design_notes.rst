Design notes
============

These notes keep what we learnt while building seastore, and each failure we met with its cause
and fix. Figures name the run that made them and say whether the column was the schematic or
its extracted layout. The first cut's notes, further down, are from the schematic with
estimated wire loads.

Timing in ctrl
--------------

ctrl turns the sequencer's four phase enables into the array's lines with inverter chains of
long-channel stages. A short stage is two 0.42/0.5 devices, about 160 ps at tt and 235 ps at ss.
A long stage is two 0.42/1.0 devices and gives about three short stages of delay. Every delay
therefore follows the process like the gates of the array, not like a fixed time.

.. list-table::
   :header-rows: 1

   * - line
     - rises
     - falls
   * - WLEN (read)
     - RD_I
     - RD_I, or 1 stage after the replica's sense fires
   * - RWLEN (replica wordline)
     - RD_I
     - RD_I, or as the precharge starts
   * - CLP
     - WR_I
     - 5 long and 2 short stages after WR_I (3.8 ns at ss, 1.7 ns after the write wordline)
   * - WLEN (write)
     - 2 long and 2 short stages after CLP (2.1 ns at ss), once VDDC is within 50 mV of VDDL
     - 4 stages after CLP ends
   * - WEN
     - WR_I
     - WR_I, or 6 stages after CLP ends if later
   * - LEN
     - the replica's sense output (RSO), in a read
     - 5 stages after RSO, or RD_I
   * - VSENSE (sense header on)
     - RD_I
     - RD_I
   * - PRE_N (precharge off)
     - PRE_I falls
     - PRE_I, once WLEN (with a 2-stage tail), WEN and LEN are all low

The write wordline is self-timed from the collapse pulse, so the wordline always falls after
VDDC has recovered, whatever the clock rate. The read wordline follows RD_I, and LEN follows the
replica bitline (see "Read path with a replica bitline"). LEN closes after a fixed width so
that a floating bitline read as 1 is never sampled late.

Failures met in the first cut
-----------------------------

The first cut had the cell's well on VDD and an lvt P2. Its figures below are from that cut.

**Read access missed at ss.** With six stages between the read wordline enable and LEN, the
read bench gave 3.63 ns at ss and -40 C, and LEN opened 1.02 ns after the slowest sense output
of a read of 0 (``len_margin_ns``). Three stages leave 0.31 to 0.34 ns of margin at ss, about the
0.3 ns of the budget, and give 2.97 ns (``signoff sim signoff/seastore.toml read --corner ss``,
nominal devices). The margin over mismatch samples is not yet measured.

**The pattern wrote 0 in place of one walking 1.** Every corner read 2 errors, both on bit 15
of word 15. The bench's stimulus compared the word with the bit number by ``==``, which ngspice
evaluates exactly on floating values, and the word computed with floor() was not exactly 15. The
comparison now allows half a unit, in the stimulus and in the check.

**write_ns had no value at ff.** At ff the write of 0 pulls Q below 10% of VDDC before the
wordline reaches 50%, and the bench searched for the crossing only after that point. The search
now starts at the beginning of the cycle, so a fast write of 0 reads as a small or negative
time, and a cell that never crosses is caught by its held value.

**CLP and LEN came out inverted.** The first ctrl put two inverters behind the NAND that forms
each pulse, so both lines were high outside their pulse. The ctrl check at tt showed it at
once. Each now has one inverting driver.

**A standard P2 cannot write a 1 at ss.** With VDDC collapsed, QB does not follow VDDC down.
P2 turns off once QB nears its body-affected threshold and leaves QB near 1.07 V at ss and
-40 C, so N1 keeps Q low. A pfet_01v8_lvt P2 of 0.84/0.35 lets QB fall to about 0.9 V and opens
the window (``doc/sizing.rst``).

**One sample in 130 failed to write a 1.** With VDDC returning 1.2 ns after the wordline, one
sample at ss and one at fs with -40 C did not flip (the one at ss has an N2 threshold about
3 sigma high). With 1.6 ns all 130 wrote. CLP was lengthened from 9 to 13 delay stages so that
it ends about 1.7 ns after the wordline rises at ss.

**The collapse is slower than its budget.** The rowsw NMOS has only 0.82 V of gate drive at
1.62 V, and its gate rising couples VDDC up before it falls. From its gate the collapse takes
0.43 ns at ss, but from CLP through rowdec and the break-before-make loop it takes 0.96 ns.
A wider switch barely helped. ctrl therefore waits four stages (about 1.2 ns at ss) from CLP
to the write wordline.

**Standby leakage is far over budget.** The pfet_01v8_lvt P2 leaks about 0.4 uA per cell
holding a 1 at ff and 85 C (about 100 uA for 256 cells), and the pfet_01v8_lvt of the sense
about 0.42 uA per column. A standard P2 would fit the budget but leaves no write window with
this assist. The well on VDDC removed the lvt P2 (below).

**The 5T cell does not beat the iso-area 6T in read margin.** At the chosen sizes the 5T reads
300 mV at tt and the iso-area 6T 400 mV (``rsnm`` and ``rsnm6t`` benches, nominal). The write
of a 1 needs the strong lvt N3 and P2, and both cost the 5T its read advantage. With the well
on VDDC the comparison was redone against the best writable 6T (below).

Row well on VDDC
----------------

The cell's two PMOS have source and body on the row supply VDDC, so each row's n-well is one
strip along the row. The strip is carried by ``rowwell``, instanced beside each ``rowsw``
outside the column, as the kit's n-well to substrate junction. The drawn cell's well is 3.15 by
1.86 um, so 16 abutted columns make a strip of 93.7 um2 and 104.5 um of edge (``make layout``
prints them). Magic's extraction gives the well an area capacitance to VSS of 120 aF/um2, about
11 fF a row, and no junction, so ``rowwell`` carries only the edge. For the first layout's
strip (102.9 um of edge) the edge junction gave 46.6 fF at 0.8 V and 41.0 fF at 1.8 V at tt (an
AC run of the diode alone), and the same strip with its area 51.8 fF at 0.8 V. With today's
104.5 um the edge comes to about 47 fF, so a row's well is about 58 fF at 0.8 V.

The combined model library that the sign-off loads has no ``diode_ps2nw``. It carries the same
card (cj 9.0e-5 F/m2, cjsw 5.82e-10 F/m, mj 0.4509, pb 0.5348) under the subcircuit name
``sky130_fd_pr__model__parasitic__diode_pd2nw``, scaled per corner by ``sw_nw_pw_cj`` (0.80
at sf to 1.20 at fs). We use that subcircuit, so the load tracks the corner. The ngspice
library's own ``diode_ps2nw`` gave 63.8 fF at 1 V for a strip of 96 um2 and 131 um against 62.6 fF
for the combined one, at tt.

Collapse and recovery timing
----------------------------

At ss, nominal, on the row slice with the extracted column: CLP rises 0.28 ns after WR_I, VDDC
is within 50 mV of VDDL 1.33 ns after CLP, and the write wordline rises 2.1 ns after CLP. CLP
lasts 3.8 ns and ends 1.67 ns after the wordline (1.4 ns between the two 50% points). That
covers the flip of every schematic cell in the sizing sweep (1.57 ns at fs and -40 C, 30
samples) and, with N3 at 1.2/0.25, of every drawn cell of the row slice's 30 samples a corner
(see "Failures met in the write margin work").
With CLK high for 5 ns the pulse cannot be longer at ss, because CLP also ends with WR_I, which
falls 0.45 ns after CLK. The wordline falls four stages after CLP ends, once VDDC is back. From CLP falling, the row select falls in 0.17 ns, the rowsw
break-before-make loop turns the restore PMOS on 0.36 ns later, VDDC passes 1.2 V 0.2 ns after
that, and Q reaches 90% of VDDC 0.15 ns later.

The largest forward bias of a storage node above its collapsed well is at ff and -40 C, where
N3 lifts a written 1 above VDDC while the wordline is on: 0.47 V on the worst of 30 samples.
P1 of 0.64 um clamps it; with P1 of 0.42 um it read 0.47 V nominal.

Failures met with the well on VDDC and the drawn column
-------------------------------------------------------

**The kit's n-well diode was not in the sign-off's models.** A cell line with
``diode_ps2nw`` failed with an unknown subcircuit, because the sign-off loads the combined model
library and names every kit device as a subcircuit. The combined library carries the same card
as ``diode_pd2nw``, scaled per corner, and ``rowwell`` uses it.

**A zero diode area removed the whole diode.** ngspice scales the diode's capacitances by its
area, so ``area=0`` also zeroed the edge. ``rowwell`` gives a token 0.001 um2.

**The write of 1 failed once CLP had an even number of stages.** CLP is WR_I and the inverse of
a delayed WR_I, so the chain must invert. With 14 stages CLP rose 3.5 ns late and the write of
1 failed at ss. The stage count is odd, and a comment says so.

**The wordline rose before the collapse ended.** With the well on VDDC the collapse at ss took
1.52 ns from CLP, but the write wordline rose 1.36 ns after it, so QB was still at 1.07 V and the
flip took 1.33 ns instead of 0.78 ns. The wordline now waits about 2.1 ns at ss.

**A sample failed to write a 1 after the ctrl chains were rebuilt for power.** Long-channel
stages cut the collapse pulse from 3.5 to 3.3 ns at ss, and 2 of 30 samples at ss did not flip
before VDDC returned (the read slice, which writes 16 cells, found one at -40 C first). The pulse
is now 3.8 ns at ss and ends about 1.7 ns after the wordline. The write bench now checks that
every cell of the row holds both values, not only the measured one.

**Power rose over its limit with the extracted column.** The drawn bitline carried 17 fF of
wiring against the 12 fF estimate, and the extracted wiring added 89 uW at tt (444 uW). The
power bench's breakdown led to smaller write drivers and latches, minimum-width ctrl delay
stages with long-channel stages in the write chains, smaller PRE_N and WEN drivers, line
estimates that no longer count the wiring the extraction already carries, and a bitline on
metal4 with a shorter access drain (14.0 fF of wiring). Power is now just under the limit.

**Block figures read 10 to 25% high.** BSIM4 gives a device's ``[id]`` as a magnitude, so
current flowing back into VDD counted as drawn. The power bench multiplies it by the sign of
``[vds]``, and its block figures agree with zero-volt ammeters in a scratch copy within 0.02%.

**The pattern bench was slow for another reason than its stimulus.** Over 24 cycles the PWL
stimulus took 7,714 accepted and 2,919 rejected time points against 7,655 and 3,012 with floor().
ngspice lowers trtol to 1 whenever an XSPICE device is present. ``set xtrtol=7`` restores its
default and cuts the time points about 2.3 times, and ``bypass=1`` saves 15 to 25% more. It moves
edges about 3% later (read access 2.443 against 2.372 ns at tt), so only the pattern and
read_hold benches use it, not the timing rows.

**The write runs carried the sequencer for its edges alone.** In CI the 150 write runs took
36 to 74 s each, eight at a time (129.5 core-minutes, the first CI run on a clean clone of this
date), and the pattern runs, which the sign-off queues after them, started 18 minutes in. The
write bench is a row slice and needs only the sequencer's output edges. It now drives the
sequencer's kit output cells (``benches/seqout.sp``, shared with ``seqio.sp``) from PWL sources
timed as the bridges time them, and runs with bypass. With six runs at once, nominal
(``signoff sim``), the run at tt took 33.6 s against 39.5 s, and the write read 0.07829 against
0.07827 ns at tt and 2.536 against 2.540 ns at ss.

**A looser trtol lost the write of 1 at ff.** Without XSPICE devices ngspice keeps its default
trtol of 7, whose steps lose the 80 ps flip at tt. trtol=2 ran 31% faster than trtol=1 and
read the write at ss 1.9% slower, but in CI 16 of 30 samples at ff printed 7.6 ns: their Q
crossed 90% of VDDC between two coarse steps that the interpolation put before WL's 50% point,
and the search for the crossing started at WL. The bench is back at trtol=1, and the crossing
of the write of 1 is searched from the start of its cycle, as the write of 0's already was.

**The pattern at ff, -40 C runs twice as long as at the other corners.** In the first CI run on a
clean clone of this date the pattern took 2,826 s at ff and 1,409 to 1,779 s at the other
corners, six at once, and CI took 3,974 s, over its 40 minutes. A profile over the whole run
(``rusage all``, two runs at once) gives at tt 13,756 accepted time points and 82,657 Newton
iterations (6.0 a point, 70% of the time in device loads), and at ff 15,975 points and 160,898
iterations (10.1 a point). The time points per cycle differ little; the iterations do. Short
runs of the first 20 cycles place the cause in the cold: ff at 27 C takes 6.3 iterations a
point, tt at -40 C 7.3, ff at -40 C and 1.8 V 10.4, and ff with VDDL at 1.1 V (less forward
bias on the collapsed rows) 11.0, like ff itself. None of the solver settings tried cut the
run as a whole: Gear integration (13% fewer iterations at ff but 37% more at tt, with twice
the rejected points), no maximum step (75% more time points, 2,753 s at ff), bypass off (2.3%
fewer iterations, 11% slower), xtrtol of 3 (4% fewer iterations) or 1 (13% more), and abstol of
0.1 nA with vntol of 10 uV (5% fewer). The whole-run trials ran five at once and the short
ones two to five at once, so their times compare only roughly; their iteration counts compare
exactly. The pattern runtime and CI's wall time stay on the pending list.

Three more attempts on the same first 20 cycles at ff (``rusage all``, two at once) changed
little. The baseline took 34,294 Newton iterations over 3,845 time points, 698 of them
rejected. ``itl4=30`` gave exactly the same counts, so no time point runs into the iteration
limit and the rejections come from the truncation error. ``rshunt=1e12`` (1 pS from every node
to ground) cut the iterations by 4.5%. ``trtol=10`` gave the same counts as the baseline,
because the XSPICE devices hold the analysis at xtrtol. What did help was the parse. The kit's
FET models keep all their bins inside each device's subcircuit, and ngspice expands them for
every instance, which took about 140 s of a whole-macro run and 4 s of a write run. ngspice's
``skywaterpdk`` setting cuts that to about 6 s on the whole macro, with the same figures to the
last digit (read at ss, -40 C, 3.17659 ns either way). It is set for every run through the
sign-off's ``[spice] init``.

Whole runs at ff with ``itl4`` 15 and 30 (``signoff sim ... pattern --corner ff``, 2026-12-24,
with the replica weakened by length, two at once) gave 164,673 Newton iterations and 16,911
accepted time points (3,730 rejected) each, the same counts as the run without it (1,887, 1,955
and 1,928 s). The iteration limit is never reached over the whole run either.

**The sequencer's bridges assumed delays shorter than the routed block's.** The d_cosim bridges
carried 0.6 ns for AQ and DQ and 1.2 and 0.35 ns for WR_I and RD_I rising and falling, from
the kit's Liberty before any routing. The first routed run (seq_flow, ss, -40 C, 1.60 V, 5%
late derate) gave 0.752, 1.454 and 0.413 ns, so logic_setup missed by 0.254 ns. The delay cell
alone takes about 1.06 ns and a flop's clock-to-Q into the output cell about 0.7 ns. The bridges
and the write bench's timed sources now carry 0.8, 1.5 and 0.45 ns, the routed delays rounded
up, and seq_flow prints the margin. RD_I now opens the read wordline after the WLEN chain, so
the read access at ss, -40 C rose from 3.18 to 3.38 ns (``signoff sim signoff/seastore.toml read
--corner ss --samples 0``, extracted column), and the write at ss moved from 2.536 to 2.538 ns.

**A written 0 holds on charge until VDDC returns.** In the write at ss (nominal, extracted
column, the write plot of the datasheet) Q falls to 0 within 0.09 ns of the wordline, but QB
does not rise. With VDDC and the well at 0.8 V, P2 is nearly off, and the falling Q couples QB
down to about -0.25 V, where it floats for about 2 ns until VDDC is restored and P2 pulls it up.
The cell holds its 0 on the charge of QB over that window, and the bench's check of the value
held after the wordline falls passes at every corner and sample. write0_ns looks at Q alone, as
the specification's write figure does. The -0.25 V on QB forward biases its n+ drain to the
substrate by less than the 0.5 V that the well check allows for the p+ junctions.

**The 0.8 V rail has 30 mV to spare at ss, not 50.** The model bench found the highest VDDL at
which the row slice writes both values at ss (nominal, extracted column) to be 0.83 V with N3 at
0.84/0.15; with N3 at 1.2/0.25 it is 0.84 V (CI of commit 9ab8839). At 0.84 V that cell's
Q passes 90% of the collapsed VDDC and falls back to 0 once VDDC is
restored. Three attempts at 0.85 V, each on a patched copy with ``signoff sim
signoff/seastore.toml write --corner ss --samples 0 --at vddl=0.85``, did not write the 1:

* the collapse pulse two short stages longer (about 0.47 ns at ss);
* that, with WR_I also held 1.05 ns past the fall of CLK, as if it fell with the sequencer's
  delayed clock, so that nothing cuts the longer pulse;
* the cell's N1 narrowed, in the sizing probe at ss, -40 C and 0.85 V. At 0.9 um the 1 is
  still not written; at 0.8 um it flips in 3.02 ns, but the read margin at sf then falls to
  105.7 mV at mean minus 3 sigma over 30 samples, under the specification's 150 mV.

A longer collapse does not help, because at 0.85 V the write of 1 is lost to the ratio of N3
against N1 and not to time. Only a weaker N1 or a stronger N3 writes it, and both cost the read
margin, which has 11 mV to spare at sf. The row ``vddl_headroom`` stays printed as unmet.

**The model spoilt every write at ss and fs.** The model bench first took the model's write
time as CLK rise to the slower storage node crossing on the row slice, 6.30 ns at ss and
5.45 ns at fs. The write is self-timed in ctrl and a written 1 reaches 90% of VDDC only once
VDDC is restored, after CLK falls, so that time exceeded the 5 ns high phase, the model spoilt
every write of the read bench and its read failed. The model's write_ns is now the shortest CLK
high phase with which the row slice's write still lands, found by bisection on a 50 ps grid
(2.10 ns at tt, 3.25 ns at ss, ``signoff sim signoff/seastore.toml model``).

**The planted circuit fault moves the model's LEN-to-DOUT term.** The fault
``tests/faults/doutlatch_narrow_driver.patch`` types the DOUT pin driver's PMOS at 0.42 um in
place of its width (4.2 um then, 3.6 um now), a slip in a block that stays schematic. On a patched copy of the latch clocked
by LEN alone (before the predecode change),
``signoff sim signoff/seastore.toml read --corner ss --samples 0`` read 3.591 ns at -40 C and
3.575 ns at 85 C, over the 3.5 ns of read_access, with every bit still read right; with the
landed latch of 2026-12-25 it read 3.664 and 3.629 ns. The model
bench would take the slower rising DOUT into its dout_rise_ns, so model_access itself cannot
see the fault, which is why it aims at read_access.

Power and standby of the landed design
--------------------------------------

Power is taken with writes and reads alternating at 100 MHz and every DIN and DOUT bit toggling.
Each supply's mean is clamped at zero, so VDDL, which sinks about 11 uW while a collapsed row
discharges into it, earns no credit. The power bench measures the blocks that stay schematic
by the channel current of every device whose source is on VDD, signed by ``[vds]``, and gives
the column the rest of what VDD delivers, since the extracted column's devices are renumbered.
At tt with the extracted column (``signoff sim signoff/seastore.toml power --corner tt``):

.. list-table::
   :header-rows: 1

   * - block
     - uW
   * - column: bitlines (precharge and write drivers) and sense
     - 141.1
   * - ctrl lines and delay chains
     - 111.6
   * - DOUT pins and latches
     - 58.9
   * - rowdec and wordlines
     - 45.3
   * - rowsw and VDDC (the VDDC restore 16.4 of it)
     - 37.0
   * - supply source resistance
     - 0.1
   * - total (limit 400)
     - 394.0

An earlier run with the schematic column split the column's share (then 162 uW) into precharge
95, write drivers 48 and sense 20 uW. The bitlines swing fully in every write and in every read
of 0, so most of that share is their capacitance. Three rounds of cuts took the extracted figure
from 444 uW: smaller write drivers and latches (434), minimum-width ctrl delay stages,
long-channel stages in the write chains, smaller PRE_N and WEN drivers and line loads that the
extraction no longer double counts (398), and a bitline on metal4 with a shorter access drain
(394). The 320 uW target was not reached and is listed in ``signoff/pending``.

Standby at ff and 85 C is 8.36 uA with every row holding ones and the same holding zeros (the
leakage bench, before the last ctrl driver change). The lvt PMOS of the 16 sense inverters takes
about 6.7 uA of it, ctrl's standard-Vt line driver PMOS 1.2 uA, and the 256 cells 0.46 uA
holding ones. A standard sense PMOS would leak almost nothing, but its trip at ss and -40 C
falls from 0.91 V to about 0.66 V, and LEN would need about 0.4 ns more.

Read path with a replica bitline
--------------------------------

The read wordline now opens on RD_I alone. The sequencer raises RD_I from a delayed clock that
outlasts its flops, so the address copy and its predecode have settled by then (0.49 ns ahead
of RD_I at ss in the read bench), and the four-stage address chain that ctrl used to add only
cost delay and power. RD_I drives WLEN through one AOI gate and one inverter, where it used to
take a NAND, a second NAND and two inverters.

LEN is timed by a replica bitline (``cells/replica.sp``). It carries a column's bitline load
(15 idle access drains, the precharge, the write driver's output pair, the sense and the drawn
bitline's 15.4 fF of wire) and one cell that always holds 0, on a replica wordline that a row
driver with its address tied selected drives, loaded by a row's 16 access gates. ctrl raises
LEN when the replica's sense fires and closes it five short stages later or with RD_I. The
read wordlines close one stage after the replica has fired, so a bitline read as 0 stops
discharging once every sense output has settled. The replica's own wordline stays open until the
precharge starts, so that its cell holds the replica bitline low while CLK is held high (see
"Failures met in the write margin work").

Read access at ss, 1.62 V and -40 C, step by step from CLK rise at 50% (read bench, nominal,
extracted column; the last column is the landed design's run of the same bench):

.. list-table::
   :header-rows: 1

   * - step
     - now (ns)
     - landed (ns)
   * - RD_I at ctrl (sequencer's bridge and output cell)
     - 1.706
     - 1.700
   * - predecoded address at the row gates (PL3)
     - 1.215
     - 1.243
   * - WLEN
     - 1.878
     - 2.007
   * - WL3
     - 2.098
     - 2.261
   * - slowest SO of the read of 0
     - 2.444
     - 2.593
   * - replica sense output
     - 2.427
     -
   * - LEN
     - 2.689
     - 2.962
   * - slowest DOUT (a rising one)
     - 3.062
     - 3.384

The wordline gains 0.16 ns, most of it from the shorter WLEN path and from rowdec's wordline
capacitor, which counted the drawn wordline twice. The sense header costs about 20 ps of SO
(below). The replica then opens LEN 0.245 ns after the slowest SO, where the chain left
0.37 ns. The read misses the 3.0 ns target by 62 ps. At 85 C the same run reads 3.056 ns.

The replica takes its margin from its own bitline, so it tracks the corner. On the read slice,
LEN opens 0.245 ns after the slowest SO at ss and 0.103 ns at ff, 1.98 V and -40 C (nominal),
where the chain gave 0.37 and 0.093 ns. Every delay in the path scales with the corner, so the
margin at ff is about 0.4 of the margin at ss, and the 0.1 ns that ff needs sets LEN at ss.
With the replica cell's pull-down as wide as the cell's own, the read was 2.991 ns at ss, but
LEN led the slowest SO at ff by only 0.074 ns. The replica's pull-down is therefore narrower
(0.64 um). Over 30 samples at ss, both temperatures, the least margin is 0.209 ns and every
DOUT bit reads right (read slice, the sign-off's fixed seeds); with the wider pull-down it was
0.135 ns, 32 ps under its nominal figure.

The DOUT latch is the landed one. The 3.0 ns target is missed after three attempts, each a
read bench run at ss, -40 C, nominal, extracted column:

* a replica of two or three cells on two columns' load with the landed latch widened (LENB,
  the pull-up path and the pin driver's gate driver): 3.03 to 3.12 ns, and 411.8 uW at tt;
* a latch whose pass gate puts two stages between LEN and the pin: 2.95 ns, but 416 to
  466 uW at tt, over the power limit (see "Power");
* the landed latch and a one-cell replica: 2.991 ns at -40 C and 2.987 ns at 85 C at 397.5 uW,
  but LEN then led the slowest SO at ff by only 0.074 ns, so the replica's pull-down was
  narrowed, which gives 3.062 ns.

The row ``read_access_margin`` stays listed in ``signoff/pending`` with that figure.

Replica weakened by length
--------------------------

Over 30 samples at ff, 1.98 V and -40 C the narrow replica gave len_margin from 0.0912 to
0.1090 ns, so 16 of 30 samples had LEN less than 0.1 ns after the slowest SO (the design
review's run, finding 52). A 0.64 um
pull-down has a higher threshold than the cell's 1.05 um N1, most at the slow corner and cold,
so the replica is relatively slow at ss and relatively fast at ff. We tried the replica's
pull-down at the cell's width with a longer channel instead. Each figure below is a read slice
run with nominal devices and the extracted column (``signoff sim ... read_slice --samples 0``,
2026-12-24).

.. list-table::
   :header-rows: 1

   * - replica pull-down
     - ff, 1.98 V, -40 C
     - ss, 1.62 V, -40 C
     - ss, 1.62 V, 85 C
   * - 0.64/0.15 (landed)
     - 0.1026
     - 0.2429
     - 0.2651
   * - 1.05/0.25
     - 0.0913
     - 0.1993
     -
   * - 1.05/0.30
     - 0.0971
     - 0.2125
     -
   * - 1.05/0.35
     - 0.1037
     - 0.2280
     -
   * - 1.05/0.40
     - 0.1102
     - 0.2398
     - 0.2834
   * - 1.05/0.45
     - 0.1166
     - 0.2503
     -
   * - 1.05/0.50
     - 0.1228
     - 0.2647
     - 0.3214

For the same margin at ff, the long device leaves about 25 ps less margin at ss and -40 C than
the narrow one, so it tracks the cell across process better. Across temperature it does no
better: the ratio of the margin at ss and 85 C to the one at ff is 2.6 for both. Read access at ss is set at 85 C
with the long device. With 1.05/0.50 the read bench gave 3.077 ns at -40 C and 3.121 ns at
85 C, over the 3.10 ns that the read path must keep. With 1.05/0.45 it gives 3.070 and
3.095 ns (read bench, ss, nominal, extracted column), and the read slice over the sign-off's
30 samples at ff, 1.98 V and -40 C gives 0.1050 to 0.1237 ns (sample 14 least, every bit read
right), against 0.1166 ns nominal. With 1.05/0.50 the same 30 samples gave 0.1110 to 0.1297 ns.
The spread of the least sample under the nominal figure is 11.6 to 11.8 ps for both lengths
and 11.4 ps for the narrow device, so it comes from the array, not from the replica.

The replica's pull-down is now 1.05/0.45. The row ``len_margin_ff`` stays nominal, since 30
samples at ff on every landing would cost about 13 core-minutes, and the tighter row
``len_margin_ff_spread`` holds its nominal figure at 0.112 ns, 0.1 ns plus the recorded spread.

Sense supply and standby
------------------------

The 16 sense inverters and the replica's draw from VSENSE, which an hvt header in ctrl (four
8 um devices) connects to VDD only while RD_I is high. The column's drawn VSENSE line runs
across the column like PRE_N, and 16 abutted columns join it. With a 2 um share a column the
header lets VSENSE sag about 0.18 V under 16 SO edges at ss and slows SO by 42 ps
(column_read with its share of the header, extracted); 4 um a column keeps it near 0.1 V.

A standard PMOS at L 0.15 leaks about 80 nA/um at ff, 85 C and 1.98 V, against 5.4 nA/um at
L 0.18, 0.38 nA/um for pfet_01v8_hvt and 0.07 nA/um for a standard NMOS (a DC run of single
devices, ``sky130.lib.spice`` at ff). Every ctrl gate whose output is low in standby has an hvt
pull-up, except the CLP, WLEN and LEN drivers, which take a standard PMOS at L 0.18: at ss and
-40 C it drives harder than hvt, and an hvt CLP driver lost the write of 1 in one of 30
samples.

Standby at ff and 85 C, CLK stopped low after every row is written (leakage bench, nominal,
extracted column):

.. list-table::
   :header-rows: 1

   * - block
     - all ones (uA)
     - all zeros (uA)
   * - rows (cells, row wells, collapse switches), through the restore switches
     - 0.458
     - 0.376
   * - rowsw gates
     - 0.018
     - 0.018
   * - rowdec
     - 0.003
     - 0.003
   * - ctrl, its three L 0.18 drivers included
     - 0.004
     - 0.004
   * - DOUT latches and drivers
     - 0.003
     - 0.003
   * - rest of VDD (columns, sense header, replica)
     - 0.062
     - 0.144
   * - total, from VDD and VDDL
     - 0.548
     - 0.548

The landed macro drew 8.29 uA, 6.7 uA of it in the sense PMOS. Nothing in the periphery is on
with VDD across it in standby. The largest share is the cells' own leakage: P2 of a cell
holding 1 and N2 of a cell holding 0.

Power
-----

Power at tt, 1.8 V, 27 C, writes and reads alternating at 100 MHz, every DIN and DOUT bit
toggling (power bench, nominal, extracted column):

.. list-table::
   :header-rows: 1

   * - block
     - landed (uW)
     - now (uW)
   * - ctrl lines and chains (the sense header's gate included)
     - 111.6
     - 113.4
   * - column bitlines, sense (through the header) and replica
     - 140.9
     - 147.4
   * - DOUT pins and latches
     - 58.9
     - 59.0
   * - rowdec and wordlines
     - 45.2
     - 41.6
   * - rowsw and VDDC
     - 37.0
     - 36.1
   * - total (limit 400 uW, target 320 uW)
     - 393.8
     - 397.5

The address chain (about 5 uW) and the double-counted wordline and VDDC wire (about 4.6 uW) are
gone, but the replica bitline and wordline (about 10 uW), the header's gate (5.7 uW) and the
wider LEN driver cost more. The inherent part is large: about 74 uW for the bitlines, which
swing fully in every write of 0 and read of 0, 26 uW for the DOUT pins, 60 uW for the five
array-wide lines and 13 uW for the wordline. The 320 uW target is missed after three attempts:

* the replica with two or three cells on two columns' load, the header at 4 um a sense and a
  DOUT latch whose pass gate opens LEN's path to the pin in two stages (2.95 ns at ss):
  466 uW, because the latch's buffered SO drew crowbar current whenever a write left SO part
  way up with the header off;
* the same latch with an hvt SO buffer, half the header, and the read wordlines closed after
  the replica fires: 416 to 422 uW (closing the wordline one stage or three stages after the
  replica made no difference, since the bitline read as 0 has already reached 0 by then);
* the landed latch, a one-cell replica on one column's load, and standby-safe drivers:
  397.5 uW and 2.991 ns.

The clocked latch with wider devices (LENB and the pull-up path) read 3.03 ns at 411.8 uW.
The power row and the margin row ``power_margin`` stay listed in ``signoff/pending``.

Power against its floor
-----------------------

``make power-account`` runs the power bench at tt on an analysis deck that saves every macro
node and every device's terminal charge, and ``benches/power_account.py`` splits each block's
power into its floor and its overhead. Each net's capacitance comes from the netlist (wire,
gate, junction and overlap, the overlap per micron taken from a one-device fixture in the same
run), and its rising swings are counted over CLK cycles 4 to 12, where every DIN and DOUT bit
toggles. The channel power of VDD through each device goes to the block of the net that it
feeds. The floor is the charge that has to move: the wire of the five array-wide ctrl lines,
the bitlines with their cells, the DOUT pins, the wordlines and the rows' VDDC. What no net's
charge takes up is the remainder (short-circuit and leakage).

On the landed design (``make power-account``, tt, nominal, extracted column, 2026-12-24), with
the bench's own figure beside it:

.. list-table::
   :header-rows: 1

   * - block
     - bench (uW)
     - floor (uW)
     - overhead (uW)
     - remainder (uW)
     - largest overheads (uW)
   * - ctrl lines and chains
     - 113.3
     - 21.6
     - 92.0
     - -0.4
     - loads on WLEN 11.7, PRE_N 7.4, LEN 7.0, WEN 6.7, the collapse delay chain 6.4
   * - column: bitlines
     - 87.2
     - 61.3
     - 18.1
     - 7.8
     - precharge, write driver and sense devices on the bitlines 18.1
   * - column: write drivers
     - 32.6
     - 0
     - 33.2
     - -0.6
     - WENB 13.1, the NOR output 9.2, the NAND output 6.9
   * - column: sense and its supply
     - 15.6
     - 0
     - 17.1
     - -1.5
     - SO 12.1, VSENSE 5.0
   * - column: replica
     - 11.9
     - 0
     - 13.0
     - -1.1
     - replica wordline 5.3, replica bitline 5.0
   * - DOUT pins and latches
     - 59.0
     - 27.0
     - 33.7
     - -1.6
     - the pin driver's gate 12.5, the local LENB 6.1, the storage node 5.8
   * - rowdec and wordlines
     - 41.6
     - 8.9
     - 35.1
     - -2.4
     - predecode lines 10.8 and their gates 8.1, address complements 3.6
   * - rowsw and VDDC
     - 36.0
     - 9.2
     - 28.7
     - -1.9
     - the collapse switch's gate 8.4, its delay node 5.1, the cells' nodes on restore 6.1
   * - total
     - 397.5
     - 128.0
     - 270.9
     - -1.6
     -

The column's four lines split one supply probe, so their bench figure is the account's channel
power. The negative remainders, up to 2.4 uW a block, are the account's resolution: charge that
moves between two nets of one block (SO from VSENSE while the header is off) is counted on both.
The one clear remainder is on the bitlines. In every write of 1 the write driver's output PMOS
holds the bitline at VDD while the accessed cell passes about 7 uA into the collapsed VDDC and
from there into VDDL (8.6 uW over the run). That current belongs to the write assist. Leakage
is under 0.2 uW at tt (the leakage bench at tt reads 0.098 uA).

Only 32% of the power is floor. The overhead is spread over many nets, so no single change
reaches 320 uW. The largest pieces outside the drawn column are the row decoder's predecode,
the loads on WLEN and LEN, the DOUT latch's internal nodes and the sense supply's gate.

Changes of structure
~~~~~~~~~~~~~~~~~~~~

Each change was measured with the power bench at tt, the read bench at ss at both temperatures,
the read slice at ss over 30 samples at both temperatures and at ff nominal, the leakage bench
at ff and 85 C, and the pattern at tt (``signoff sim``, 2026-12-24, extracted column). The
write bench over 30 samples at ss and tt ran on the predecode change only, since the latch
takes no part in a write.

**The row enable rides the predecode.** WLEN and CLP used to reach all 16 row gates, and each
row gate was a three-input NAND of the enable and the two predecode lines. Now the A1A0
predecode steers WLEN and CLP through a transmission gate onto one line of four, and the row
gate is a two-input NAND of that line and the A3A2 line. The predecode settles 0.3 ns ahead of
RD_I at ss, so the pass gates are set before the enable rises. The predecode inverters, which
drove eight row gates each with 9 um PMOS, now drive two pass gates. Power fell from 397.6 to
383.2 uW (rowdec 41.6 to 27.8 uW), almost all of it in the write cycles, where the address
changes. WLEN's driver still charges about 50 fF an access, since the four pass gates'
diffusion (about 24 fF) costs about what the 16 row gates did. Read access at ss became
3.048 ns at -40 C and 3.095 ns at 85 C (from 3.069 and 3.100). The worst write of 30 samples at
ss is 2.506 ns, the least write_period_margin 0.085 ns at ss and 0.054 ns at tt, and standby
0.552 uA. The replica's wordline has no pass gate, so it leads a row's, and the replica's
pull-down is 1.05/0.55 in place of 1.05/0.45 to keep LEN behind the slowest sense output
(len_margin_ff 0.119 ns nominal, 0.105 ns least of 30 samples at ff and -40 C, 0.172 ns least of
30 at ss).

**The DOUT latch is clocked by LEN alone.** The old latch was a clocked inverter into a storage
node with a keeper, and it made its own LENB in every bit. In the new one each stage can only
pull down while LEN is high, and every keeper is cut either by LEN or by SOB falling, so no
stage fights a keeper and no LENB toggles. The pin driver's gate still moves only on a change
of data. The keepers take their feedback from DOUT itself, which saves a node; the datasheet
says that DOUT must not be driven from outside. The read of 1 loses two stages, so read access
at ss became 2.990 ns at -40 C and 3.058 ns at 85 C, and the slowest edge is now the falling
one. SO carries half the gate it did, which also cut the sense supply by 1.5 uW. Power fell by
8.2 uW (DOUT 59.0 to 52.5 uW). When a read of 0 follows a read of 0, both pull-down stacks open
together and the pin driver's gate dips by about 0.18 V at ss before SOB falls; DOUT does not
move. read_hold at ff and 85 C read 0 errors, and standby is 0.551 uA.

Together the two changes give 375.4 uW and read access of 2.978 ns at -40 C and 3.071 ns at
85 C at ss. The sense supply was not changed: its header already follows RD_I, and the loss in
writes of 0 is VSENSE charging the SO nodes while it floats, which the lighter SO load cut.

Design failures met here:

* A narrower WLEN driver (2.0/5.5 in place of 2.5/6.5) with 1.5 um pass-gate NMOS brought the
  sense outputs 2 ps later and LEN 6 ps earlier at ff, and len_margin_ff fell to 0.111 ns,
  under its 0.112 ns. A longer replica would have won it back at the cost of read access at ss,
  which then had 5 ps to spare, so the wider sizes stay.
* After these changes the model's read access at sf came out 9.67% slower than the whole
  macro's (CI of commit b48d801), against 0.57% before. The model bench's read-path block found
  its operating point only by gmin stepping at sf and ff, and at sf it settled with LEN and
  PRE_N part way up, so precharge stayed off and the replica bitline entered the first read at
  0.52 V. LEN then opened 2.795 ns after CLK in that read against 2.491 ns in the second read
  and 2.520 ns in the whole macro. The block now starts with LEN and PRE_N low and the replica
  bitline high (``.ic``), and the model is within 1.08% at sf and 2.01% at worst (ff).
* The pin driver's PMOS was 4.2 um then. The planted fault types it at the kit's 0.42 um
  minimum, a tenth of that width; ngspice rejects anything narrower as having no model.
* Fewer and longer delay stages (24 stages in ctrl's chains cut to 14, with lengths of 0.75 to
  2.0 um matched to the old taps at ss and -40 C) saved 3.6 uW (371.8 uW at tt), but every one
  of 30 samples at tt failed write_period_margin (-0.172 ns least) and write_high_margin
  (-0.189 ns). A long stage slows less from tt to ss than a short one, so chains matched at ss
  run 0.17 to 0.19 ns long at tt, more than the 0.054 ns of period margin there. No three-stage
  collapse chain matched both corners (L 1.5, 2.0 and 1.0 um was 48 ps short at tt and 205 ps
  short at ss), so the chains stay as they were. A cut that matches both corners needs mixed
  lengths in each chain.

The account after both changes (``make power-account``, tt, nominal, extracted column,
2026-12-24):

.. list-table::
   :header-rows: 1

   * - block
     - bench (uW)
     - floor (uW)
     - overhead (uW)
     - remainder (uW)
     - largest overheads (uW)
   * - ctrl lines and chains
     - 112.7
     - 23.6
     - 89.4
     - -0.4
     - loads on PRE_N 7.4, LEN 6.9, WLEN 6.9, WEN 6.8, the collapse delay chain 6.4
   * - column: bitlines
     - 87.3
     - 61.3
     - 18.2
     - 7.8
     - precharge, write driver and sense devices on the bitlines 18.2
   * - column: write drivers
     - 32.6
     - 0
     - 33.1
     - -0.5
     - WENB 13.1, the NOR output 9.1, the NAND output 6.9
   * - column: sense and its supply
     - 14.2
     - 0
     - 15.5
     - -1.3
     - SO 10.7, VSENSE 4.8
   * - column: replica
     - 11.8
     - 0
     - 12.9
     - -1.1
     - replica wordline 5.3, replica bitline 5.0
   * - DOUT pins and latches
     - 52.6
     - 26.9
     - 26.6
     - -1.0
     - the pin driver's gate 12.0, the pin driver's junctions on DOUT 6.4, SOB 5.2
   * - rowdec and wordlines
     - 27.9
     - 9.0
     - 19.7
     - -0.8
     - the A3A2 predecode lines 4.3, WSEL 3.3, the row gates 2.6
   * - rowsw and VDDC
     - 36.1
     - 9.2
     - 28.7
     - -1.9
     - the collapse switch's gate 8.3, its delay node 5.2, the cells' nodes on restore 6.1
   * - total
     - 375.1
     - 130.0
     - 244.1
     - 0.9
     -

The predecode's WLEN and CLP lines are ctrl's lines passed on, so their wire counts in ctrl's
floor. What is left above 350 uW sits mostly in the drawn column (the write drivers' logic,
33 uW, and the devices on the bitlines, 18 uW) and in the collapse switch, which the write work
reworks with the cell.

Slices and measurements
-----------------------

A slice's row is honest only if each judged net is as heavy as in the macro. The row slice
(the write bench and the model's write block) holds all 16 columns as the macro instances them,
each the extracted column, so every written cell carries the drawn cell's coupling and every
line that crosses the array carries its extracted wire. The read slice keeps one extracted
column. There each line that crosses the array carries 15 times the extracted column's wire,
for the 15 schematic columns: WL 0.84, VDDC 1.17 (beside the well's area), PRE_N 0.84, WEN 2.65
and VSENSE 0.88 fF a column. Each schematic column's D and SO lines carry one column's 2.57 and
2.81 fF. An idle bitline carries the extracted 15.4 fF of wire and its idle cells' access
devices as one off lvt device of their summed width and drain area. Each of the read slice's
row wells takes the 15 schematic cells' well area (87.9 um2) with the strip's 104.5 um edge; in
the macro and the row slice it keeps a token area, because Magic gives each drawn cell's well
its area capacitance. Both slices' other 15 rows have their row switches as transistors.
rowdec's 11 fF a wordline and rowsw's 11 fF a VDDC are gone, because the extracted columns
carry that metal. The write bench times all 16 cells of the row for both values.

The read slice runs at the solver's default step control. Against xtrtol 7 with bypass,
len_margin moved by up to 24 ps (ss at -40 C: 0.1760 against 0.2004 ns; ff at -40 C: 0.1741
against 0.1943 ns), more than the 10 ps allowed, so the slice takes the slower run (77 s against
36 s at ss for both temperatures).

Each deck's measurement lives in ``benches/measure/`` and runs unchanged on stand-in decks in
``tests/cases/`` (``tests/test_measurements.py``). A failed ngspice measure keeps its old value,
so every measure first takes a value that fails its figure. A DOUT bit that never moves now
reads 1000 ns, where it used to keep the previous bit's time.

Slices from set states
----------------------

The write bench and the read slice used to spend cycles that only stored what the measured
cycles start from: a write of 0 before the write of 1, and two writes before the two reads. Both
decks now start from those states by ``.ic`` (every cell of the row slice's array, the read
slice's row cells and column 0's other cells, the latches, the sequencer's outputs as CLK low leaves them, the supplies, every row's VDDC and the
bitlines) and run two cycles with no operating point (``uic``). The read slice's latches all
start at 0, so its read of 1 now times all 16 bits, where the power-up left a random subset.
Each deck saves only the nodes that its measures read, and both print each sample's phase needs
(``benches/measure/write_phase.sp`` and ``read_phase.sp``), which ``benches/phase_margin.py``
turns into the margins of the corner's typed clock limits (``model/clock_limits.txt``).

Pairs of nominal runs, before and after, with the extracted column (``signoff sim``,
2026-12-24): write_ns 2.39035 and 2.3968 ns at ss, 0.07368 and 0.07366 ns at ff, forward bias
0.22558 and 0.22578 V at ss, 0.43385 and 0.43367 V at ff; len_margin 0.24292 and 0.24332 ns
at ss and -40 C, 0.10257 and 0.1025 ns at ff (the narrow replica). Transient iterations fell to
45 to 66% of before.

The write figure carries a few tens of ps of step-placement error. A reference CLK source with
no load, added for the phase measures, moved write_ns by 12 ps through its breakpoints alone,
and trtol 2 in place of 1 moved it by 59 ps (trtol 4 by 110 ps), so the write bench stays at
trtol 1.

Standby with the sequencer
--------------------------

The sequencer sits inside the macro, so the leakage bench now runs its routed netlist as the
kit's transistors. ``make seq`` takes the stock flow to routing and ``flow/seq_netlist.py``
writes ``build/seq/seq_route.sp``, the 47 cells of the routed block (21 of them hold-repair
delay buffers) as kit cell instances. The bench drives it and its output cells from the pins'
sources on their own supply, and standby_ua counts that supply with VDD and VDDL. A state check
(row ``standby_state``) looks at one cell of every row and at the sequencer's 24 outputs at the
end of each window.

Standby at ff and 85 C is 0.552 uA (leakage bench, nominal, extracted column, 2026-12-24):

.. list-table::
   :header-rows: 1

   * - block
     - all ones (uA)
     - all zeros (uA)
   * - array on VDD
     - 0.458
     - 0.376
   * - periphery on VDD
     - 0.074
     - 0.159
   * - VDDL
     - 0.0003
     - 0.0003
   * - sequencer
     - 0.0167
     - 0.0166
   * - total
     - 0.549
     - 0.552

The sequencer adds 17 nA, not the 0.3 uA that the kit's Liberty suggests. The Liberty's ff
leakage is about 16 times what ngspice gives for the kit's own cell netlists (a dfxtp_2 15 nA
against 0.85 nA), and those netlists carry no junction areas, so their diode leakage is not
modelled. The figure is the simulation's, and the Liberty gap is written down here.

The current falls for microseconds after the last write, most of it rowsw's share in the zeros
state (22.9 nA after 6 idle cycles, 12.4 nA after 30, 7.5 nA after 150), so the bench now settles
for 1 us, where steps may grow to 5 ns at little cost. The write sweeps run at reltol 3e-3 and the
settles and windows at the default 1e-3. With 100 idle cycles the figure is 0.5519 uA against
0.5496 uA with 300 (0.4% apart); the old 30-cycle idle read 0.5634 uA, not yet settled. The
bench takes 278 s on one thread, against 858 s in the last CI.

Failures met in the margin work
-------------------------------

**A one-cell replica fired early.** With a replica wordline that carried only its own cell, LEN
opened 0.058 ns after the slowest SO at ss. The replica wordline now carries a row's 16 access
gates, so it rises as a real wordline does.

**The buffered latch drew crowbar current in writes.** The pass-gate latch buffered SO with a
plain inverter. In a write the header is off, SO of a column written with 0 rises part way on
the charge left on VSENSE, and the buffer conducted for the rest of the cycle. DOUT power rose
from 59 to 76 uW. An hvt pull-up cut it to 70 uW, still too much for the power limit, so the
landed latch stays.

**An hvt CLP driver lost the write of 1.** With every ctrl driver that is low in standby on
hvt, sample 23 of 30 at ss did not write its 1 on the write bench: Q passed 90% of VDDC and
fell back once VDDC returned. With a standard PMOS at L 0.18 it wrote in 2.76 ns.

**A faster write wordline lost the write of 1 too.** The new WLEN driver speeds the read, but
it also brought the write wordline about 0.2 ns earlier, before QB of the weakest sample had
followed VDDC down, and sample 23 wrote in 3.16 ns, over the 3 ns limit. The write term of
WLEN now goes through minimum gates, and the worst of 30 samples at ss writes in 2.75 ns.

**LEN was too early at ff.** With the replica cell's pull-down as wide as the cell's, LEN led
the slowest SO by 0.165 ns at ss but by 0.074 ns at ff, 1.98 V and -40 C, under the 0.1 ns that
len_margin asks. The pull-down is now 0.64 um, which gives 0.103 ns at ff and 0.245 ns at ss.

**The phase measures found no CLK in the write bench.** ``write_phase.sp`` times every edge
from CLK, but the row slice's sources stand for the sequencer's outputs and no node ``clk``
existed, and both decks saved only their own measures' nodes. The write bench now carries a CLK
reference with no load, and both decks save every node that their measures read.

**The write bench's operating point settled on a false state at ff.** With the supplies up
from the start and bypass on, gmin stepping settled 26 of 30 ff samples with every gate near
mid-supply, and the forward bias read 0.967 V. Without bypass the operating point held but took
17 to 32 s at ff. The slices now start from their set states with no operating point (``uic``),
with the supplies, row supplies and bitlines set too, since a VDDC that starts at 0 under a cell
set at VDD read as 1.685 V of forward bias.

**A loose tolerance lost a write in the leakage bench.** With the write sweeps at reltol 1e-2,
one run lost the write of 0 in rows 2, 6, 10 and 14 (WL2 overshot to 2.18 V). The same run at
1e-3 wrote cleanly. The state check caught it, and the sweeps run at 3e-3.

**A long replica made the hot read slow.** With the replica's pull-down at 1.05/0.50 the read
at ss and 85 C took 3.121 ns, over the 3.10 ns that the read path keeps, because LEN at ss and
85 C moves with the replica as much as the narrow one's did. It is 1.05/0.45 (3.095 ns).

**The sense header sagged VSENSE.** A 2 um share a column let VSENSE fall 0.18 V under the SO
edges and slowed SO by 42 ps at ss. The header is 2 um a column. Its droop is in the budget
above, and the replica sees the same supply.

Failures met in the write margin work
-------------------------------------

**A row of drawn cells lost the write of 1 at ss.** The row slice used to carry one extracted
column beside 15 schematic cells, so its 30 samples judged only 30 drawn cells. With all 16
columns extracted (``signoff sim signoff/seastore.toml write --corner ss --samples 30``,
2026-12-24), 3 of 30 samples at ss never wrote their 1 and two more took 3.47 and 3.00 ns. In
the worst, column 9 of sample 1, QB stood at 0.90 V over a VDDC of 0.81 V when the wordline
rose, and was kicked to 1.03 V as Q rose, so N1 stayed on and Q stalled at 0.57 V until VDDC
came back. The drawn cell coupled Q to QB by 0.223 fF, because both cross-coupling links
crossed each other at one height, and WL to QB by 0.061 fF. With that Q to QB capacitor taken
out of the netlist every sample at ss wrote, the slowest in 2.51 ns. At sf and fs every sample
wrote but the typed write high phases missed by up to 0.16 ns.

**The redraw.** The cell now has N2 and P2 turned round, so VSS and VDDC stand between the
storage nodes. Q reaches N2 and P2 through a pad beside the access gate and P1 through a poly
strip over the PMOS row, and QB reaches N1 and P1 on metal2, crossing Q only at the gate of N2
and P2. The outline is unchanged. Q to QB fell to 0.121 fF (about 0.044 fF of it is the gates'
fringe to their own contacts), WL to QB to 0.044 fF and VDDC to QB to 0.318 fF, while VDDC to Q
rose to 0.412 fF and the bitline's wire from 14.05 to 14.49 fF. On the same bench (30 samples
a corner) 29 of 30 samples at ss wrote, the slowest in 2.59 ns, and every sample wrote at the
other four corners (2.03 ns at fs). Sample 21 at ss still never writes its 1, in column 5. The typed write high
phases at sf and fs rise to 3.35 and 3.15 ns to cover that sample's needs there.

**What the last cell lacks.** In sample 21 Q stalls at 0.56 V, which is as high as N3 can lift
it as a follower, and QB stays near 1.0 V. Each trial below changed that sample's extracted
netlist (``ngspice`` on the sign-off's run folder, ss, -40 C):

.. list-table::
   :header-rows: 1

   * - change
     - Q 0.5 ns after WL (V)
     - result
   * - none
     - 0.560
     - never writes
   * - N1 at 1.0, 0.95, 0.90 um
     - 0.570, 0.573, 0.581
     - writes only at 0.90 um (flip 1.97 ns); rsnm at sf is 148.9 mV with 1.0 um and 153.8 mV
       with 1.02 um (30 samples), where 1.02 um still lost this cell
   * - N3 at 0.90 um
     - 0.572
     - never writes
   * - N2 at L 0.35, 0.25, 0.18, or W 0.64 and 0.84
     - 0.544 to 0.562
     - never writes; the shorter N2 also slowed the healthy cells' flips
   * - collapse switch 1.5 and 2 times as wide
     - 0.564
     - never writes
   * - CLP held past WR_I falling, ending 2.2 to 3.7 ns after WL
     - 0.560
     - flips 2.70 ns after WL, so write_ns reads 3.31 to 4.68 ns
   * - no Q to QB capacitor
     - 0.573
     - writes in 2.78 ns
   * - no WL to QB capacitor
     - 0.575
     - writes in 2.93 ns

The write of this cell is bounded by N3's follower, not by the ratio against N1 or by time.
The redraw, the longer collapse and the narrower N1 did not write it with the rsnm row still
met. A stronger follower did, below.

**A longer access device wrote every cell but lost a held read.** N3 as lvt 1.2/0.25 in place
of 0.84/0.15 has a threshold 76 mV lower at L 0.25 (0.641 against 0.717 V for 100 nA a square at
ss, -40 C, a DC run of single devices) and 2.4 times the gate area, so Q rises higher in the
write and N3's mismatch is about 0.65 of before, while its W/L of 4.8 reads no harder. The cell
grew to 3.15 by 4.69 um, the replica's access device followed N3 and its pull-down became
1.05/0.36 to hold read access at ss under 3.10 ns, and the iso-area 6T took 2.59 um pull-downs.
In CI on a clean clone of that commit (66cf384, 2026-12-25) every cell of the extracted row wrote
at every corner (2.56 ns at worst, sf sample 29), rsnm at sf rose to 163.8 mV, the highest
writing VDDL at ss to 0.84 V, and the pattern at 150 MHz passed at ss. But read_hold at ff and
85 C read 32 wrong bits. The replica's idle drains at L 0.25 leak less than at L 0.15, so with
CLK held high the replica bitline drifts up to its sense's trip within about 1 us. RSO then
sits part way for microseconds, ctrl reopens the wordlines and pulses LEN, and after 6.2 us
the accessed cell of row 5 lost its 1 with its wordline low. Power rose to 397.9 uW, read
access at ss to 3.098 ns and LEN's margin at ff to 0.116 ns nominal (0.1013 ns least of 30
samples), each within a few ps or uW of its row. The change was taken back.

**The longer access device with a held replica bitline.** N3 is again lvt 1.2/0.25, with the
cell, the replica and the iso-area 6T as above. The replica wordline now stays open for the rest
of the read and closes as the precharge starts (ctrl's NAND of RD_I and the precharge gate's
own NAND output), so the replica cell holds its bitline at 0 while CLK is held high, and
read_hold at ff and 85 C reads 0 wrong bits. Every figure below is from ``signoff sim
signoff/seastore.toml`` on 2026-12-25, extracted column, nominal unless samples are named.

* A keeper on the replica bitline (an nfet_01v8 of 0.42/1, gate on RSO) held the read too, but
  its gate loaded RSO and read access at ss and 85 C rose to 3.148 ns.
* N3 of 1.0/0.2 and of 1.0/0.18, with less gate and drain on the lines than 1.2/0.25, each lost
  the write of 1 in one sample of 30 at ss (samples 28 and 9), at 388.3 and 387.6 uW.
* With the held replica wordline, read access at ss and 85 C came to 3.108 to 3.116 ns, over
  the 3.10 ns of read_access_bound, DOUT's fall being the later edge. Between variants that did
  not touch the read path the figure moved by up to 33 ps, through LEN's edge, so the latch was
  sized to sit about 30 ps under the bound: its M pull-up XP4 from 1.5 to 2 um and the pin
  driver's NMOS from 1.26 to 1.8 um, and its PMOS from 4.2 to 3.6 um, since DOUT rose 80 ps
  ahead of its fall. Read access is 3.0685 ns at 85 C and 3.0058 ns at -40 C.
* Power came to 400.03 uW at tt. Against the cell with N3 at 0.84/0.15 the power account puts
  12.5 uW more on the bitlines, 4.4 uW on the wordlines and 5.5 uW on the replica, 1.3 uW of it
  from holding the replica wordline (the account with and without the hold). The write driver's NOR pull-up
  pair went from 1.5 to 1 um, as WENB toggles in every write and the write wordline rises about
  2.0 ns after WEN at ss (3.2 uW), and power is 398.09 uW.

Over 30 samples a corner every cell of the extracted row writes both values: the slowest
takes 2.4915 ns at ss (sample 24), 2.5626 ns at sf (sample 29), 2.0147 ns at fs, 1.7215 ns at
tt and 0.111 ns at ff. LEN trails the slowest sense output by at least 0.1493 ns at ss (sample
9, -40 C), by 0.1179 ns at ff nominal and by 0.1020 ns over 30 samples there (sample 9,
-40 C), and standby is 0.495 uA. The 30 samples at ff need up to 1.704 ns of CLK high for a
read (sample 8, 85 C), over the 1.70 ns that was typed from the nominal run; the typed value is
now 1.80 ns.

Crossings
---------

``make crossings`` runs the rsnm, write and read benches once each, nominal devices, with the
extracted column, at the crossings of the ranges: ss at 1.62 V and -40 C, ff at 1.62 V and 85 C,
fs at 1.62 V and -40 C, sf at 1.62 V and 85 C, ff at 1.98 V and -40 C, and the passives against
the transistors (ss with low resistance and capacitance, ff with high). VDDL is 0.8 V
throughout. The figures below are from its run of 2026-12-25 on this circuit (N3 at 1.2/0.25,
the replica wordline held for the read, the write bench's 16 columns all extracted).

.. list-table::
   :header-rows: 1

   * - crossing
     - rsnm (mV)
     - 6T rsnm (mV)
     - write_ns
     - forward bias (V)
     - access_ns
     - LEN margin (ns)
   * - ss, 1.62 V, -40 C
     - 240.7
     - 527.9
     - 2.337
     - 0.199
     - 3.006
     - 0.195
   * - ff, 1.62 V, 85 C
     - 282.5
     - 470.0
     - 0.241
     - 0.174
     - 2.741
     - 0.194
   * - fs, 1.62 V, -40 C
     - 276.9
     - 556.9
     - 1.854
     - 0.157
     - 2.731
     - 0.158
   * - sf, 1.62 V, 85 C
     - 248.8
     - 438.7
     - 0.210
     - 0.229
     - 2.826
     - 0.222
   * - ff, 1.98 V, -40 C
     - 311.8
     - 580.6
     - 0.096
     - 0.411
     - 2.344
     - 0.119

Every write held both values in all 16 cells of the row, and every read was right. The passive
crossings gave exactly the figures of their base corners, because no block uses a kit resistor
or capacitor and the extracted column's capacitors are fixed values. LEN opens at least
0.119 ns after the slowest sense output, least at ff, 1.98 V and -40 C, which is also the
corner of the len_margin_ff rows. The highest forward bias of a storage node above its collapsed
well is 0.411 V at that crossing, under the 0.5 V of well_forward_bias. No case failed.

CI runs
-------

Every run that CI makes, from its run on a clean clone of commit 9ab8839 on 2026-12-25
(``/usr/bin/time -v bash .ci/run``, rc 0, 2,847 s, 17,904 s of user and 428 s of system time,
305.5 core-minutes). Each ngspice run takes one thread, and the sign-off runs eight at once on
the 8 cores, so the times are as CI ran them, from each run's folder, and the core-minutes sum
them. For its first 10 minutes the crossings (two threads) and the datasheet plots (one) ran
beside it, which slowed the rsnm and read runs. The column before is the CI run of commit
5474534; the budget is the architecture's aim.

.. list-table::
   :header-rows: 1

   * - run
     - count
     - time each in CI
     - core-minutes before
     - core-minutes now
     - aim
   * - column: DRC, LVS, extraction, column_read at tt, ss, ff, the layout fault
     - 1
     - about 9 s in all
     - 0.3
     - 0.3
     - 6 with the rest
   * - rsnm (5T and 6T in one deck), 30 samples at five corners
     - 150
     - 1.0 to 3.9 s
     - 2.5
     - 5.1
     - 2
   * - write, 30 samples at five corners, all 16 cells timed, 16 extracted columns
     - 150
     - 34.7 to 94.5 s (47.6 s mean)
     - 118.7
     - 119.1
     - 30
   * - read, ss at -40 and 85 C
     - 2
     - 171 and 187 s
     - 4.4
     - 6.0
     - 9 with power and read_hold
   * - power, tt (20 cycles, from 4 before)
     - 1
     - 396 s
     - 6.9
     - 6.6
     - 
   * - read_hold, ff at 85 C
     - 1
     - 180 s
     - 3.1
     - 3.0
     - 
   * - leakage, ff at 85 C, the sequencer as transistors
     - 1
     - 273 s
     - 4.7
     - 4.6
     - 5
   * - pattern at five corners, and at ss with the 6.667 ns clock
     - 6
     - 704 to 1,670 s (ff 1,670 s)
     - 107.3
     - 97.8
     - 70
   * - read_slice, 30 samples at ss at -40 and 85 C, nominal at ss and ff
     - 62
     - 14 to 29 s (20.9 s mean)
     - 27.6
     - 21.6
     - 28
   * - model bench, five corners (block runs, nominal write and read slice, VDDL search, its own whole-macro read)
     - 5
     - 373 to 757 s a corner (ff 757 s)
     - 47.7
     - 44.8
     - 30
   * - seq_reset, seq_bench, seq_flow
     - 3
     - not timed here (0 to 63 s in CI of 5474534)
     - about 1
     - about 1
     - 
   * - faults (logic on seq_bench, cell on rsnm, doutlatch on read at ss)
     - 3
     - 102 s in all
     - about 6 for the two circuit faults
     - 5.4 for the two circuit faults
     - 
   * - build (the routed sequencer netlist included) and tests
     - 
     - tests 26 s; the build not timed here (about 2 min before)
     - about 2
     - about 2
     - 
   * - total
     - 
     - 
     - 333.0 (3,006 s wall)
     - 305.5 (2,847 s wall)
     - 180 (200 at most)

CI of 9ab8839 took 305.5 core-minutes against 333.0 for 5474534, with no bench's stimulus or
length changed; the pattern and the read slice ran faster on the new circuit. CI of 5474534
took 333.0 core-minutes against 266.0 for b48d801. The write bench's row slice now holds 16
extracted columns in place of one beside 15 schematic cells, so each write run
takes 47.5 s against 27.8 s, and the model bench's write runs, on the same slice, grew from 32.6
to 47.7 core-minutes. The power bench runs 20 cycles for the energies of a held word. The
paragraphs below give the figures of e510bf5.

CI is over both of its budgets: 284.8 against 200 core-minutes, and 50 minutes against 40 on
8 cores. The model bench fell from 82 to 34 core-minutes (nominal needs in place of bisections),
the read slice from 53 to 30 (set states, two cycles) and the leakage bench from 14 to 6. The
write bench did not fall. Its transient iterations fell to 60 to 70% of before, but at ss each
run still takes 3,977 iterations at about 5.8 ms each (trtol 1 rejects 27% of its time points),
and parsing the row slice's kit devices costs about 8 s a run. The pattern now costs 131 against
102 core-minutes, with no change to its deck or the macro other than the replica's pull-down:
its fastest run took 1,016 s against 775 s in the run before. Three pattern runs at tt, three at
once on an otherwise idle machine after CI (``signoff sim ... pattern --corner tt``), took
1,005 s with this commit, 958 s with the narrow replica and 985 s with the harness as it was
before the sequencer's netlist split it, all with 0 errors. Neither change explains the rise,
which is the machine's: the write bench's iterations fell by a third with no change in its time.
Core-minutes measured on one machine therefore compare only roughly with another's. The pattern
alone is 46% of CI, so it is the next place to cut.

**Where the pattern's iterations go.** We stopped the pattern at ff, -40 C and 1.98 V every
0.25 ns over its first four cycles (writes) and read the iteration and time-point counts at
each stop (``rusage``, 2026-12-24, extracted column). Idle slices take 2.5 to 3 iterations a
point. The slice from 0.6 to 1.3 ns after CLK falls takes 11 to 20 iterations a point and about
27% of a cycle's iterations: WR_I falls, WEN and the 16 write drivers turn off, PRE_N falls and
16 bitlines precharge at once while the row's VDDC is restored. In that slice WR_I, WLEN_I,
PRE_I and ctrl's ``wen_a`` change sign from point to point by 5 to 60 mV, the trapezoidal rule's
ringing on stiff nodes. At tt the same write cycle has no such slice (1,261 iterations over
the cycle against 1,738 at ff, with the stops in both), so this slice is most of what ff adds
in a write. The first collapse delay stage (long channel) dips to -0.48 V when WR_I falls, and
the write drivers' series node PS rises 0.27 V above VDD. A short inverter pair ahead of that
stage removed the dip but not the iterations (477 against 491 from 10.4 to 11.6 ns). Three more
trials (the first two on 20 cycles at ff) did not cut the run:

* ``xmu`` of 0.4 and 0.3 (the damped trapezoidal rule) gave 35,912 and 38,641 Newton
  iterations against 37,550, and on the write bench at ss 4,015 and 3,930 against 3,977.
* The sequencer as the routed block's kit cells (``harness_cells.sp``) in place of d_cosim gave
  37,798 iterations over 3,567 time points against 37,550 over 4,179, and took 350 s against
  242 s, since its 47 cells add devices to every iteration.
* Run alone, the write at ss (sample 1) took 8.1 to 12.7 s of user time; with eight copies at
  once 10.4 to 15.3 s (means 9.6 and 13.2 s). In CI the same runs averaged 22.6 s beside the
  pattern runs, so CI's core-minutes on eight cores read 1.4 to 2 times what the runs cost alone.

The pattern and the write now cost what their transistors and time points cost. The cuts of
the model bench, the read slice and the leakage bench, the solver settings above and these
trials are the three recorded attempts at the 200 core-minutes, which stay on the pending list
(``ci_budget``, ``pattern_runtime``) with CI's figures.

Kit facts
---------

* In the kit's models as installed, the process named ``sf`` has the faster NMOS and the slower
  PMOS (a 1/0.15 nfet_01v8 gives 413 uA at sf and 340 uA at fs, 27 C, 1.62 V). The comments of
  the locked corner list read the other way. The rows cover all five corners, so nothing is
  left out, but the worst read corner is ``sf`` and the slow-NMOS write corners are ``ss`` and
  ``fs``.
* pfet_01v8_lvt has a minimum L of 0.35 um.
* The standard PMOS at L 0.15 leaks about 52 nA/um at ff and 85 C, against 0.074 nA/um for
  pfet_01v8_hvt. Logic PMOS that are off with full voltage across them in standby are hvt.
