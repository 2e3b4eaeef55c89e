Logic flow
==========

hamix_cal (rtl/hamix_cal.sv) is taken from SystemVerilog to a routed layout by the stock OpenROAD flow scripts (ORFS) on the sky130hd platform. The project adds the design's configuration (flow/config.mk), its constraints (flow/constraint.sdc) and flow/run.sh, which runs the flow, times the routed design in sessions of its own and prints the figures that the flow bench judges.

Design
------

Yosys reads the SystemVerilog through its built-in slang front end (ORFS's SYNTH_HDL_FRONTEND = slang). The floorplan is sized from the cell area at 40% core utilisation, which gives a die of 63.5 um by 63.5 um, and placement aims at a density of 0.55. The flow repairs timing at two corners (CORNERS = slow fast) with a hold margin of 0.1 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - Liberty
     - reason
   * - slow
     - sky130_fd_sc_hd__ss_n40C_1v60
     - the slowest file in the kit, because at 1.60 V the cells are slower at -40 C than at 100 C, and under the supply's 1.62 V minimum
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - the fastest file in the kit, 30 mV under the supply's 1.98 V maximum, which the kit does not characterise

The clock tree builder is limited to clkbuf_2 and clkbuf_4. The tree has 29 sinks (28 flops and the comparator clock gate), and the logic's power when calibrated is mostly its clock. The comparator clock leaves the kit's latch clock gate sky130_fd_sc_hd__dlclkp_1, which rtl/hamix_cal.sv instantiates under the SYNTHESIS define. ORFS's slang front end sets that define, and the final netlist holds one dlclkp_1 and no other latch. OpenSTA times the gate's GATE pin against its clock pin from the cell's own setup and hold arcs, so the SDC needs no check of its own there.

flow/run.sh takes a work folder, which is $SIGNOFF_DIR under signoff and build/flow under ``make flow``, and runs ``make -C $FLOW_HOME`` with WORK_HOME in that folder, so nothing is written under $FLOW_HOME. It removes the design's results of an earlier run first. The routed design (6_final.odb) and its parasitics (6_final.spef, OpenRCX with the platform's rules) are then timed in one openroad session for each corner (flow/timing.tcl), with only that corner's Liberty loaded. Four more sessions (flow/power.tcl) report the area and the power with the typical Liberty (tt, 25 C, 1.80 V), with each timing corner's, and with ff at 100 C and 1.95 V (HOT_LIB_FILES in flow/config.mk), the hottest file in the kit, because leakage rises steeply with temperature. Each session reads the committed SDC again. flow/reports.py reads the session logs, the detailed router's log and the final netlist, and prints the figures.

