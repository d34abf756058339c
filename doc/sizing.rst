Bit cell sizing window
======================

This page records how the sizes of ``bitcell5t`` and of the reference ``bitcell6t`` were
found, now that the 5T cell's n-well sits on its row supply VDDC. Every figure is from the
schematic cells with estimated wire loads, and names the run that made it.

How the sweep runs
------------------

The sweep has its own configuration, ``sizing/sizing.toml``, with copies of the two cells whose
sizes are parameters (``sizing/bitcell5t.sp`` and ``sizing/bitcell6t.sp``) and the macro's own
``rowsw`` and ``rowwell``. ``python3 sizing/point.py NAME=VALUE ...`` writes the sizes of one
point from ``sizing/sizes.sp`` with the given changes and runs the benches through
``signoff sim``. Its corners are tt; ss, fs and sf at 1.62 V and -40 C (``ss_cold``,
``fs_cold``, ``sf_cold``); and ff at 1.98 V and 85 C (``ff_hot``). ``--samples 30`` adds
mismatch. A run below is named by the sizes it changes, for example ``point.py n1w=1.1``.

.. list-table:: Benches of the sweep
   :header-rows: 1

   * - bench
     - circuit
     - figures
   * - ``sizing/write_probe.sp``
     - a row of 16 cells on one wordline, each bitline driven through 1 kOhm into 30 fF, the
       row's ``rowsw`` and ``rowwell``. VDDC collapses 1.2 ns before the wordline rises and
       stays down 3 ns, so the flip is timed on its own. Writes 0, 1 and 0
     - ``flip_ns``, wordline 50% to Q crossing QB in the write of 1 (1000 if the cell does not
       hold every value); ``headroom_v``, Q 0.35 ns after the wordline less N2's threshold
   * - ``benches/rsnm.sp`` (the sign-off bench)
     - the 5T and the 6T, each as two half cells forced along 45-degree lines
     - ``rsnm_mv``, ``rsnm6t_mv``, ``advantage_mv``
   * - ``sizing/leak_probe.sp``
     - one cell holding 1 and one holding 0, wordline low, bitline and VDDC at VDD
     - ``one_na``, ``zero_na`` (per cell)
   * - ``sizing/write6t_probe.sp``
     - the 6T writing 1, 0 and 1 with no assist, wordline on for 3 ns, bitlines through 1 kOhm
     - ``flip6t_ns``

The read bench was checked against an independent search of the largest square on the plain
curves when it was first written. With equal inverters and no access device both lobes read
702 mV by either method, and weakening one side moved the matching lobe by the same amount in
both (within 1 mV).

Why the well on VDDC matters
----------------------------

With the cell's PMOS well on VDD, P2 turned off once QB fell to its body-affected threshold, and
QB stopped near 1.07 V at ss and -40 C. With the well on VDDC, P2 has no body effect and QB
follows VDDC down to about 0.8 V before the wordline rises (0.80 V on the row-slice write bench
at ss, 1.4 ns after CLP). N1 then has only VDDC as gate drive, and a standard P2 writes. The
lvt P2 of the first cut is gone, and so is most of its leakage.

The iso-area 6T
---------------

The reference 6T has the 5T's total gate area and its device flavours. The sweep below ran at
0.884 um2 of W times L. With the longer access device (below) both cells have 1.053 um2.
It must write at ss and -40 C without assist. With a minimum pull-up it writes easily, so the
area goes to the pull-down. Nominal figures (``point.py --benches write6t_probe,rsnm``):

