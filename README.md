# seastore

seastore is a 256-bit single-port SRAM macro, 16 words of 16 bits, on SKY130. It serves as the
operand scratchpad beside a small accelerator's datapath. Its bit cell is a 6T with one access
device removed (an asymmetric 5T). The pull-down on the accessed side takes the freed area and
the far-side pull-down is long and weak, which skews the butterfly curve toward read stability.
Writing a 1 through the lone NMOS access device is then hard, so the selected row's cell supply
(VDDC), which is also the cells' n-well, is pulled toward VDDL (0.8 V) during a write. The
technique follows "Asymmetric Sizing in a 45nm 5T SRAM to Improve Read Stability over 6T"
(Nalam and Calhoun), sections II.A and II.B.

Every analog block is a hand-written SPICE subcircuit in `cells/`. The column (16 cells with
their precharge, write driver and sense) is drawn in Magic by `layout/column.tcl` from the kit's
device generators, and every macro bench simulates its extracted netlist. The control sequencer
is SystemVerilog in `rtl/`, and runs inside the whole-macro benches through ngspice's d_cosim
with Verilator.

```
 CLK  WE  A[3:0]  DIN[15:0]
  |    |    |        |
 +v----v----v--------v---+
 | seq (SystemVerilog)   |  flops at CLK rise, phase enables
 +-+------+--------+-----+
   |      | AQ     | DQ
 +-v--+ +-v------+ |
 |ctrl|>| rowdec | |          WL[15:0]  WSEL[15:0]
 +-+--+ +-+----+-+ |               |         |
   |      |    +-------> rowsw, rowwell x16 --> VDDC[15:0]
   |  +---v--------------------v--------v--+
   +->| column x16: 16 bitcell5t on one BL, |
      | precharge, wrdriver, sense          |
      +-----------------+-------------------+
                        | SO[15:0]
                 doutlatch x16 --> DOUT[15:0], 20 fF each
```

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock; precharge while low, access while high; must start low |
| WE | in | 1 writes, 0 reads; captured at CLK rise |
| A[3:0] | in | word address, captured at CLK rise |
| DIN[15:0] | in | write data, captured at CLK rise |
| DOUT[15:0] | out | read data, changes once a read and holds through writes |
| VDD, VSS | supply | 1.62 to 1.98 V |
| VDDL | supply | write-assist rail, 0.8 V |

At 100 MHz, with CLK high for 5 ns, a read returns the word on DOUT within the high phase. With
a shorter high phase DOUT is valid one access time after CLK rises, which can be after CLK
falls, and it holds until the next read. A write of a whole word collapses that row's VDDC
toward VDDL, opens the wordline, and restores VDDC before the wordline falls.

## Results

Every figure below is from CI on a clean clone of commit 9ab8839 (`bash .ci/run`, 2026-12-25,
rc 0), each row's worst over its corners and samples as the sign-off reports it, with the corner
and sample that gave it. Devices are nominal unless samples are named. Every macro bench
simulates the extracted column; the blocks around it (ctrl, the replica, rowdec, rowsw, rowwell,
doutlatch and, on the read slice, the 15 schematic columns) are schematics with estimated wire
loads, and the leakage bench runs the routed sequencer as the kit's transistors. The limits are
the specification's. Rows not met are listed in `signoff/pending`, and `doc/datasheet.rst` has
the macro's figures and plots.