The script ends with a non-zero exit, and prints no figure, on a failed flow step or session, a report that cannot be read, any line that check_setup prints (unconstrained endpoints, missing clocks, loops and the like), any slew, capacitance or fanout violator, any antenna violation on a net or pin, or a comparator clock that does not leave exactly one dlclkp in the final netlist. Each timing session prints its check_setup findings between two marker lines, the three violator counts, and the counts of OpenROAD's antenna check, so that a check that printed nothing is told apart from one that found nothing.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - setup_slack_ns
     - worst setup, recovery, maximum delay and clock gating slack, the worse of the slow and fast corners
   * - hold_slack_ns
     - worst hold and clock gating slack, the worse of the slow and fast corners
   * - setup_slack_slow_ns, setup_slack_fast_ns, hold_slack_slow_ns, hold_slack_fast_ns
     - the same at each corner
   * - route_violations
     - the detailed router's final count of violations
   * - cell_area_um2
     - standard-cell area with tap cells, without fill
   * - power_uw
     - logic power at tt during calibration, clock at 4 MHz, every data input at 0.1 transitions per clock period (OpenSTA's default), propagated through the logic
   * - power_calibrated_uw
     - logic power at tt with the clock left running at 4 MHz and every data input held
   * - leakage_nw
     - the leakage part of that power at tt, the logic's power with CLK stopped
   * - power_calibrated_slow_uw, power_calibrated_fast_uw, power_calibrated_hot_uw, leakage_slow_nw, leakage_fast_nw, leakage_hot_nw
     - the same with the slow, fast and hot Liberty files

Constraints
-----------

CLK may run from 3.2 to 4 MHz with each phase at least 125 ns (the calibration logic page, section Clock). The clock is defined at the shortest period and phases of that range, 250 ns with a 125 ns high phase, and every check spans one period or one phase, so the slower clocks of the range have more slack. Every figure is timed with a derate of 0.95 on early and 1.05 on late delays, on cells and nets, and with propagated clocks.

.. list-table::
   :header-rows: 1

   * - constraint
     - value
     - reason
   * - clk period and waveform
     - 250 ns, high for the first 125 ns
     - the shortest period and phases of the clock's range
   * - clock uncertainty
     - 0.25 ns setup, 0.1 ns hold
     - jitter of the clock source, and the skew of the tree after extraction
   * - compare input delay
     - 125 ns minimum, 155 ns maximum after the rising edge
     - The comparator's SR latch changes only while compare_clock is high, which begins half a period after the rising edge. compare_clock may lag the falling edge by 5 ns, and the latch has decided at most 25 ns later (the project row comp_decision).
   * - trim and swap output delay
     - 120 ns maximum, -25 ns minimum, from the falling edge
     - The DAC and the swap gates settle while clk is high, before the comparator evaluates at the falling edge. The logic gets 5 ns of the 125 ns, which leaves 4.6 time constants of the IF at slow_cold (a half-scale step settles to 0.5 mV, under half a step). The outputs hold until the decision, 25 ns after the falling edge.
   * - cal_done and cal_sat output delay
     - 125 ns maximum, 0 minimum
     - slow status, read through the controller's own synchroniser
   * - compare_clock
     - at most 5 ns from clk
     - compare_clock leaves the latch clock gate, and its delay counts against the decision
   * - cal_en and ifa_en
     - at most 10 ns to the first flop, no hold check
     - asynchronous inputs, each into a two-flop synchroniser, which keeps nearly the whole period to resolve
   * - rst_n
     - at most 10 ns to every flop's reset pin including recovery and to the clock gate's clock input, no removal check
     - The release is asynchronous. With cal_en low every flop's next state equals its reset state, and with cal_en high only the synchroniser's first flop differs, so a release near a clock edge is safe. At the clock gate the release closes a latch that holds a low enable, so compare_clock stays low. The bound keeps the reset's spread short.
   * - clk driver
     - buf_4
     - clock source of the chip
   * - rst_n, cal_en and ifa_en drivers
     - buf_2
     - controller logic
   * - compare driver
     - inv_1
     - the nearest library inverter to the comparator's output inverter (W 0.84 um and 0.42 um)
   * - trim, swap and compare_clock loads
     - 5 fF
     - one minimum inverter of the trim DAC or the comparator (about 1.5 fF) and its line
   * - cal_done and cal_sat loads
     - 10 fF
     - the line to the controller

The gate's clock input is ~clk AND rst_n, so that its latch is open through a reset (the calibration logic page, section Reset and the comparator clock gate). rst_n therefore reaches the clock network at that gate, where OpenSTA ends its path at an internal endpoint under the 10 ns bound.

Results
-------

From ``signoff sim signoff/hamix.toml flow``, which runs flow/run.sh once (the bench has no corners and its rows are listed at tt) and took 3.5 min of CPU. The run found no check_setup line, no slew, capacitance or fanout violator and no antenna violation at either corner, and the final netlist holds one sky130_fd_sc_hd__dlclkp_1.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - worst
   * - setup slack
     - 1.865 ns
     - 3.904 ns
     - 1.865 ns
   * - hold slack
     - 0.644 ns
     - 0.126 ns
     - 0.126 ns
   * - route violations
     -
     -
     - 0

The worst setup path at both corners is the trim[5] output against its 5 ns budget, and the worst hold path is the mode synchroniser, mode_meta to mode_sync. The other checks below are from the same timing sessions.

.. list-table::
   :header-rows: 1

   * - check
     - slow
     - fast
   * - clock gate enable at the dlclkp, setup
     - 121.3 ns
     - 123.7 ns
   * - clock gate enable at the dlclkp, hold
     - 126.9 ns
     - 125.5 ns
   * - compare_clock delay from clk, against 5 ns
     - 1.593 ns
     - 0.497 ns
   * - rst_n to the reset pins and the clock gate, with recovery, against 10 ns
     - 9.126 ns
     - 9.683 ns

The gate's latch closes at the falling edge of clk and opens at the rising edge, so its hold check lies half a period from the enable's launch, where the plain gate of the first release needed a hold check at the launch edge itself. The cell area is 1784 um^2 with the tap cells.

.. list-table::
   :header-rows: 1

   * - power, clock at 4 MHz
     - tt, 25 C, 1.80 V
     - slow, -40 C, 1.60 V
     - fast, -40 C, 1.95 V
     - hot, ff, 100 C, 1.95 V
   * - during calibration, data inputs at 0.1 transitions per clock period
     - 22.5 uW
     - 17.0 uW
     - 26.0 uW
     - 30.0 uW
   * - calibrated, clock running, data held
     - 8.42 uW
     - 6.40 uW
     - 9.81 uW
     - 12.6 uW
   * - leakage, the power with CLK stopped
     - 0.80 nW
     - 0.15 nW
     - 1.44 nW
     - 2.20 uW

The logic is co-simulated in the benches and draws no supply current there, so the supply power row covers the transistors only. With the clock left running after calibration the logic adds 8.42 uW at tt, and with the clock stopped only its leakage, which is 2750 times the typical figure at the hot file. The calibrated power at tt is 1.83 uW above the 6.59 uW of the first release, because the tree now also clocks the four flops of the mode input (24 flops before, 28 now). The activity during calibration is OpenSTA's default and was not taken from a simulation.