.. list-table:: 6T points, all at 0.884 um2
   :header-rows: 1

   * - pull-up
     - pull-down
     - access
     - write ss -40 C (ns)
     - rsnm tt (mV)
     - rsnm sf -40 C (mV)
   * - 0.42/0.3
     - 1.34/0.15
     - 0.64/0.18
     - 0.06
     - 400.5
     - 339.4
   * - 0.42/0.3
     - 1.69/0.15
     - 0.42/0.15
     - 0.09
     - 474.3
     - 399.9
   * - 0.42/0.15
     - 2.11/0.15
     - 0.42/0.15
     - 0.11
     - 517.3
     - 440.5
   * - **0.42/0.15**
     - **2.02/0.15**
     - **0.42/0.18**
     - **0.12**
     - **527.6**
     - **449.0**
   * - 0.42/0.15
     - 1.97/0.15
     - 0.42/0.20
     - 0.11
     - 525.4
     - 447.2
   * - 0.42/0.15
     - lvt 2.02/0.15
     - 0.42/0.18
     - 0.12
     - 470.3
     - 401.0

An lvt pull-down lowers the trip of each inverter and reads worse. The first cut's 6T (first
row) was far from the best one. Over 30 samples the chosen 6T writes every sample within
0.16 ns at ss and fs, -40 C, and reads 496 to 535 mV at tt (sigma 8 mV) and 418 mV at mean
minus 3 sigma at sf, -40 C (``point.py --samples 30 --benches write6t_probe,rsnm``).

The 5T with N1 taking the area
------------------------------

The first attempt let N1 take all the area that the other four devices leave, as the
asymmetric sizing suggests. P1 was 0.42/0.25, P2 had L 0.15, N3 L 0.15. Each row is
``point.py`` with those sizes, nominal.

.. list-table:: N1 takes the area left (0.884 um2), nominal
   :header-rows: 1

   * - P2 W
     - N2 L
     - N3 W
     - N1 W
     - flip ss (ns)
     - flip fs (ns)
     - rsnm tt (mV)
     - rsnm sf (mV)
   * - 0.84
     - 0.15
     - 0.84
     - 3.09
     - fails
     - fails
     - 500.9
     - 379.9
   * - 1.5
     - 0.15
     - 0.84
     - 2.43
     - fails
     - fails
     - 480.3
     - 357.2
   * - 1.5
     - 0.35
     - 0.84
     - 1.87
     - fails
     - fails
     - 442.4
     - 322.5
   * - 1.5
     - 0.35
     - 1.0
     - 1.71
     - 2.69
     - 2.29
     - 385.3
     - 274.8
   * - 2.0
     - 0.35
     - 0.84
     - 1.37
     - 1.63
     - 1.78
     - 385.3
     - 268.7
   * - 1.5
     - 0.35
     - 1.2
     - 1.51
     - 0.91
     - 0.84
     - 310.3
     - 209.8
   * - 2.0
     - 0.35
     - 1.0
     - 1.21
     - 0.73
     - 0.84
     - 317.1
     - 207.9

Of 36 points (P2 W 0.84 to 2.0, N2 L 0.15 to 0.35, N3 W 0.84 to 1.2) only the eight with N1
at 1.5 um or less wrote a 1 at ss, and none of those read above 386 mV at tt. Every point that
read like the 6T had an N1 of 2 um or more and failed to write. A longer N1 (L 0.18 to 0.35 at
the same area) read worse at the same write time.

One size at a time
------------------

The second attempt fixed N1 and spent the area on P2 and N2, and the third swept each size
alone around the chosen point (P1 0.64/0.18, N1 1.05/0.15, P2 1.5/0.18, N2 lvt 0.42/0.5,
N3 lvt 0.84/0.15, 0.879 um2). Nominal figures, ``point.py`` with the one change shown;
leakage is per cell at ff, 1.98 V and 85 C.

