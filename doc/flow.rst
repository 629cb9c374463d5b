Controller flow
===============

The controller (``rtl/controller.sv``) is synthesised, placed, given its clock trees and routed
on sky130hd by the stock OpenROAD flow scripts in ``$FLOW_HOME``. ``flow/flow.py`` runs the flow
with ``flow/config.mk`` and ``flow/constraint.sdc``, times the routed design and prints the
figures of the rows flow_violations, flow_setup_slack and flow_hold_slack. Each run starts afresh
in ``build/flow``, which is not committed, and uses at most two cores.

Synthesis reads the SystemVerilog through the read_slang frontend built into Yosys
(``SYNTH_HDL_FRONTEND = slang``). The kit's half-adder map is switched off, because it turns each
ring counter into a ripple chain that missed a 3 ns ring clock by 2.2 ns at the slow corner.

Constraints
-----------

.. list-table::
   :header-rows: 1

   * - Clock
     - Port
     - Period
     - Source
   * - clk
     - clk
     - 20 ns
     - bench clock, 50 MHz
   * - ring_n_clock
     - ring_n
     - 3.5 ns
     - ring_n, counted in its own domain
   * - ring_p_clock
     - ring_p
     - 3.5 ns
     - ring_p, counted in its own domain

The ring clocks are faster than the 5 ns of a ring at the ring count rows' limit of 200 counts in
the 1 us window, and faster than the 3.9 ns at which a counter saturates at 255. The three clocks
are asynchronous clock groups. The window reaches each ring domain through a two-stage
synchroniser, and the counts are read in the clk domain only after the window has closed and held
for four cycles. rst_n, above_low_boundary and above_high_boundary arrive 4 ns after clk, every
output is required 4 ns before the next edge and drives 5 fF, and every input is driven by a
sky130_fd_sc_hd__buf_2. Cell and net delays are derated by 5% (0.95 early, 1.05 late).

The flow is given two corners, and repairs setup and hold at both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v60
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95

The kit has no standard-cell view at 0 C. At 1.60 V the -40 C view is the slower of the two
temperatures, and at 1.95 V the -40 C view is the faster.

Figures
-------

``violations`` is the sum of three counts. The first is the detailed router's DRC report
(5_route_drc.rpt), whose entries must agree with the count in the router's log. The second is
OpenROAD's antenna check of the final layout. The third is the number of items in KLayout's DRC
of the final GDS (6_drc.lyrdb), run with the platform's deck on one thread. That deck checks the
metal and via layers only.

The slacks are taken by OpenSTA on the final database with the parasitics that OpenRCX extracted
from the routed layout (6_final.spef), in one scene for each corner. Each is the worst over every
path group, recovery and removal included. The script prints ``setup_slack`` and ``hold_slack``
twice each, for the slow and then the fast corner. It exits non-zero and prints no figure when a
flow step fails or a report is missing or cannot be read.

Results
-------

From ``make flow`` on the routed and extracted controller. A second run through
``signoff sim signoff/jarrah.toml flow`` gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Limit
   * - setup slack
     - 0.273 ns
     - 2.578 ns
     - at least 0
   * - hold slack
     - 0.684 ns
     - 0.204 ns
     - at least 0
   * - violations
     - 0
     -
     - 0

The worst setup path runs through the ring_p counter at the slow corner. Routing DRC, antenna and
KLayout DRC each counted 0. The flow's final report has no max slew, capacitance or fanout
violation. The design holds 49 flip-flops in 6,292 um² of cells on a 135 um square die. The last
run took 200 s wall and 264 s of CPU time. An earlier run with the same figures took 241 s and
329 s.

With 3 ns ring clocks, at 40% utilisation and no setup margin, the routed ring counters missed
setup at the slow corner by 0.27 ns (ring_n_clock) and 0.08 ns (ring_p_clock). Runs up to the
clock trees with a setup margin, free cell footprints, other repair moves, a denser core or
synthesis on the slow Liberty stayed 0.15 to 0.25 ns short in the flow's own report. Timing the
slow Liberty at the fastest ring's rate is pessimistic, because the rings slow down with the same
silicon and supply.

Both scenes use the one nominal extraction, so wire resistance and capacitance do not follow the
corner. Layout versus schematic is not run by this flow.
