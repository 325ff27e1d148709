.. ============================================================================
.. flow.rst                     slice_ctrl through the OpenROAD flow
.. ============================================================================

======================
lladrv logic flow
======================

1. Design
=========

slice_ctrl (rtl/slice_ctrl.sv) holds the line timer, the byte input, the DAC
register, the decoders, the calibration state machine and the trim
registers of the slice. It runs from vddl on sky130_fd_sc_hd and has two
clocks: clk at 5 MHz, and clk_late, which is clk delayed by the
clock_delay cell. Codes change on clk_late, and each sample pulse or mux
control is the AND of a clk register and a clk_late copy, so that it rises
on clk_late and falls on clk. The block is taken alone from RTL to a
routed and filled GDS by the stock OpenROAD-flow-scripts flow in $FLOW_HOME
on the platform sky130hd. The slice_ctrl_cosim wrapper at the end of the
file serves the analog benches only and is not synthesised.

``make flow`` runs flow/flow.sh, and the flow bench of signoff/slice.toml
runs the same script. Every output of the flow goes to build/flow, and
nothing of $FLOW_HOME is changed or copied into the project. The script
reads the flow's own reports after the final stage and prints the figures
of Table 1. A flow step that fails, a missing or unreadable report and a
figure that cannot be parsed all end the script with a non-zero exit.

.. list-table:: Table 1. Figures of flow/flow.sh
   :header-rows: 1
   :widths: 18 42 26 14

   * - Figure
     - Meaning
     - Read from
     - Row
   * - setup_slack_ns
     - worst setup or recovery slack over every path group and both corners
     - 6_finish.rpt, report_checks -path_delay max
     - flow_setup_slack, at least 0
   * - hold_slack_ns
     - worst hold or removal slack over every path group and both corners
     - 6_finish.rpt, report_checks -path_delay min
     - flow_hold_slack, at least 0
   * - violations
     - detailed-routing DRC entries, nets that break the antenna rule, and
       KLayout DRC markers, added up
     - 5_route_drc.rpt, the last antenna check of 5_2_route.log, 6_drc.lyrdb
     - flow_violations, at most 0

The readers are in flow/reports.py and are tested by tests/flow/test_reports.py
in ``make test``. Before the slacks are taken, the final SDC (6_final.sdc)
must still hold the derates of 0.95 early and 1.05 late, the power section of
6_finish.rpt must name exactly the corners slow and fast, and the report's
own worst setup slack must agree with its paths.

2. Flow settings
================

flow/config.mk gives the flow the settings of Table 2. Those not listed keep
the platform's defaults.

.. list-table:: Table 2. Settings of flow/config.mk and flow/flow.sh
   :header-rows: 1
   :widths: 32 28 40

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - SystemVerilog through Yosys' built-in read_slang, top slice_ctrl
   * - ABC_AREA, ABC_CLOCK_PERIOD_IN_PS
     - 1, 200000
     - area mapping, since the tight paths are a register and one gate, and
       the flow would read the SDC's 200 ns period as 200 ps
   * - CORNERS
     - slow fast
     - every stage repairs and reports at both corners
   * - SLOW_LIB_FILES
     - sky130_fd_sc_hd__ss_100C_1v60.lib
     - from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
   * - FAST_LIB_FILES
     - sky130_fd_sc_hd__ff_n40C_1v95.lib
     - from the same folder
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold repair aims above zero
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 40 %, 0.45
     - a core of 132.5 x 130.6 um with room for routing
   * - CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT
     - 2, 1
     - pin access and detailed routing converge faster
   * - PRE_DETAIL_PLACE_TCL, PRE_CTS_TCL, PRE_GLOBAL_ROUTE_TCL
     - flow/padding.tcl
     - one free site on each side of conb_1 before every legalisation (npc.2)
   * - NUM_CORES
     - 2 (FLOW_THREADS)
     - the machine is shared
   * - KLAYOUT_DRC_FILE
     - run-time copy of the platform's deck with threads(1)
     - the platform's deck asks for four threads
   * - LD_PRELOAD
     - libjemalloc.so.2
     - pin access runs 1.8 times as fast