.. list-table:: One size at a time, nominal
   :header-rows: 1

   * - change
     - um2
     - flip ss (ns)
     - flip fs (ns)
     - headroom ss (V)
     - rsnm tt (mV)
     - rsnm sf (mV)
     - leak, 1 (nA)
     - leak, 0 (nA)
   * - none (chosen)
     - 0.879
     - 0.82
     - 0.75
     - 0.027
     - 302.1
     - 202.9
     - 1.57
     - 1.24
   * - N1 W 0.95
     - 0.864
     - 0.67
     - 0.60
     - 0.053
     - 277.6
     - 181.1
     - 1.57
     - 1.24
   * - N1 W 1.0
     - 0.871
     - 0.75
     - 0.66
     - 0.040
     - 289.8
     - 192.2
     - 1.57
     - 1.24
   * - N1 W 1.1
     - 0.886
     - 0.96
     - 0.83
     - 0.012
     - 313.6
     - 213.1
     - 1.58
     - 1.24
   * - N1 W 1.2
     - 0.901
     - 1.29
     - 1.08
     - -0.014
     - 335.0
     - 231.7
     - 1.58
     - 1.24
   * - N1 W 1.45
     - 0.939
     - 2.96
     - 2.14
     - -0.065
     - 380.2
     - 270.4
     - 1.60
     - 1.24
   * - N3 W 0.64
     - 0.849
     - 1.47
     - 1.19
     - -0.029
     - 364.1
     - 257.2
     - 1.46
     - 1.24
   * - N3 W 1.0
     - 0.903
     - 0.63
     - 0.59
     - 0.067
     - 262.3
     - 166.9
     - 1.67
     - 1.24
   * - P2 W 1.0
     - 0.789
     - 0.77
     - 0.59
     - 0.027
     - 284.3
     - 196.9
     - 1.83
     - 1.24
   * - P2 W 2.0
     - 0.969
     - 0.90
     - 0.93
     - 0.024
     - 314.2
     - 207.2
     - 1.53
     - 1.24
   * - P2 L 0.15
     - 0.834
     - 0.63
     - 0.61
     - 0.062
     - 320.1
     - 211.3
     - 74.4
     - 1.24
   * - P2 L 0.25
     - 0.984
     - 1.48
     - 1.25
     - -0.022
     - 276.0
     - 189.7
     - 0.39
     - 1.24
   * - N2 L 0.35
     - 0.816
     - 0.81
     - 0.78
     - -0.001
     - 291.0
     - 199.4
     - 1.57
     - 1.25
   * - N2 L 0.7
     - 0.963
     - 1.10
     - 0.87
     - 0.026
     - 314.6
     - 207.4
     - 1.57
     - 1.24
   * - P1 W 0.42
     - 0.839
     - 0.84
     - 0.76
     - 0.021
     - 302.1
     - 202.9
     - 1.57
     - 0.66
   * - P1 L 0.25
     - 0.923
     - 0.78
     - 0.71
     - 0.036
     - 302.1
     - 202.9
     - 1.57
     - 0.04

N1 sets the window. Each 0.05 um of N1 buys about 12 mV of read margin at tt and costs about
0.1 ns of flip at ss. N3 moves both the other way, faster. P2 at L 0.15 reads and writes a
little better than at L 0.18 but leaks 47 times more with the cell holding 1 (74 nA a cell,
19 uA for the array at ff and 85 C). P1 has no effect on the read margin, since it is off in the
lobe that limits it, and a wider P1 clamps a written 1 closer to the collapsed VDDC (below).

The flip over 30 samples decided N1 (``point.py --samples 30 --benches write_probe,rsnm
--corners ss_cold,fs_cold,sf_cold n1w=W``, with P1 0.42/0.18):

.. list-table:: Slowest flip of 30 samples and rsnm at sf, -40 C
   :header-rows: 1

   * - N1 W
     - slowest flip (ns), ss or fs at -40 C
     - rsnm sf, mean - 3 sigma (mV)
   * - 1.0
     - 1.33 (fs, sample 9)
     - 159.0
   * - 1.05
     - 1.57 (fs, sample 9)
     - 170.7
   * - 1.1
     - 1.82 (fs, sample 9)
     - 181.7
   * - 1.2
     - 2.59 (ss, sample 9), 5 of 60 samples past 2 ns
     - 201.9

N1 of 1.05 um leaves 21 mV above the rsnm limit at sf and lets CLP end about 1.6 ns after the
wordline at ss, which keeps the write of 1 near 2.5 ns on the row slice.

Chosen sizes
------------

