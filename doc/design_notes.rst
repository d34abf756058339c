Design notes
============

These notes keep what we learnt while building the first transistor-level cut of seastore,
and each failure we met with its cause and fix. Figures name the run that made them. All of
them are from the schematic with estimated wire loads, since nothing is drawn yet.

Timing in ctrl
--------------

ctrl turns the sequencer's four phase enables into the array's lines with inverter chains of
long-channel stages (W/L 0.42/0.5 and 0.84/0.5). One stage is about 150 ps at tt, 215 ps at ss
and 100 ps at ff (a ten-stage chain, scratch run at each corner). Every delay therefore follows
the process like the gates of the array, not like a fixed time.

.. list-table::
   :header-rows: 1

   * - line
     - rises
     - falls
   * - WLEN (read)
     - RD_I and WLEN_I after 4 stages
     - RD_I
   * - CLP
     - WR_I
     - 13 stages after WR_I
   * - WLEN (write)
     - 4 stages after CLP
     - 4 stages after CLP ends
   * - WEN
     - WR_I
     - WR_I, or 6 stages after CLP ends if later
   * - LEN
     - 3 stages after the read wordline enable
     - 5 stages later, or RD_I
   * - PRE_N (precharge off)
     - PRE_I falls
     - PRE_I, once WLEN (with a 2-stage tail), WEN and LEN are all low

The write wordline is self-timed from the collapse pulse, so the wordline always falls after
VDDC has recovered, whatever the clock rate. The read wordline and LEN follow RD_I. LEN closes
after a fixed width so that a floating bitline read as 1 is never sampled late.

Failures met and their fixes
----------------------------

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
this assist. This is open, and the leakage row (a stretch row) shows it.

**The 5T cell does not beat the iso-area 6T in read margin.** At the chosen sizes the 5T reads
300 mV at tt and the iso-area 6T 400 mV (``rsnm`` and ``rsnm6t`` benches, nominal). The write
of a 1 needs the strong lvt N3 and P2, and both cost the 5T its read advantage. This is open.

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