The traps that sign-off lists for a stock flow were applied where they bear on
this block. The flow repairs at both corners with a hold margin, and the tie
cell (conb_1, which holds the synchroniser's input high) is padded. Port
budgets are not counted from the mean clock arrival at the registers,
because the slice sees clk and clk_late at the block's pins, so every port
delay of Section 3 counts from a pin and includes the tree. The flow's own
repair after the clock tree therefore runs as it stands, and the SDC is not
read again after it. The block has no generated clocks, macros, SRAMs, scan
or clock gates, so the remaining traps do not apply.

3. Constraints
==============

flow/slice_ctrl.sdc holds the constraints, which name ports only. Table 3
gives the clocks.

.. list-table:: Table 3. Clocks
   :header-rows: 1
   :widths: 14 14 18 54

   * - Clock
     - Period
     - Rising edge
     - Reason
   * - clk
     - 200 ns
     - 0
     - the 5 MHz slice clock
   * - clk_late
     - 200 ns
     - 2.5 ns
     - the least offset of clock_delay over corners, which binds the setup
       of every clk to clk_late path

clock_delay is three clkdlybuf4s50_1 cells, each loaded by an 8 x 8 um
cap_mim_m3_1, and a clkbuf_1. flow/clock_delay.tcl times the chain from the
kit's Liberty with the MIM lumped on each tap, and gives the delays of
Table 4. The plan gives 3 to 10 ns, so the least offset is taken as 2.5 ns,
below the 2.65 ns of the fast corner with the MIM low. The chain has not been
simulated at the transistor level for this table.

.. list-table:: Table 4. clk to clk_late from Liberty (flow/clock_delay.tcl)
   :header-rows: 1
   :widths: 30 20 25 25

   * - Liberty corner
     - Load a tap
     - Early (ns)
     - Late (ns)
   * - ss_100C_1v60
     - 130 fF
     - 7.41
     - 7.90
   * - tt_025C_1v80
     - 130 fF
     - 4.22
     - 4.57
   * - ff_n40C_1v95
     - 130 fF
     - 2.84
     - 3.02
   * - ff_n40C_1v95
     - 116 fF
     - 2.65
     - 2.82

The ports carry the delays of Table 5, each counted from the pin of its
clock. A delay in the form "within X" is a -max output delay of the period
less X.

.. list-table:: Table 5. Port constraints
   :header-rows: 1
   :widths: 22 30 48

   * - Port
     - Constraint
     - Reason
   * - stb, din, din_valid
     - input 80 to 120 ns after clk, buf_2 drive
     - the panel controller changes them on the falling edge of clk, as the
       slice testbench does, with 20 ns either way for its driver and wire
   * - cmp
     - input 1 to 100 ns after clk, buf_2 drive
     - cmp follows cmp_clk through a level shifter and the comparator's
       latch, and the comparator has half a clock to decide
   * - rst_n
     - at most 10 ns to every register, no hold check
     - asserted asynchronously and released through the two-register
       synchroniser
   * - ctl[28:19]
     - within 3.0 ns of clk, and from 0.5 ns to within 10 ns of clk_late
     - the sample pulses and mux controls
   * - ctl[18:0]
     - from 0.5 ns to within 10 ns of clk_late
     - msb_sel, lsb_sel and interp
   * - ctl[59:29]
     - within 10 ns of clk
     - cmp_clk, cmp_en, cmp_az, cmp_sel and the trims
   * - cal_done
     - within 100 ns of clk
     - read by the panel controller half a clock later
   * - every output
     - 50 fF
     - a level-shifter input of about 5 fF and up to 300 um of wire

The window on ctl keeps CX and CY apart and the bus still while a switch
is closed. A pulse that falls on clk has settled 3.0 ns after the clk pin,
and nothing that moves on clk_late changes before 0.5 ns after the clk_late
pin, which is at least 2.5 ns after the clk pin. This holds for any pair of
corners, so the slow logic is never compared with the offset of the fast
corner alone (design note 8.1). Each edge of an AND pulse is held to the
budget of its own clock, by a false path from the other clock through
ctl[28:19]. No clock uncertainty is set, because jitter of the 5 MHz clock
only shortens full-period paths, which have over 190 ns to spare. Every cell
and net delay is derated by 0.95 early and 1.05 late.

4. Results
==========

Table 6 gives the figures of one run of ``make flow`` on the sources of this
revision. The timing comes from the routed layout with the flow's own
OpenRCX parasitics, at both Liberty corners.

.. list-table:: Table 6. Figures of the routed slice_ctrl
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Where
   * - Cells after synthesis
     - 796 (7,073 um2)
     - synth_stat.txt
   * - Cells after routing, less taps and fill
     - 902, of which 165 registers, 88 repair buffers and 40 clock-tree cells
     - 6_report.json
   * - Cell area with taps, utilisation of the core
     - 8,801 um2, 51 %
     - 6_report.log
   * - Die
     - 135.0 x 135.0 um
     - 6_final.def
   * - setup_slack_ns
     - 0.15 (ctl[26], ss_100C_1v60)
     - 6_finish.rpt
   * - hold_slack_ns
     - 0.17 (ctl[21], ff_n40C_1v95)
     - 6_finish.rpt
   * - Worst clk to clk_late setup slack
     - 0.19 (msb_sel[5], ss_100C_1v60)
     - 6_finish.rpt
   * - Routing, antenna and DRC violations
     - 0, 0 and 0
     - 5_route_drc.rpt, 5_2_route.log, 6_drc.lyrdb
   * - CPU time, user and system
     - 372 s (6.2 min)
     - flow/flow.sh
   * - Wall time, two threads
     - 296 s
     - flow/flow.sh

The CPU time depends on the load of the machine, which other flows and
simulations shared. The flow bench run by ``signoff sim signoff/slice.toml
flow`` gave the same figures in 359 s of CPU time and 280 s of wall time.
Two runs with a slightly narrower output window (0.3 to 2.8 ns) took 324 s of
CPU time on two threads (258 s of wall time), and 285 s on one thread
without the DRC. Detailed routing (pin access and four
passes) takes about 40 % of the CPU time, synthesis and global routing about
10 % each, and the KLayout DRC 30 s.

The platform's KLayout deck checks li1, the metal layers, their contacts
and vias, and the manufacturing grid. Its front-end rules are switched off (FEOL = false in
the deck), so npc.2 beside conb_1 is not checked by this flow, and only the
padding of Table 2 guards it.

The routed block, drawn by ``make flow-png`` from the flow's GDS with
layout/render.py, is shown below.

.. image:: slice_ctrl_layout.png
   :width: 50 %
