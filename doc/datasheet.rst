seastore datasheet
==================

Figures and plots of the seastore macro. Each names the run that made it and says whether it
simulated schematic cells or the extracted column.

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
     - 303.6
     - 256.6
     - 520.1
     - 497.8
   * - ss
     - 30
     - 261.7
     - 215.7
     - 505.0
     - 484.2
   * - ff
     - 30
     - 310.1
     - 263.7
     - 558.4
     - 536.5
   * - sf
     - 30
     - 204.2
     - 161.0
     - 442.0
     - 419.5
   * - fs
     - 30
     - 316.9
     - 269.5
     - 503.8
     - 482.0

We made the table on 2026-12-23 with ``make datasheet-table``, which runs ``signoff sim
signoff/seastore.toml rsnm --corner tt,ss,ff,sf,fs -j 2`` and reads each sample's log with
``doc/plots/rsnm_table.py``. The specification asks for at least 150 mV of mean minus 3 sigma
from the 5T, and its worst corner, sf, gives 161.0 mV. The 5T's mean is 187 to 248 mV below
the 6T's at every corner, so the 5T has no read advantage at these sizes. "Bit cell sizing
window", section "The read advantage is out of reach", explains why: every 5T that writes a 1
at ss and fs, -40 C, with VDDC collapsed to 0.8 V reads at most about 335 mV at tt.

Plots
-----

``make datasheet-plots`` remakes the three waveform plots. Each runs its bench once through
``signoff sim`` with nominal devices, then reruns the deck that the run left, with ``wrdata``
added, on one thread in ``build/plots``. A plot stops with an error when its own reading of the
waves disagrees with the figure that the bench printed. Every macro bench simulates the
extracted column, and the rsnm bench the schematic cells.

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
   slice with the extracted column. CLP collapses VDDC5 toward VDDL before the wordline rises,
   and VDDC5 is restored before the wordline falls.

.. figure:: column_layout.png

   The drawn column on its side, with the periphery enlarged below, from its GDS (``make
   layout-png``).
