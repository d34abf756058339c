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

A read returns the word on DOUT within the high phase of the clock. A write of a whole word
collapses that row's VDDC toward VDDL, opens the wordline, and restores VDDC before the
wordline falls.

## Results

The figures below are from one `signoff run signoff/seastore.toml` on this commit's circuits
(CI's run), on the schematic with estimated wire loads, since nothing is drawn yet. The limits
are the specification's. Rows not met, and parts not built, are listed in `signoff/pending`.

| row | figure | limit | result | where |
|---|---|---|---|---|
| function_tt | pattern errors at tt, of 1,024 bits checked | 0 | 0, no DOUT glitch | pattern, tt, schematic |
| pattern | pattern errors at every corner | 0 | 0 at all five corners; highest unselected wordline 17 mV | pattern, five corners, schematic |
| write_assist | write_ns, every one of 30 samples | at most 3 ns | 2.71 ns worst (ss), 1.20 ns (ff); every sample held both values | write, five corners, 30 samples each, schematic |
| rsnm | rsnm_mv, mean - 3 sigma of 30 samples | at least 150 mV | 188 mV worst (sf) | rsnm, five corners, schematic |
| read_access | access_ns at ss, 1.62 V | at most 3.5 ns | 2.97 ns (-40 C), 2.92 ns (85 C) | read, ss, schematic (the row asks for the extracted column) |
| power | power_uw at tt | at most 400 uW | 392.8 uW | power, tt, schematic |
| leakage (stretch) | standby_ua at ff, 85 C | at most 1 uA | 14.3 uA | leakage, ff, schematic |
| pattern_150mhz (stretch) | pattern errors at ss, 6.667 ns clock | 0 | 0 | pattern, ss, schematic |
| logic_reset | unknown sequencer outputs | 0 | 0 | seq_reset, Icarus |
| read_hold (project row) | DOUT changes in a 10 us read of 1 | 0 | 0 | read_hold, ff and 85 C, schematic |
| model_access, logic_bench, logic_setup, logic_hold, logic_route | | | not built | |

Each bench also ran at tt (`signoff sim signoff/seastore.toml BENCH --corner tt`). There the read
bench gives 2.37 to 2.40 ns, with LEN opening 0.23 ns after the slowest sense output, and the
leakage bench 1.96 uA at 85 C. Power meets its limit by only 7 uW.

An earlier run gave 2 pattern errors at every corner. They came from the bench itself, whose
stimulus wrote 0 in place of the walking one of word 15 because ngspice's `==` compares floating
values exactly (see the design notes).

The pattern bench took 34 to 39 minutes on one thread at each corner (37.9 minutes at tt), with
six such runs side by side on 8 cores. That is over its 20-minute budget. CI took 3,283 s in all
(55 minutes), against the 30-minute aim. The read margin of the iso-area 6T
is 400 mV at tt (rsnm6t), above the 5T's 300 mV, so at these sizes the 5T does not yet show its
read advantage. See `doc/design_notes.rst`.

## Use

The project needs the sign-off command `signoff`, installed on this kind of machine. Only its
last line SIGNOFF PASS means signed off. Today's run ends SIGNOFF OPEN, with every miss in
`signoff/pending`.

Two commands set up and run everything on a fresh machine of this kind (ngspice, Verilator,
Icarus and the SKY130 kit installed under `$PDK_ROOT`):

```
make pattern   # builds the sequencer library, then writes and reads the pattern at tt
make test      # installs pytest if it is missing, then runs the tests in tests/
```

`bash .ci/run` is what CI runs: it builds everything, runs the tests and `signoff run` on each
configuration in `signoff/`, then prints `signoff/pending`.

## Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file; `seastore.sp` is the top level and holds instances only |
| `rtl/` | the sequencer `seq` and its d_cosim wrapper `seq_cosim` |
| `benches/` | ngspice decks with the sign-off's bench names, `harness.sp` around the whole macro, `seqio.sp` for the sequencer in d_cosim |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | tests of the sequencer and the planted faults |
| `doc/` | design notes, sizing window, design review |
