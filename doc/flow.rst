Logic flow
==========

hamix_cal (rtl/hamix_cal.sv) is taken from SystemVerilog to a routed layout by the stock OpenROAD flow scripts (ORFS) on the sky130hd platform. The project adds the design's configuration (flow/config.mk), its constraints (flow/constraint.sdc) and flow/run.sh, which runs the flow, times the routed design in sessions of its own and prints the figures that the flow bench judges.

Design
------

Yosys reads the SystemVerilog through its built-in slang front end (ORFS's SYNTH_HDL_FRONTEND = slang). The floorplan is sized from the cell area at 40% core utilisation, which gives a die of 60.1 um by 60.1 um, and placement aims at a density of 0.55. The flow repairs timing at two corners (CORNERS = slow fast) with a hold margin of 0.1 ns.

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

The clock tree builder is limited to clkbuf_2 and clkbuf_4. The tree has 25 sinks (24 flops and the clock gate), and the logic's power when calibrated is mostly its clock.

flow/run.sh takes a work folder, which is $SIGNOFF_DIR under signoff and build/flow under ``make flow``, and runs ``make -C $FLOW_HOME`` with WORK_HOME in that folder, so nothing is written under $FLOW_HOME. It removes the design's results of an earlier run first. The routed design (6_final.odb) and its parasitics (6_final.spef, OpenRCX with the platform's rules) are then timed in one openroad session for each corner, with only that corner's Liberty loaded, and a third session with the typical Liberty (tt, 25 C, 1.80 V) reports the area and the power. Each session reads the committed SDC again, so the clock gate's checks are set on the final netlist. flow/reports.py reads the session logs and the detailed router's log and prints the figures. A failed flow step, a failed session or a report that cannot be read ends the script with a non-zero exit.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - setup_slack_ns
     - worst setup, recovery, maximum delay and data check slack, the worse of the slow and fast corners
   * - hold_slack_ns
     - worst hold and data check slack, the worse of the slow and fast corners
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

Constraints
-----------

The clock is 4 MHz on clk. Every figure is timed with a derate of 0.95 on early and 1.05 on late delays, on cells and nets, and with propagated clocks.

.. list-table::
   :header-rows: 1

   * - constraint
     - value
     - reason
   * - clk period
     - 250 ns
     - 4 MHz calibration clock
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
     - compare_clock is ~clk gated by the calibration state, and its delay counts against the decision
   * - clock gate enable
     - data checks at the gate, setup to the falling edge of clk, hold from the rising edge
     - The gate's output is held low while clk is high, so the enable must change only then. An enable that changes while clk is low cuts or adds a comparator clock pulse.
   * - cal_en
     - at most 10 ns to the first flop, no hold check
     - asynchronous input into a two-flop synchroniser, which keeps nearly the whole period to resolve
   * - rst_n
     - at most 10 ns to every flop's reset pin including recovery, no removal check
     - The release is asynchronous. With cal_en low every flop's next state equals its reset state, and with cal_en high only the synchroniser's first flop differs, so a release near a clock edge is safe. The bound keeps the reset's spread short.
   * - rst_n to the outputs
     - false path
     - rst_n forces every output to its reset value through a gate while it is low, at least one clock period. Its release changes no output, because the flops behind the gates hold the same values by then.
   * - clk driver
     - buf_4
     - clock source of the chip
   * - rst_n and cal_en drivers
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

OpenSTA infers a clock gating check only on a gate whose output reaches a register's clock pin, and compare_clock drives a port. The SDC therefore finds the gate behind the port's buffers and sets two data checks on each of its enable pins, one of which carries rst_n. OpenSTA pairs a data check's launch with the reference edge before it, so a setup multicycle of 1 and a hold multicycle of -1 move the checks to the falling edge after the launch and the rising edge of the launch itself, as the timing logs show. Both multicycle lines print STA-1551 (not a valid endpoint) in every session, because the pin becomes an endpoint only once the timing graph is built.

Results
-------

From ``signoff sim signoff/hamix.toml flow``, which runs flow/run.sh once (the bench has no corners and its rows are listed at tt), on the logic with its outputs gated by rst_n. The flow bench took about 165 s of CPU time per run in the runs before that change.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - worst
   * - setup slack
     - 1.471 ns
     - 3.779 ns
     - 1.471 ns
   * - hold slack
     - 0.628 ns
     - 0.120 ns
     - 0.120 ns
   * - route violations
     -
     -
     - 0

The worst setup path at both corners is the trim[5] output against its 5 ns budget, and the worst hold path is the synchroniser, enable_meta to enable_sync. The other checks below are from the same timing sessions.

.. list-table::
   :header-rows: 1

   * - check
     - slow
     - fast
   * - clock gate enable, setup
     - 123.0 ns
     - 124.2 ns
   * - clock gate enable, hold
     - 1.031 ns
     - 0.236 ns
   * - compare_clock delay from clk, against 5 ns
     - 3.334 ns
     - 4.517 ns
   * - rst_n to the reset pins with recovery, against 10 ns
     - 9.299 ns
     - 9.771 ns

The cell area is 1700 um^2 with the tap cells.

.. list-table::
   :header-rows: 1

   * - power at tt, 4 MHz
     - value
   * - during calibration, data inputs at 0.1 transitions per clock period
     - 19.9 uW
   * - calibrated, clock running, data held
     - 6.59 uW
   * - leakage
     - 0.8 nW

The logic is co-simulated in the benches and draws no supply current there, so the supply power row covers the transistors only. With the clock left running after calibration the logic adds 6.59 uW at tt, and with the clock stopped only its leakage. The activity during calibration is OpenSTA's default and was not taken from a simulation.
