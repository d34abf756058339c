Bit cell sizing window
======================

This page records how the sizes of ``bitcell5t`` were found. The read margin
comes from the ``rsnm`` bench and the write of a 1 and a 0 from a cell-level
write probe, as the architecture asks in its section "Sizing window".

Read margin bench
-----------------

The bench holds two copies of the cell with the wordline, bitline and VDDC at
VDD, each line through a source resistance and with its wire capacitance. The
first copy is forced on QB and gives the curve of the P1, N1 and N3 side, the
second is forced on Q and gives the curve of the P2 and N2 side. Both are forced
along lines where Q minus QB equals a swept value c, so the two curves share the
rotated axis and the side of the largest square in a lobe is half the
difference of Q plus QB between the curves. The bench prints both lobes and the
smaller one as ``rsnm_mv``. A cell with one stable state reads 0. Each device
draws its own mismatch, so the two copies together make one random cell.

We checked the bench against an independent search of the largest square on
the plain (unrotated) curves, with the same devices. The access device was
turned off and the inverters made equal, then one side weakened at a time.

.. list-table:: Known-answer check at tt, 1.8 V (mV)
   :header-rows: 1

   * - cell
     - bench, Q = 0 lobe
     - bench, Q = 1 lobe
     - square search, Q = 0
     - square search, Q = 1
   * - equal inverters
     - 702.2
     - 702.2
     - 702.0
     - 702.0
   * - N1 halved
     - 692.5
     - 736.7
     - 692.1
     - 736.2
   * - N2 halved
     - 736.7
     - 692.5
     - 736.2
     - 692.1
   * - a trial 5T cell
     - 331.2
     - 681.3
     - 330.3
     - 680.4

The lobes are equal for equal inverters, the weaker side's lobe is the one
reported, and the two methods agree within 1 mV.

Write probe
-----------

The probe holds one cell, a bitline driven by an inverter (PMOS 6/0.15, NMOS
3/0.15) into 40 fF, a wordline from an inverter into 25 fF, and a VDDC of 45 fF
pulled to a 0.8 V rail by an nfet_01v8_lvt of 16/0.15 and back to VDD by a
pfet_01v8 of 4/0.15. It writes 0, 1 and 0. In each write VDDC collapses for
0.6 ns before the wordline rises, returns 1.2 ns after it, and the wordline
falls 0.8 ns later. The write time runs from the wordline at 50% to the last
crossing of Q through 90% of VDDC for a 1 (10% for a 0), and it counts only if
the cell holds the new value after the wordline falls.

Two points about the kit set the sweep.

* In the kit's models as installed here, the process named ``sf`` has the
  faster NMOS and the slower PMOS (a 1/0.15 nfet_01v8 gives 413 uA at sf, 376 uA
  at tt and 340 uA at fs, at 27 C and 1.62 V), and ``fs`` the reverse. The
  corner ``sf`` at -40 C is therefore the worst read, and the slow NMOS at
  -40 C is ``ss`` or ``fs``. We ran the write probe at ss, sf and at fs with
  -40 C.
* With VDDC collapsed, QB does not follow VDDC down. P2 turns off once QB is
  near its threshold, which the well at VDD raises by body effect. QB stops
  near 1.07 V with a pfet_01v8 at ss and -40 C and near 0.9 V with a
  pfet_01v8_lvt of L 0.35. N1 then still has 1.07 V of gate drive, Q rises to
  only about 0.45 V, and N2 barely conducts.

Sweep
-----

Nominal figures (no mismatch). P1 is a pfet_01v8 of 0.42/0.25, N1 a nfet_01v8
of L 0.15, N2 and N3 are nfet_01v8_lvt, N3 of L 0.15. The write columns give the
slower of the two writes. Q and QB are read at the end of the collapse in the
write of a 1 at ss. About 270 size points were run. The rows below show the
trend.

