Schmitt cells and hysteresis
============================

lull_sc__schinv_1 is the six-transistor Schmitt inverter. Two nFETs in series pull Y down and two pFETs in series pull it up, all four gated by A. A feedback nFET, gated by Y, ties the inner node n1 of the n stack to VPWR, and a feedback pFET, gated by Y, ties the inner node p1 of the p stack to VGND. While Y is high, MN3 lifts n1, so the input must rise further before the lower nFET can pull n1 and then Y down. While Y is low, MP3 holds p1 down in the same way on the falling input. The two switching points VT+ and VT- are therefore apart by the hysteresis.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W (um)
     - L (um)
     - drain, gate, source
   * - MN1
     - nfet_01v8_lvt
     - 0.63
     - 0.15
     - Y, A, n1
   * - MN2
     - nfet_01v8_lvt
     - 0.63
     - 0.15
     - n1, A, VGND
   * - MN3
     - nfet_01v8_lvt
     - 0.42
     - 0.15
     - VPWR, Y, n1
   * - MP1
     - pfet_01v8
     - 0.42
     - 0.15
     - p1, A, VPWR
   * - MP2
     - pfet_01v8
     - 0.42
     - 0.15
     - Y, A, p1
   * - MP3
     - pfet_01v8
     - 0.42
     - 0.15
     - VGND, Y, p1

The stacks are the majority gate's two-deep devices with the p to n ratio of 0.67 from the device study. The feedback devices are the narrowest that the models bin. With these sizes the cell keeps at least 88 mV of hysteresis at every process corner at 0, 25 and 85 C (table at the end), well above the 50 mV that the specification asks for, so nothing is widened. The 0.42 um nfet_01v8_lvt has its threshold at 0.618 V at tt and 25 C, 68 mV above the supply, against 63 mV for the 0.63 um devices (``signoff sim signoff/lull_sc.toml vth_schinv_1`` on the extracted cell), and the row vth_margin_schinv_1 holds the least of them at 50 mV.

The ports are A VGND VNB VPB VPWR Y in the .subckt line and in the layout's port order.

Layout
------

The cell is 7 sites wide (3.22 by 2.72 um, 8.76 um\ :sup:`2`). Each band has the stack as one line of diffusion, VGND A n1 A Y below and VPWR A p1 A Y above, and after one diffusion break a second line for the feedback device, n1 Y VPWR below and p1 Y VGND above. The three gate columns A, A and Y are shared by both bands. MN3 is drawn 0.42 um wide at the bottom of the 0.63 um n band.

The feedback drains cross the cell to the opposite rail on li1. The drain of MN3 runs up through the p band over the drain of MP3. The drain contact of MP3 sits one li1 pitch (0.34 um) further right, and its li1 runs down past the end of the n diffusion to VGND. The p diffusion needs only the kit's 0.135 um from the side edge, so the longer p line costs no width. n1 and p1 are joined on metal1 over the output column, as in the majority gate. The Y gate is contacted over the diffusion break and strapped to the output on li1.

Bench definition
----------------

``python3 -m lullcarry.hysteresis CELL`` measures each Schmitt cell at one corner. It is the command bench hysteresis_schinv_1 of signoff/lull_sc.toml, so signoff runs it at every corner on the netlist it simulates, with its own model header.

- VT+ and VT- are the input voltages at which the output crosses half the supply, on the rising and on the falling input. The hysteresis is VT+ minus VT-.
- benches/hysteresis/sweep.sp.in runs one DC analysis in which the input rises from 0 V to the supply and falls back to 0 V, in 1100 intervals each way (0.5 mV at 0.55 V). Every point starts from the solution of the point before, so the two halves follow the two branches of the loop. Two separate DC sweeps would each start from a fresh operating point. A behavioural source folds the swept voltage into the input.
- The DC iteration limit is raised to 1000. At the end of each branch the point before lies on the branch that ends, and the default limit sends ngspice into gmin stepping, which warns. That warning would fail the run.
- Each half must cross half the supply exactly once, and its ends must lie within 10 % of the supply of the levels that the cell's function gives. Otherwise the bench fails, and so it does on any ngspice error or warning, a missing or unreadable table, or an input step above 0.5 mV.
- A cell with more inputs is measured on every input, with the other inputs at the levels that let it through (high for a nand). Each input reports its own figures, and vt_plus_mv, vt_minus_mv and hysteresis_mv are those of the input with the least hysteresis.

The bench prints these figures, in mV:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - vt_plus_PIN_mv, vt_minus_PIN_mv, hysteresis_PIN_mv
     - VT+, VT- and hysteresis of one input
   * - vt_plus_mv, vt_minus_mv, hysteresis_mv
     - the same for the input with the least hysteresis
   * - level_error_max_mv
     - farthest distance of an end of either half of any sweep from its rail
   * - ramp_vt_plus_PIN_mv, ramp_vt_minus_PIN_mv
     - thresholds of the transient ramp, at the cross-check corner only
   * - crosscheck_error_mv, crosscheck_bound_mv
     - largest distance of a ramp threshold from the DC one, and its bound

Transient cross-check
~~~~~~~~~~~~~~~~~~~~~

At the corner with tt models, benches/hysteresis/ramp.sp.in ramps the input from 0 V to the supply in 1 s and back in 1 s, with a time step of 1/1100 of the ramp. The crossings are read in the same way. Every threshold must lie within 2 mV of the DC value, and crosscheck_error_mv reports the largest distance.

