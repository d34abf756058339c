The sequencer's flow
====================

``make seq-flow`` (``flow/seq_flow.sh``) takes ``rtl/seq.sv`` through the kit's stock OpenROAD
flow in ``$FLOW_HOME`` for sky130hd, with our ``flow/seq/config.mk`` and
``flow/seq/constraint.sdc``. It runs from scratch in ``build/seq_flow`` on one thread, times the
routed block in OpenSTA at the slow and the fast corner in separate sessions, checks antennas
and the delay cell in OpenROAD, and prints the figures as ``name = number`` lines
(``flow/seq_figures.py``, tested by ``tests/test_seq_flow.py``). The sign-off runs it as the
command bench ``seq_flow``. Any failed step, missing report or unread line ends it with a
non-zero status.

Corners and constraints
-----------------------

The flow repairs both corners at once (``CORNERS = slow fast``). The slow corner is the kit's
``ss_n40C_1v60`` Liberty, the macro's ss corner (1.62 V, -40 C) at the nearest voltage. At
1.60 V the cold library is the slower one for these cells, and the flops' clock-to-Q is about
0.05 ns longer than in ``ss_100C_1v60``. The fast corner is ``ff_n40C_1v95``. Parasitics are
the flow's own OpenRCX extraction with the platform's single rules file, so no corner has
its own RC.

.. list-table::
   :header-rows: 1

   * - constraint
     - value
   * - clock on CLK
     - 10 ns, 0.1 ns edge at the pin as in the benches
   * - WE, A, DIN
     - input delay 2.0 ns for setup and 0.3 ns for hold, 0.15 ns edges
   * - loads
     - 2.5 fF on PRE_I, WLEN_I, WR_I, RD_I (buf_4 input), 1.8 fF on AQ and DQ (buf_2 input)
   * - PRE_I, WLEN_I
     - required 0.35 ns after the CLK edge that moves them
   * - AQ, DQ
     - required 0.8 ns after CLK rises
   * - WR_I, RD_I
     - required 1.5 ns after CLK rises when rising, 0.45 ns after CLK falls when falling
   * - derate
     - 0.95 early, 1.05 late, on cells and nets

The inputs change 0.3 ns after CLK rises in every bench, which sets the hold side. For setup
we give the driving logic 2 ns, the stock flow's fifth of the period. The required times are
the constants that the d_cosim bridges in ``benches/seqio.sp`` carry. For hold, an output need
only not move before its CLK edge (minimum output delay 0). Two exceptions remove falls that cannot reach WR_I and RD_I. The
late clock falls about 1 ns after CLK has already closed both gates, and the WE flop changes
while the late clock still holds both enables low. A data check asks the WE flop to settle at
each gate before the late clock rises there, which is what the delay cell is for.

Departures from the stock flow
------------------------------

* The delay cell ``clock_delay`` is kept from timing repair with ``set_dont_touch``, because the
  resizer sees a buffer in it. Global connection skips a kept cell, so the hook frees it while
  the power grid is built.
* We build no clock tree. The CLK pin drives 21 flops and five gates, and each tree level would
  add its delay to every output's time after CLK. The first run with the stock tree gave
  2.36 ns from CLK to WR_I rising.
* Only the inputs get port buffers. The output cells sit right after the gates and flops.
* Setup and hold repair stop 0.1 ns above zero (``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``).

The block needs no tie cell, so the kit's padding for conb_1 (npc.2) is not set. The route
check fails if one appears.

Figures
-------

From ``signoff sim signoff/seastore.toml seq_flow --corner tt``. The script took 74 s on one
thread, 42 s of it in the flow's logged steps. The routed block holds 47 cells on 733 um2 of a 50 by 50 um core.

.. list-table::
   :header-rows: 1

   * - figure
     - result
   * - setup_slack_ns (worst of slow and fast)
     - 0.03
   * - hold_slack_ns
     - 0.029
   * - violations (DRC markers and antenna nets)
     - 0
   * - drv_violations (slew, capacitance, fanout; the worse corner)
     - 0
   * - pre_wlen_ns, CLK to PRE_I and WLEN_I, slow
     - 0.276 (bridge 0.35)
   * - aq_dq_ns, CLK to AQ and DQ, slow
     - 0.747 (bridge 0.8)
   * - wr_rd_rise_ns, CLK rising to WR_I and RD_I rising, slow
     - 1.442 (bridge 1.5)
   * - wr_rd_fall_ns, CLK falling to WR_I and RD_I falling, slow
     - 0.42 (bridge 0.45)
   * - bridge_margin_ns
     - 0.03
   * - setup_a_ns, hold_a_ns
     - 0.78, -0.135
   * - setup_we_ns, hold_we_ns
     - 0.764, -0.134
   * - setup_din_ns, hold_din_ns
     - 0.796, -0.133

The delays are the slow corner's with the late derate, at the inputs of the output cells. The
pin setup and hold times count from CLK at the pin and are the worse of the two corners. A
negative hold time means that the input may already change before CLK rises. The WE flop
settles 0.258 ns before the late clock at the slow corner and 0.151 ns at the fast.

The first run of the flow, with the bridges at 0.6 ns for AQ and DQ and 1.2 and 0.35 ns for
WR_I and RD_I, missed setup by 0.254 ns. The delay cell alone takes about 1.06 ns at the slow
corner and an and3 another 0.3 to 0.4 ns, while a flop's clock-to-Q into 1.8 fF is about
0.7 ns, and larger gates only load the delay cell more. The bridges now carry the routed delays
rounded up (0.8, 1.5 and 0.45 ns), and the macro's benches were rerun with them.

The routed block at transistor level
------------------------------------

``make seq``, which ``make all`` runs, also takes the sequencer through the same stock flow up
to routing, in its own folder ``build/seq/route``, so it never waits for the seq_flow bench or
touches its folder. OpenROAD writes the routed netlist, and ``flow/seq_netlist.py`` turns it
into the subcircuit ``seq`` in ``build/seq/seq_route.sp``. Each instance takes its pins in the
order of the kit's own cell netlist (``sky130_fd_sc_hd.spice`` under ``$PDK_ROOT``), VPWR and
VPB go to VDDS, and VGND and VNB to VSS. Fill and tap cells hold no devices and are left out.
The kit's cells are never copied: the sign-off supplies them from the kit by name.

We take the routed netlist rather than Yosys's, because it is what the hard macro holds. The
flow buffers every input with a clkdlybuf4s15_1 in hold repair, and those 21 cells hold 168
of the block's 756 devices. On 2026-12-24 ``make seq`` took 61 s of CPU on one thread
(50 s user, 10 s system) and gave 47 cells, as in the seq_flow run above:

.. list-table::
   :header-rows: 1

   * - cell
     - count
     - role
   * - dfxtp_2, dfxtp_1
     - 20, 1
     - AQ and DQ flops, the WE flop
   * - clkdlybuf4s15_1
     - 21
     - input buffers
   * - inv_1, buf_6
     - 1, 1
     - PRE_I and WLEN_I from CLK
   * - and3_1, and3b_1
     - 1, 1
     - WR_I and RD_I
   * - dlygate4sd3_1
     - 1
     - the late clock

``benches/seqcells.sp`` puts ``seq`` and the output cells of ``benches/seqout.sp`` together
behind the ports of ``seqio``, and ``benches/harness_cells.sp`` drives it from the same
sources as ``benches/harness.sp``. Only the leakage bench uses it so far. The other
whole-macro benches keep the d_cosim sequencer. The routed block carries no wire capacitance
of its own in this netlist.