.. list-table:: Sizing sweep
   :header-rows: 1

   * - P2 W/L
     - N3 W
     - N1 W
     - N2 W/L
     - rsnm sf
     - rsnm fs
     - rsnm tt
     - write ss
     - write fs -40 C
     - Q, QB
   * - 0.42/0.18
     - 0.84
     - 1.0
     - 0.42/0.5
     - 165
     - 254
     - 232
     - fails
     - fails
     - 0.47, 1.08
   * - 0.84/0.18
     - 0.84
     - 1.2
     - 0.42/1.0
     - 232
     - 341
     - 336
     - fails
     - fails
     - 0.41, 1.07
   * - 0.84/0.18
     - 1.2
     - 0.84
     - 0.42/0.5
     - 65
     - 193
     - 133
     - 1.77
     - 1.43
     - 0.63, 1.07
   * - 0.84/0.15
     - 0.84
     - 1.0
     - 0.42/0.5
     - 191
     - 300
     - 280
     - fails
     - 1.48
     - 0.52, 1.03
   * - 0.84/0.15
     - 1.0
     - 0.84
     - 0.42/0.5
     - 117
     - 249
     - 199
     - 1.81
     - 1.42
     - 0.62, 1.02
   * - lvt 0.42/1.0
     - 0.84
     - 0.84
     - 0.42/0.5
     - 136
     - 182
     - 153
     - fails
     - fails
     - 0.48, 1.12
   * - lvt 0.42/0.5
     - 0.84
     - 0.84
     - 0.42/0.5
     - 157
     - 214
     - 186
     - 1.49
     - 1.42
     - 0.79, 0.75
   * - lvt 0.42/0.35
     - 0.55
     - 1.0
     - 0.42/0.5
     - 290
     - 332
     - 347
     - fails
     - 1.43
     - 0.59, 0.91
   * - lvt 0.42/0.35
     - 0.64
     - 0.84
     - 0.42/0.5
     - 226
     - 277
     - 270
     - 1.47
     - 1.42
     - 0.81, 0.22
   * - lvt 0.84/0.35
     - 0.84
     - 1.2
     - 0.42/0.5
     - 272
     - 340
     - 340
     - 1.51
     - 1.44
     - 0.82, 0.32
   * - lvt 0.84/0.35
     - 0.84
     - 1.0
     - 0.42/1.0
     - 259
     - 352
     - 340
     - 1.71
     - 1.53
     - 0.77, 0.82
   * - **lvt 0.84/0.35**
     - **0.84**
     - **1.0**
     - **0.42/0.5**
     - **235**
     - **310**
     - **297**
     - **1.49**
     - **1.43**
     - **0.85, 0.01**
   * - lvt 0.84/0.35
     - 1.0
     - 1.2
     - 0.42/0.5
     - 239
     - 316
     - 303
     - 1.50
     - 1.44
     - 0.84, 0.05

With a standard P2 no point writes a 1 at ss and still reads above 210 mV at
sf. Shortening P2 to 0.15 or making it wider moves QB by only a few tens of
millivolts. A pfet_01v8_lvt of L 0.35 is the only P2 that opens a window, which
is the second remedy that the design review names. A longer lvt P2 is weaker
than a standard one at L 0.18 and closes the window again. N1 of the
nfet_01v8 at L 0.15 gives the largest drop of current between a read (gate at
VDD) and a write (gate near 1 V) of the NMOS we tried. Longer N1 and the lvt
flavour both lose.

Chosen sizes
------------

* P1, pfet_01v8 0.42/0.25. It only holds a 1, and L 0.25 leaks about a tenth of
  L 0.18.
* N1, nfet_01v8 1.0/0.15. Wider reads better but writes worse (row 10 against
  the chosen row).
* P2, pfet_01v8_lvt 0.84/0.35. It lets QB fall to about 0.9 V in the collapse.
  The wider device also raises the trip of the QB inverter, which the read at sf
  needs.
* N2, nfet_01v8_lvt 0.42/0.5. Longer reads better but the flip slows (row 11).
* N3, nfet_01v8_lvt 0.84/0.15, the smallest that writes every sample at ss.