| row | figure | limit | worst in CI | where |
|---|---|---|---|---|
| read_access | CLK to DOUT at ss, 1.62 V | at most 3.5 ns | 3.0685 ns (3.0058 ns at -40 C) | ss, 85 C, read bench |
| read_access_margin (project) | the same | at most 3.0 ns | missed, three attempts in the design notes | ss, 85 C |
| rsnm | mean - 3 sigma of 30 samples | at least 150 mV | 163.76 mV | sf, rsnm bench, schematic cell |
| write_assist | WL to 90% / 10% of VDDC, slowest of the row's 16 cells, all 16 columns extracted | at most 3 ns | 2.5626 ns (every cell of 150 runs writes both values; 2.4915 ns at ss, sample 24) | sf, sample 29, write bench |
| pattern, function_tt | pattern errors | 0 | 0 at all five corners | pattern bench |
| power | mean power, no credit for a sinking rail | at most 400 uW | 398.09 uW | tt, power bench |
| power_margin (project) | the same | at most 320 uW | missed, three attempts in the design notes | tt |
| read_access_bound (project) | read access at ss, both temperatures | at most 3.10 ns | 3.0685 ns | ss, 85 C |
| model_access | model's read access against the transistors' | at most 10% | 0.57% | fs (0.30% tt, 0.24% ss, 0.30% ff, 0.03% sf), model bench |
| leakage (stretch), standby_margin (project) | standby, worse of all ones and all zeros, sequencer included | at most 1 uA | 0.4951 uA | ff, 85 C, leakage bench |
| standby_state (project) | cells and sequencer outputs off their standby state | 0 | 0 | ff, 85 C |
| pattern_150mhz (stretch) | pattern errors at ss, 6.667 ns clock | 0 | 0 (met; the model's typed ss limits still refuse this clock) | ss |
| logic_bench | failed checks of seq_bench | 0 | 0 | seq_bench, Icarus |
| logic_reset | unknown sequencer outputs | 0 | 0 | seq_reset, Icarus |
| logic_setup, logic_hold, logic_route, bridge_margin | routed sequencer | as locked | 0.03 ns, 0.029 ns, 0, 0.03 ns | seq_flow |
| vddl_headroom (project) | highest writing VDDL | at least 0.85 V | 0.84 V (not met, out of reach) | ss, model bench |
| read_advantage (project) | mean rsnm of the 5T less the iso-area 6T's | at least 0 | -231.76 mV (not met, out of reach) | tt, 30 samples, schematic cells |
| well_forward_bias (project) | storage node above its collapsed well | at most 0.5 V | 0.4272 V | ff, sample 28, write bench |
| read_slice, read_rd_late (project) | DOUT bits wrong | 0 | 0 in 62 runs | read slice at ss (30 samples, both temperatures) and ff |
| len_margin (project) | LEN after the slowest SO | at least 0.1 ns | 0.1493 ns | ss, -40 C, sample 9, read slice |
| len_margin_ff, len_margin_ff_spread (project) | the same at ff, 1.98 V, -40 C, nominal | at least 0.1 and 0.116 ns | 0.1179 ns | ff, read slice |
| write_high_margin, write_period_margin (project) | typed write high phase and period less each sample's need | at least 0 | 0.051 ns, 0.0668 ns | ff sample 12 and fs sample 18, write bench |
| read_high_margin, read_low_margin (project) | typed read high phase and low phase less each sample's need | at least 0 | 0.1268 ns, 0.7469 ns | ss, 85 C sample 20 and -40 C sample 17, read slice |
| read_high_margin_ff, read_low_margin_ff (project) | the same at ff, nominal | at least 0 | 0.1782 ns, 0.8053 ns | ff, read slice |
| column: drc, lvs, column_read | DRC errors, LVS, WL to SO | 0, match, at most 0.5 ns | 0, match, met | signoff/column.toml, SIGNOFF PASS |

The 5T does not read better than the iso-area 6T here. Every 5T that writes a 1 with VDDL at
0.8 V reads at most about 335 mV at tt, while the 6T of the same gate area reads 534.9 mV on
average over 30 samples (`doc/sizing.rst`, `doc/datasheet.rst`). The drawn column is 3.15 by
94.9 um (299.0 um2), with a bit cell of 3.15 by 4.69 um. LEN is timed by a replica bitline whose
pull-down is the cell's width weakened by length and whose cell holds it low for the rest of the
read, and the senses draw from a supply that is cut outside reads (`doc/design_notes.rst`). The
crossings run (`make crossings`, 2026-12-25) was rerun on this circuit and every case worked. The model's clock limits
are typed per corner in `model/clock_limits.txt`. CI took 2,847 s and 305.5 core-minutes on
8 cores, over the 200 core-minutes that a 2-core machine allows (`signoff/pending`).

## Use

The project needs the sign-off command `signoff`, installed on this kind of machine. Only its
last line SIGNOFF PASS means signed off. `signoff/seastore.toml` ends SIGNOFF OPEN, with
every miss in `signoff/pending`.

On a fresh machine of this kind (ngspice, Verilator, Icarus, Magic and the SKY130 kit installed
under `$PDK_ROOT`):

```
make           # the sequencer library for d_cosim, its routed netlist as kit cells and the column's GDS under build/
make pattern   # writes and reads the pattern at tt
make test      # installs pytest if it is missing, then runs the tests in tests/
make seq-bench # the self-checking bench around the model, in Icarus
make seq-flow  # the sequencer through the stock OpenROAD flow, timed at the slow and fast corners
signoff sim signoff/seastore.toml model --corner ss   # the model bench at one corner
make datasheet-plots datasheet-table   # the datasheet's plots and its 5T and 6T read margins
make crossings # the short benches at the crossings of the ranges, outside CI
make power-account  # the power bench at tt with every net saved, split into floor and overhead by block, outside CI
make layout-png  # doc/column_layout.png from the GDS, with KLayout's Python ($PYTHON_EXE)
python3 sizing/point.py n1w=1.1   # one point of the bit cell sizing sweep
```

`bash .ci/run` is what CI runs: it builds everything, runs the tests and `signoff run` on each
configuration in `signoff/`, then prints `signoff/pending`.

![The drawn column on its side, with the periphery enlarged below](doc/column_layout.png)

## Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file; `seastore.sp` is the top level and holds instances only |
| `layout/` | `column.tcl`, the column drawn in Magic, and scripts for its well strip and PNG |
| `sizing/` | the bit cell sizing sweep: its configuration, probes and `point.py` |
| `rtl/` | the sequencer `seq` and its d_cosim wrapper `seq_cosim` |
| `model/` | `seastore.sv`, the timed real-number model of the macro |
| `flow/` | `seq_flow.sh` with the sequencer's `config.mk`, SDC and timing scripts for the stock flow |
| `benches/` | ngspice decks with the sign-off's bench names, their measurements in `benches/measure/` (tested on stand-in decks in `tests/cases/`), `harness.sp` around the whole macro, `seqio.sp` for the sequencer in d_cosim, the model bench `model.py` with its block decks in `benches/model/`, the power account `power_account.py` with its analysis deck, and the Icarus benches `seq_reset.sv`, `seq_bench.sv` and `model_read.sv` |
| `mk/` | make fragments for the sequencer, its flow and bench, the layout, the datasheet, the crossings run and the power account |
| `signoff/` | the macro's and the column's configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts, the sequencer and the model, and the planted faults |
| `doc/` | datasheet, design notes, sizing window, design review, the flow and the model bench, plots and their scripts in `doc/plots/` |