The ramp uses Gear integration. The time step is about a million times the time constant of the output node, and with the default trapezoidal rule the schematic's output rang from point to point, up to 5 mV above the supply and in spikes down to 0 V, which the crossing count failed with seven crossings on the falling input.

The bound is one input step of each analysis (0.5 mV each), since both find the jump only between two points, and 1 mV for the output lagging the ramp. Close to the end of a branch the loop gain of the cell is near one and the output leaves slowly, so the lag shrinks more slowly than the ramp rate. With ramps of 100 ms (the command of the table below, with the ramp set to 0.1 s and trapezoidal integration) the extracted cell missed by 0.35 mV at tt_025C_0v55 but by 3.7 mV at ss and 0 C, so the ramp takes 1 s. A run costs the same at any ramp length, because the number of steps is fixed. At every point of the table below the ramp now lies within 0.75 mV of the sweep, and within 0.35 mV on the schematic. A VT+ and VT- swapped would miss by the hysteresis itself, and a hysteresis wrong by a factor of 2 by at least a quarter of it, both far beyond 2 mV.

Results
-------

Targets were taken once from the schematic with
``signoff sim signoff/lull_sc.toml hysteresis_schinv_1 --schematic --corner CORNER``
and are written into the spec rows of signoff/lull_sc.toml. The rows hold VT+, VT- and the hysteresis within 15 mV of the target at each corner, and the hysteresis at or above 50 mV at every corner. The extracted values are those of ``signoff run signoff/lull_sc.toml --only spec -v`` on the netlist of ``signoff extract signoff/lull_sc.toml lull_sc__schinv_1``, and ``signoff sim signoff/lull_sc.toml hysteresis_schinv_1 --corner CORNER`` prints the same.

.. list-table::
   :header-rows: 1

   * - corner
     - figure
     - target (mV)
     - extracted (mV)
     - row
   * - tt_025C_0v55
     - VT+
     - 358.74
     - 358.739
     - 343.74 to 373.74
   * - tt_025C_0v55
     - VT-
     - 237.76
     - 237.764
     - 222.76 to 252.76
   * - tt_025C_0v55
     - hysteresis
     - 120.98
     - 120.975
     - 105.98 to 135.98
   * - tt_025C_0v55
     - ramp against sweep
     - none
     - 0.248
     - at most 2
   * - ss_000C_0v55
     - VT+
     - 351.24
     - 351.239
     - 336.24 to 366.24
   * - ss_000C_0v55
     - VT-
     - 224.26
     - 224.260
     - 209.26 to 239.26
   * - ss_000C_0v55
     - hysteresis
     - 126.98
     - 126.979
     - 111.98 to 141.98

The DC thresholds of the extracted cell equal the schematic's. The extracted netlist adds only wiring capacitance and the devices' diffusion areas and perimeters, and the same command on build/cdl/lull_sc__schinv_1.cdl gave the DC thresholds of the table below to within 0.01 mV at every point.

Corners and temperatures
~~~~~~~~~~~~~~~~~~~~~~~~

benches/hysteresis/study_corners.toml lists the five process corners at 0, 25 and 85 C. The table comes from
``python3 -m lullcarry.hysteresis lull_sc__schinv_1 --netlist build/extracted/lull_sc__schinv_1.spice --limits benches/hysteresis/study_corners.toml --corner CORNER --crosscheck-corner CORNER``,
which runs the ramp at each point, with the kit's model library.

.. list-table::
   :header-rows: 1

   * - point
     - VT+ (mV)
     - VT- (mV)
     - hysteresis (mV)
     - level error (mV)
     - ramp against sweep (mV)
   * - tt_000C_0v55
     - 356.24
     - 229.76
     - 126.48
     - 0.001
     - 0.16
   * - tt_025C_0v55
     - 358.74
     - 237.76
     - 120.97
     - 0.004
     - 0.25
   * - tt_085C_0v55
     - 363.23
     - 256.27
     - 106.97
     - 0.044
     - 0.18
   * - ss_000C_0v55
     - 351.24
     - 224.26
     - 126.98
     - 0.000
     - 0.75
   * - ss_025C_0v55
     - 355.24
     - 233.26
     - 121.98
     - 0.001
     - 0.14
   * - ss_085C_0v55
     - 362.74
     - 253.76
     - 108.97
     - 0.015
     - 0.14
   * - ff_000C_0v55
     - 353.74
     - 231.26
     - 122.48
     - 0.004
     - 0.15
   * - ff_025C_0v55
     - 354.74
     - 238.26
     - 116.47
     - 0.013
     - 0.16
   * - ff_085C_0v55
     - 356.73
     - 254.77
     - 101.96
     - 0.111
     - 0.10
   * - sf_000C_0v55
     - 281.74
     - 144.26
     - 137.48
     - 0.000
     - 0.25
   * - sf_025C_0v55
     - 286.24
     - 152.76
     - 133.48
     - 0.001
     - 0.25
   * - sf_085C_0v55
     - 295.24
     - 172.27
     - 122.97
     - 0.009
     - 0.16
   * - fs_000C_0v55
     - 425.24
     - 315.76
     - 109.48
     - 0.008
     - 0.13
   * - fs_025C_0v55
     - 426.23
     - 323.26
     - 102.97
     - 0.023
     - 0.15
   * - fs_085C_0v55
     - 428.72
     - 340.76
     - 87.96
     - 0.187
     - 0.14

The level error covers both static levels of the cell, so every input vector settles within 0.19 mV of its rail at every point.