.. list-table::
   :header-rows: 1

   * - device
     - flavour
     - W/L (um)
     - reason
   * - P1
     - pfet_01v8
     - 0.64/0.18
     - restores a written 1 once VDDC returns, and keeps Q within 0.5 V of the collapsed well
   * - N1
     - nfet_01v8
     - 1.05/0.15
     - the window between the read at sf and the flip at fs and ss, -40 C
   * - P2
     - pfet_01v8
     - 1.5/0.18
     - raises the QB inverter's trip; L 0.18 leaks a twentieth of L 0.15
   * - N2
     - nfet_01v8_lvt
     - 0.42/0.5
     - long and weak for the skew; shorter reads worse and writes no faster
   * - N3
     - nfet_01v8_lvt
     - 1.2/0.25
     - lifts Q above N2's threshold in the write; long for a lower threshold and large for less
       mismatch (below)

The summed W times L is 1.053 um2 against the 6T's 1.054 um2. The 6T is pfet_01v8 0.42/0.15,
nfet_01v8 2.59/0.15 and nfet_01v8 0.42/0.18 on each side.

The longer access device
------------------------

The sweep above ran with N3 at 0.84/0.15 and the 6T's pull-downs at 2.02 um, and
``point.py n3w=0.84 n3l=0.15 nw=2.02`` gives that point back. It judged schematic cells. On
the write bench's row of 16 extracted columns, 30 samples at ss, the drawn cell with that N3
lost the write of 1 in one to five samples, since mismatch in N3 and N2 left Q, lifted by N3 as a
follower, under N2's threshold (the design notes, "Failures met in the write margin work").
At L 0.25 the lvt device's threshold is 76 mV lower than at L 0.15 (0.641 against 0.717 V for
100 nA a square at ss, -40 C). N3 at 1.2/0.25 keeps about the old read strength (W/L 4.8
against 5.6), lifts Q higher in the write, and has 2.4 times the gate area, so its threshold
mismatch falls to about 0.65 of before. Over 30 samples (``signoff sim``, 2026-12-25, the
drawn cell):

.. list-table::
   :header-rows: 1

   * - N3 (N1)
     - rsnm at sf, mean - 3 sigma (mV)
     - write of 1 at ss, extracted row
   * - 0.84/0.15
     - 161.0
     - one sample of 30 never writes (five before the redraw)
   * - 1.0/0.18
     - 155.6
     - writes the weakest cell of 0.84/0.15, but over 30 samples one (sample 9) never writes
       (signoff sim, 2026-12-25)
   * - 1.2/0.25
     - 163.8
     - every sample writes, the slowest in 2.49 ns (sample 24)
   * - 1.2/0.25 (N1 1.26/0.18)
     - 184.4
     - the weakest cell takes 4.13 ns

The 6T's pull-downs grow to 2.59 um so that it keeps the 5T's gate area.

The read advantage is out of reach
----------------------------------

With N3 at 0.84/0.15 the 5T read 302 mV at tt and the iso-area 6T 528 mV (nominal). With N3
at 1.2/0.25 and the 6T at 2.59 um the means of 30 samples at tt are 303.2 and 534.9 mV. Three attempts
are recorded: N1 taking the freed area (36 points, above); N1 held at 1.0 or 1.2 um with the
area spent on P2 width (1.5 or 2.0 um at L 0.18), N2 length (0.35 or 0.5 um) and N3 width (0.84
or 1.0 um), 16 points whose best writing point read 347 mV at tt at 0.98 um2 (N1 1.2, P2 2.0,
flip 1.37 ns at ss, nominal); and each size alone around the chosen point (above). The frontier is the same in each. Every 5T that writes a 1 at ss and fs, -40 C,
reads at most about 335 mV at tt, because the write of a 1 is a ratio of N3 against N1 with
N1's gate at the collapsed VDDC (0.8 V). The 6T writes a 0 through its access device, which
needs no such ratio, so its area can go to a 2 um pull-down. With VDDL fixed at 0.8 V and no
wordline boost, the 5T's read margin is bounded by its write of 1, not by its area. The
project row ``read_advantage`` stays printed as unmet with this figure.
