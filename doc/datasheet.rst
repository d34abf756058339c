seastore datasheet
==================

seastore is a 256-bit single-port SRAM macro, 16 words of 16 bits, on SKY130, for an
accelerator's operand scratchpad. Its bit cell is an asymmetric 5T: a 6T with one access device
removed and a wide pull-down on the accessed side. A write collapses the selected row's cell
supply (VDDC, also the cells' n-well) toward the VDDL rail so that the lone access device can
write a 1. A read precharges while CLK is low. At 100 MHz (CLK high for 5 ns) DOUT is valid
within the high phase. With a shorter high phase DOUT is valid one access time after CLK rises,
which can be after CLK falls, and it holds until the next read.

Every figure below names the run that made it and says whether it comes from the model, the
schematic or the extracted column. The timing, write-assist, power and standby figures are
from CI on a clean clone of commit 9ab8839 (2026-12-25), each row's worst over its corners and
samples, with nominal devices unless a sample count is given. Every macro bench simulates the
drawn column's extracted netlist, with the blocks around it as schematics with estimated wire
loads.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - CLK
     - in
     - clock; precharge while low, access while high; must start low at power-up
   * - WE
     - in
     - 1 writes, 0 reads; captured at CLK rise
   * - A[3:0]
     - in
     - word address, captured at CLK rise
   * - DIN[15:0]
     - in
     - write data, captured at CLK rise
   * - DOUT[15:0]
     - out
     - read data; changes at most once a read and holds through writes; 20 fF each; the
       output latch keeps its state through the pin, so DOUT must not be driven from outside
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VDDL
     - supply
     - write-assist rail, 0.8 V; sinks current while a collapsed row discharges into it

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - value
   * - VDD
     - 1.62 to 1.98 V
   * - VDDL
     - 0.8 V, at most the highest writing VDDL below
   * - temperature
     - -40 to 85 C
   * - clock
     - 100 MHz (10 ns, 5 ns high); CLK low at power-up
   * - DOUT load
     - 20 fF a pin

Timing
------

.. list-table::
   :header-rows: 1

   * - parameter
     - value
     - run
   * - read access, CLK rise to DOUT (50%), ss, 1.62 V
     - 3.0058 ns at -40 C, 3.0685 ns at 85 C (limit 3.5 ns)
     - read bench at ss, nominal, extracted column
   * - read access at the other corners
     - not run on this timing outside CI
     - 
   * - write, WL rise to the storage node at 90% (1) or 10% (0) of VDDC, slowest of the
       row's 16 cells
     - 2.5626 ns, sample 29 of 30 at sf, the worst of five corners (limit 3 ns; 2.4915 ns at ss,
       sample 24); every cell of the 150 runs writes both values
     - write bench, 30 samples at each corner, row slice of 16 extracted columns
   * - shortest write high phase, read high phase, low phase and period that the model
       accepts (typed per corner in ``model/clock_limits.txt``)
     - tt: 2.35, 2.30, 1.1 and 6.05 ns; ss: 4.15, 2.30, 1.3 and 8.20 ns; ff: 1.95, 1.80, 1.1
       and 5.85 ns; sf: 3.30, 2.30, 1.3 and 8.05 ns; fs: 3.05, 2.30, 1.3 and 7.00 ns
     - each above the slowest of 30 samples of the write bench (write high phase, period) at
       five corners and of the read slice (read high phase, low phase) at ss, and for the read
       high phase at ff, held by CI's phase margin rows
   * - setup of A, WE, DIN to CLK rise
     - 0.796 ns (A 0.780, WE 0.764, DIN 0.796)
     - seq_flow, routed sequencer, slow and fast corners, 5% derate
   * - hold of A, WE, DIN after CLK rise
     - -0.133 ns (A -0.135, WE -0.134, DIN -0.133; negative: the input may change
       before CLK rises)
     - seq_flow, as above

The sequencer's delays inside the macro are its routed slow-corner delays at every corner
(0.35 ns for the phase enables, 0.8 ns for the address and data, 1.5 and 0.45 ns for the write
and read enables rising and falling), which is pessimistic at the faster corners.

Write assist
------------

The highest VDDL at which the row slice writes a 1 and a 0 within 3 ns of the wordline and holds
both, with CLK high for 5 ns, on a 10 mV grid (model bench, nominal devices, extracted column):

.. list-table::
   :header-rows: 1

   * - corner
     - highest writing VDDL
     - run
   * - tt
     - 1.10 V
     - model bench at tt, CI of commit 9ab8839
   * - ss
     - 0.84 V
     - model bench at ss, CI of commit 9ab8839
   * - ff
     - 1.27 V
     - model bench at ff, CI of commit 9ab8839
   * - sf
     - 0.94 V
     - model bench at sf, CI of commit 9ab8839
   * - fs
     - 0.92 V
     - model bench at fs, CI of commit 9ab8839

Every corner is on the current timing.

The 0.8 V rail writes at every corner. The project asks for 50 mV to spare (0.85 V), which ss
misses; the design notes record the attempts.

Power and standby
-----------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - power, writes and reads alternating at 100 MHz, every DIN and DOUT bit toggling, tt,
       1.8 V, 27 C, sequencer excluded, no credit for VDDL sinking
     - 398.09 uW (limit 400 uW)
     - power bench at tt, extracted column
   * - energy of a write, every DIN bit toggling, tt, 1.8 V, 27 C, from one CLK rise to the next
     - 4.25 pJ
     - power bench at tt, extracted column
   * - energy of a read, every DOUT bit toggling, tt
     - 3.70 pJ
     - power bench at tt, extracted column
   * - energy of a write of the word already held, DIN unchanged, tt
     - 4.22 pJ
     - power bench at tt, extracted column
   * - energy of a read, DOUT unchanged, tt
     - 2.78 pJ
     - power bench at tt, extracted column
   * - standby, CLK stopped low, worse of all ones and all zeros, ff, 85 C
     - 0.495 uA (stretch limit 1 uA, met), the routed sequencer included as the kit's
       transistors (17 nA of it)
     - leakage bench at ff, 85 C, extracted column

Each energy is both supplies' charge from one CLK rise to the next, averaged over the bench's
writes and reads. A write and a read together take the power figure times two cycles (7.96 pJ
for 398.1 uW). A read that changes every DOUT bit costs 0.92 pJ more than one that changes none.
The 16 pins of 20 fF charged to 1.8 V alone take 1.04 pJ, so a read that keeps its data still
moves some charge inside the latches. Writing a word that is already held saves
little, since the bitlines, drivers and timing lines move as for any write.

Area
----

The drawn column (16 cells with their precharge, write driver and sense) is 3.15 by 94.9 um,
299.0 um2, from its GDS, and the bit cell 3.15 by 4.69 um. The macro is not drawn. We estimate
it at about 13,400 um2: 16 columns side by side (50.4 by 94.9 um, 4,780 um2), the periphery of
976 devices (ctrl, the replica, rowdec, 16 rowsw, 16 doutlatch, counted from their netlists) at
twice the column's 3.15 um2 a device for the wiring of unarrayed logic (about 6,140 um2), and
the routed sequencer's 50 by 50 um core (2,500 um2, 733 um2 of it cells). This is an estimate,
not a layout.

Stability and start-up
----------------------

The macro has no feedback amplifier and no self-biased block, so no stability or start-up figure
applies. The sense is a static inverter, and the latch and the cell regenerate but have no bias.
Cells and latches power up in any state, so a word must be written before it is read, and CLK
must start low.

Model
-----

``model/seastore.sv`` is a timed real-number SystemVerilog model of the macro for chip
simulation, with the macro's pins (VDD and VDDL as real). It holds the sequencer's RTL and
models the array by the access equation max(CLK to LEN, CLK to WL plus WL to SO) plus LEN or SO
to DOUT. It also carries the shortest write and read high phases, low phase and period at
which the transistors still work, typed per corner in ``model/clock_limits.txt``, and spoils a
cycle that breaks one: a read leaves DOUT unknown and a write leaves its word unknown. A write
lands only when VDDL is at most the highest writing VDDL. The model reads its parameters from a
file given by ``+params=FILE``, which the model bench writes under ``build/model/`` for each
corner, and the clock limits from the table given by ``+limits=FILE``. The limits of the write
are held by the write bench's 30 samples at every corner, those of the read by the read slice's
30 samples at ss (both temperatures), its nominal run at ff in CI and 30 samples at ff for the
read high phase (signoff sim, 2026-12-25), and the model bench checks each
corner's nominal needs against them. tt, sf and fs take the read limits of ss. Its read access
agrees with the whole-macro read within 0.30% at tt, 0.24% at ss, 0.30% at ff, 0.03% at sf and
0.57% at fs (model bench in CI of commit 9ab8839, nominal, extracted column). At 150 MHz the
model reads every bit of the read bench's stimulus as unknown at ss, since its typed period
there (8.20 ns) covers the slowest of 30 write samples, while the pattern at 150 MHz passes at
ss on nominal transistors (CI of the same commit).

Read margin against the 6T
--------------------------

The table gives the read static noise margin of the 5T cell and of the 6T of the same gate
area (``bitcell6t``), both schematic cells with estimated wire loads, from the rsnm bench. The
wordline is on, the bitlines are at VDD, and the 5T's VDDC is at VDD. Each corner runs 30
mismatch samples with the sign-off's fixed seeds, and each sample holds both cells in the same
run. Sigma is the sample standard deviation of the 30 samples. The corners are tt (1.8 V,
27 C), ss (1.62 V, -40 C), ff (1.98 V, -40 C), sf (1.62 V, -40 C) and fs (1.62 V, 85 C).

.. list-table:: Read margin in mV, 30 samples a corner, schematic cells
   :header-rows: 1

   * - corner
     - samples
     - 5T mean (mV)
     - 5T mean - 3 sigma (mV)
     - 6T mean (mV)
     - 6T mean - 3 sigma (mV)
   * - tt
     - 30
     - 303.2
     - 259.6
     - 534.9
     - 515.6
   * - ss
     - 30
     - 242.3
     - 199.7
     - 521.8
     - 503.4
   * - ff
     - 30
     - 313.3
     - 270.2
     - 574.7
     - 555.7
   * - sf
     - 30
     - 203.8
     - 163.8
     - 458.3
     - 436.9
   * - fs
     - 30
     - 316.4
     - 272.1
     - 516.5
     - 497.6

We made the table on 2026-12-25 from ``signoff sim signoff/seastore.toml rsnm --corner
tt,ss,ff,sf,fs --samples 30``, the runs that ``make datasheet-table`` makes, reading each
sample's log with ``doc/plots/rsnm_table.py``, on this cell (N3 at 1.2/0.25) and its iso-area 6T.
The specification asks for at least 150 mV of mean minus 3 sigma from the 5T, and its worst
corner, sf, gives 163.8 mV. The 5T's mean is 200 to 280 mV below the 6T's at every corner, so the 5T has no read advantage at these sizes. "Bit cell sizing
window", section "The read advantage is out of reach", explains why: every 5T that writes a 1
at ss and fs, -40 C, with VDDC collapsed to 0.8 V reads at most about 335 mV at tt.

Plots
-----

``make datasheet-plots`` remakes the three waveform plots. Each runs its bench once through
``signoff sim`` with nominal devices, then reruns the deck that the run left, with ``wrdata``
added, on one thread in ``build/plots``. A plot stops with an error when its own reading of the
waves disagrees with the figure that the bench printed. Every macro bench simulates the
extracted column, and the rsnm bench the schematic cells.

The three plots below were remade on this circuit on 2026-12-25 (``make datasheet-plots``).

.. figure:: butterfly.png

   Read butterfly curves of the 5T and the iso-area 6T at tt (1.8 V, 27 C), nominal devices,
   schematic cells, from the rsnm bench (``signoff sim signoff/seastore.toml rsnm --corner tt
   --samples 0``). Each lobe holds its largest square, and the solid one, the smaller, is the
   read margin.

.. figure:: read_access.png

   A read of row 12 (all ones) and then of row 3 (all zeros) at ss, 1.62 V and -40 C, nominal
   devices, on the whole macro with the extracted column, from the read bench (``signoff sim
   signoff/seastore.toml read --corner ss --at temp=-40 --samples 0``). The arrows run from
   CLK to the slowest DOUT bit at half of VDD, the access time that the bench reports. The
   bitline and SO belong to the slowest falling bit.

.. figure:: write_assist.png

   A write of 1 and then of 0 into row 5 at ss, 1.62 V and -40 C, nominal devices, from the
   write bench (``signoff sim signoff/seastore.toml write --corner ss --samples 0``), a row
   slice of 16 extracted columns, column 0's cell shown. CLP collapses VDDC5 toward VDDL before
   the wordline rises, and VDDC5 is restored before the wordline falls.

.. figure:: column_layout.png

   The drawn column on its side, with the periphery enlarged below, from its GDS (``make
   layout-png``).
