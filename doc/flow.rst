=====================================
Sequencer place and route
=====================================

The wake-up sequencer (rtl/seq.sv) is synthesised by flow/synth.tcl into
26 sky130_fd_sc_hd cells and then taken through the stock
OpenROAD-flow-scripts flow on the sky130hd platform with
``make flow``. The flow runs floorplan, placement, clock tree synthesis,
global and detailed routing, fill and the final report, with extraction
by OpenRCX, in build/flow on one thread. Its settings are in
flow/config.mk and its constraints in flow/seq.sdc.

``make all`` runs the flow whenever the netlist or these files change,
and the sign-off bench flow then reads the reports of that run. This
should add about 80 s to ``make check``, an estimate from the flow's own
run time, because a whole ``make check`` was not run with the flow in it.

1 Constraints
=============

The clock is 10 MHz. The inputs en and rst_n are asynchronous to clk and
their release is synchronised inside, so they keep a setup and recovery
budget but no hold or removal check. The constraints are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - clk period
     - 100 ns
   * - Input delay of en and rst_n
     - 0 to 20 ns
   * - Output delay of bias_en, run and ready
     - 0 to 20 ns
   * - Input driver
     - sky130_fd_sc_hd__buf_2
   * - Output load
     - 10 fF
   * - Timing derate, early and late, on cells and nets
     - 5%
   * - Hold and setup repair margin
     - 0.1 ns

2 Corners
=========

The flow repairs and times two corners at once, from the kit's Liberty
views in the table below. The kit has no view at the specification's
extremes, so the nearest common ones are used. The slow view is at
1.60 V against the specification's 1.62 V, and the fast view at 1.95 V
against 1.98 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty view
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95

3 Results
=========

The figures below come from ``signoff sim signoff/borquad.toml flow``
(bench flow, which runs ``make flow`` and reads its reports with
benches/flow.tcl). The same figures came from a fresh clone with an
empty HOME. The whole flow took about 80 s on one core. Slack is the worst
after routing, with extracted parasitics and the 5% derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Row
     - Limit
   * - setup_slack_ns
     - 77.8645
     - 79.2835
     - seq_setup
     - at least 0
   * - hold_slack_ns
     - 0.6720
     - 0.2027
     - seq_hold
     - at least 0
   * - drc_violations
     - 0
     -
     - seq_route
     - at most 0

The worst setup path is the output budget of bias_en, and the worst hold
path runs from the first synchroniser stage to bias_en. Detailed routing
ended with no violation after three iterations, and the router's antenna
check found none.

4 Limits of the run
===================

The flow's GDS was not checked by the kit's DRC deck or by LVS, and it
is not used in the macro. Synthesis maps two gates to
sky130_fd_sc_hd__lpflow_isobufsrc_1, which the platform lists among the
cells that its own synthesis avoids. The flow keeps them as they are.