The summed W times L is 0.885 um2. The iso-area ``bitcell6t`` uses pfet_01v8
pull-ups of 0.42/0.3, nfet_01v8 pull-downs of 1.34/0.15 and nfet_01v8 access
devices of 0.64/0.18 (0.884 um2).

Mismatch results
----------------

Read margin, ``signoff sim signoff/seastore.toml rsnm --corner C --samples 30``
on the schematic, and the same seeds run by hand at the other corners:

.. list-table:: rsnm, 30 samples (mV)
   :header-rows: 1

   * - corner
     - mean
     - sigma
     - mean - 3 sigma
     - lowest sample
   * - fs, 85 C (sign-off run)
     - 312.3
     - 17.4
     - 260.1
     - 279.0
   * - tt, 27 C (sign-off run)
     - 300.0
     - 17.3
     - 248.1
     - 266.9
   * - ss, -40 C
     - 295.1
     - 17.1
     - 243.8
     - 262.3
   * - ff, -40 C
     - 305.7
     - 17.2
     - 254.2
     - 272.8
   * - sf, -40 C
     - 237.4
     - 16.5
     - 188.0
     - 205.6

The mean is above 210 mV and mean minus 3 sigma above 150 mV at every corner.
The Q = 1 lobe is at least 438 mV. The iso-area 6T reads 400 mV at tt, 396 mV at
fs and 339 mV at sf (nominal, ``rsnm6t``), so at these sizes the 5T does not
beat the 6T. The write of a 1 needs the strong lvt N3 and lvt P2, and both cost
the 5T its read advantage.

Write probe, seeds 1 to 30 at each corner: every sample writes and holds both
values. The slowest write of a 1 is 1.54 ns at ss, 1.50 ns at sf, 1.42 ns at
fs, 1.40 ns at tt and 1.37 ns at ff. A write of 0 takes at most 0.08 ns. The
write of a 1 waits for VDDC to return, as the architecture's section "Write
sequence" expects.

The margin of the write is thin. Over seeds 1 to 130 at ss and at fs with
-40 C, one sample in each set of 130 does not flip before VDDC returns 1.2 ns
after the wordline. The failing sample at ss has an N2 threshold about 3 sigma
high. When VDDC returns 1.6 ns after the wordline, all 130 samples write at
both corners, and the slowest takes 1.91 ns. We therefore ask the collapse pulse
to end no sooner than 1.6 ns after the wordline reaches 50% at ss.

We measured the write headroom as Q, 0.35 ns after the wordline reaches 50%,
minus the threshold of N2 at its bias at that moment. Over 130 samples it is
0.057 V mean with a sigma of 0.035 V at ss, and 0.085 V mean with a sigma of
0.040 V at fs with -40 C. The 0.1 V budget of the architecture is not met by
this measure, and the writes still complete because N2 pulls QB down near
threshold while P2 is off. The fast-NMOS corner sf has 0.37 V.

Standby leakage
---------------

Per cell at ff, 85 C and 1.98 V, with the wordline low and the bitline and VDDC
at VDD:

.. list-table:: Cell leakage (pA)
   :header-rows: 1

   * - stored value
     - P1
     - N1
     - P2 (lvt)
     - N2 (lvt)
     - N3 (lvt)
   * - Q = 0
     - 39
     - on
     - on
     - 20
     - 332
   * - Q = 1
     - on
     - 47
     - 396,000
     - on
     - 2

A cell holding 0 leaks about 0.39 nA, and 256 of them 0.1 uA. A cell holding 1
leaks about 0.4 uA through P2, so 256 cells holding 1 leak about 100 uA, far
above the 0.5 uA budget and the 1 uA stretch limit. The pfet_01v8_lvt is very
leaky at short length in these models (0.37 uA at 0.42/0.35, 29 nA at 0.42/0.5,
2.4 nA at 0.42/1.0, against 47 pA for a pfet_01v8 of 0.42/0.25). The chosen cell
therefore meets the read and write rows but cannot meet the standby budget. A
standard P2 keeps the leakage in budget but leaves no write window at ss with
this assist, so the choice between the two needs a change to the assist itself,
for instance a way to pull QB lower during the collapse.
