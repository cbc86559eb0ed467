Kit register characterisation
=============================

The blocks keep the kit's register sky130_fd_sc_hd__dfrtp_1, so it needs Liberty at our supply and corners. ``lullcarry.sequential`` characterises it from the kit's own SPICE netlist (libs.ref/sky130_fd_sc_hd/spice, read in place) with the models of libs.tech/combined, and returns its Liberty ``cell`` group for the kit library. ``python3 -m lullcarry.sequential --out DIR`` also writes a library holding this cell alone for each corner of signoff/kit_hd.limits.toml.

The register captures D on the rising edge of CLK, and RESET_B low clears Q at once. In Liberty this is an ``ff (IQ, IQN)`` group with ``next_state "D"``, ``clocked_on "CLK"`` and ``clear "!RESET_B"``, and Q has the function IQ.

Conditions and thresholds are those of our own cells (see Characterisation). Every run sets gmin to 1e-15 S, delays are taken between 50 % points, slews between 20 % and 80 %, and every input is a straight ramp.

Testbench
---------

benches/sequential/register.sp.in holds the register with its supplies, one PWL source on each input and one load capacitor on Q. Every table of one corner is run in its own ngspice process in pipe mode, on one thread, and each point alters the sources and the load and runs a new transient. RESET_B starts low in every run, so every run starts with Q low. A run that needs Q high first clocks in a 1 with the sharpest edge of the grid, and the measured edge comes four estimated output edges later. The run fails if Q has not settled within 1 % of its rail by then.

Each transient has a fixed time step and at most 20,000 steps. The time step of a delay point is 1/200 of its estimated edge (input ramp plus the register's output slew at 20 fF, scaled with the load), and that of a constraint run is 1/100 of the register's output slew plus the sharpest ramp.

Grids
-----

The delay tables are 7 by 7. Their axes are scaled from the fanout-4 delay and the input capacitance of sky130_fd_sc_hd__inv_1 at each corner, the same way as our own grids are scaled from our inverter (lullcarry.characterise.make_grid). Input slews run from 0.25 fanout-4 delays to 1.1 times the register's own output slew at 20 fF, and loads from 0.5 to 32 inverter input capacitances. ``measure_kit_grid`` runs the fanout-4 chain of benches/sequential/grid.sp.in, which is the chain of benches/characterise/grid.sp.in built from the kit inverter.

In the committed kit library, ``make kit-lib`` runs the register on the kit cells' own grid instead (Characterisation, Kit cells at our supply), so that every cell of the library shares one set of templates, with the register's output slew at 20 fF measured as below. The standalone command ``python3 -m lullcarry.sequential``, whose figures this note gives, keeps the 7 by 7 grid described here.

Constraint tables are 3 by 3, over the first, middle and last points of the slew axis. Their first index is the CLK slew (related pin) and their second the slew of D or RESET_B (constrained pin). Pulse widths have one index, the slew of the pulse's own edges.

Arcs
----

.. list-table::
   :header-rows: 1

   * - Liberty group
     - stimulus
     - figures
   * - Q, ``rising_edge`` from CLK
     - D held at the new value, CLK rises
     - cell_rise, cell_fall, rise_transition, fall_transition, internal energy
   * - Q, ``clear`` from RESET_B (positive_unate)
     - Q high, CLK low, RESET_B falls
     - cell_fall, fall_transition

The internal energy of a CLK to Q edge is the charge drawn from VPWR and VPB from the start of the CLK ramp until Q has settled, plus a tail of 20 delays taken as in lullcarry.characterise, less the leakage of the states before and after the edge and the load's CV² on a rising Q.

Leakage is given for the 12 states that the register can hold (CLK, D and RESET_B, with Q low in reset and either level otherwise). One transient passes through all of them, changing one input at a time, holds each for 30 output slews and averages the supply current over the last fifth of that time. Pin capacitance is the charge that the source delivers over one sharp edge of each pin and the 30 slews after it, over the supply, with Q low throughout.

Constraints
-----------

Each constraint is the separation of two 50 % points, found by bisection in exactly 10 steps between a bracket of twice the register's output slew plus both ramps on either side of zero. The end at which the constrained edge is far away must pass and the other must fail, or the run fails. The value reported is the last passing separation.

A separation passes when Q reaches the new level (within 10 % of its rail at the end of the run) and its 50 % point comes no more than 10 % later after the related edge than in the run at the far end of the bracket. Removal passes when Q stays within 10 % of ground for the whole run after the CLK edge.

.. list-table::
   :header-rows: 1

   * - Liberty group
     - separation
     - Q before and expected after
   * - D, ``setup_rising``, rise_constraint
     - D rises this long before CLK
     - low, rises
   * - D, ``setup_rising``, fall_constraint
     - D falls this long before CLK
     - high, falls
   * - D, ``hold_rising``, rise_constraint
     - D rises this long after CLK
     - high, falls (the old 0 is kept)
   * - D, ``hold_rising``, fall_constraint
     - D falls this long after CLK
     - low, rises
   * - RESET_B, ``recovery_rising``
     - RESET_B rises this long before CLK, D high
     - low, rises
   * - RESET_B, ``removal_rising``
     - RESET_B rises this long after CLK, D high
     - low, stays low
   * - CLK, ``min_pulse_width``, rise_constraint
     - CLK high pulse, D high
     - low, rises
   * - CLK, ``min_pulse_width``, fall_constraint
     - CLK low pulse after a high phase, D low
     - high, falls
   * - RESET_B, ``min_pulse_width``, fall_constraint
     - RESET_B low pulse, CLK low
     - high, falls and stays low

A pulse narrower than its own ramp is drawn as a triangle whose 50 % crossings keep their times, so the bracket of a pulse width starts at zero.

Leakage and capacitance
-----------------------

Leakage counts every source held at the supply, the inputs held high too, as signoff's own operating points do. The nodes that only leakage moves take milliseconds to settle at this supply, so each state is held for 10,000 output slews in 400 time steps (ngspice still shortens its step at each edge). In reset with CLK low, where the operating point is unique, the transient agrees with an operating point within 5 % (tests/test_sequential.py).

Checks
------

tests/test_sequential.py holds the bisection to its step count and to a bracket that holds the edge, with the passing end first and last, and checks the Liberty group against values worked out from made-up tables. Two figures are checked against a second simulation written apart from the characteriser (tests/cases/sequential), at tt with CLK and D slews of 481 ns. Three registers share one clock there, with D far ahead, at the setup time found by the bisection and 30 % short of it. The first two must capture within 10 % of each other and the third must miss. A fourth register at 5.64 fF gives the clock to Q delay, which must agree within 2 %. A garbled netlist must fail the run.

Figures
-------

The figures below were made by ``python3 -m lullcarry.sequential --jobs 2 --compare``. Delays are given at the first grid point and at the middle one (slew and load index 3), constraints at the middle point of their tables (CLK and constrained slews both at slew index 3) and pulse widths at the middle slew.

.. list-table:: Grid and figures of sky130_fd_sc_hd__dfrtp_1 at 0.55 V
   :header-rows: 1

   * - figure
     - tt_025C_0v55
     - ss_000C_0v55
   * - inv_1 fanout-4 delay
     - 473 ns
     - 12.2 us
   * - inv_1 input capacitance
     - 1.41 fF
     - 1.04 fF
   * - register output slew at 20 fF (time unit)
     - 1.78 us
     - 56.5 us
   * - slew axis
     - 0.118 to 1.96 us
     - 3.05 to 62.2 us
   * - load axis
     - 0.705 to 45.1 fF
     - 0.521 to 33.3 fF
   * - CLK to Q rise, first / middle point
     - 0.839 / 1.389 us
     - 29.9 / 44.9 us
   * - CLK to Q fall, first / middle point
     - 0.874 / 1.210 us
     - 33.9 / 44.4 us
   * - RESET_B to Q fall, first / middle point
     - 0.589 / 0.922 us
     - 24.1 / 34.5 us
   * - setup, D rise / fall
     - 0.304 / 0.661 us
     - 10.8 / 35.2 us
   * - hold, D rise / fall
     - -0.093 / -0.093 us
     - -3.20 / -4.81 us
   * - recovery / removal
     - -0.502 / 1.189 us
     - -16.8 / 43.7 us
   * - pulse width, CLK high / CLK low / RESET_B low
     - 0.796 / 0.937 / 1.285 us
     - 25.0 / 40.9 / 51.7 us
   * - capacitance, CLK / D / RESET_B (mean of rise and fall)
     - 0.907 / 0.767 / 1.247 fF
     - 0.881 / 0.755 / 1.213 fF
   * - leakage, mean of 12 states
     - 0.111 pW
     - 0.084 pW
   * - widest bisection interval
     - 32 ns
     - 1.03 us

The rising Q is much the weaker edge. At the heaviest load its slew reaches 3.9 us at tt and 93 us at ss, about twice the end of the slew axis, which is 1.1 times the slew at 20 fF.

The tables were checked with ``signoff run signoff/kit_hd.toml --only logic,liberty,arcs -v`` with each corner's lib set to the libraries that the command writes. Every item of logic, liberty and arcs passed. The widest delay or slew difference against signoff's runs was 1.8 % (ss, CLK to Q rise slew between grid points), and every constraint worked at its value and was disturbed 30 % short of it.

Skewed corners
--------------

sf is the register's slowest corner, while signoff/kit_hd.limits.toml holds tt and ss only. ``--compare`` runs CLK to Q at ss, sf and fs at the slow corner's supply and temperature, at the middle point of the ss grid (CLK slew 13.8 us, load 4.17 fF).

.. list-table:: CLK to Q at 0 C and 0.55 V
   :header-rows: 1

   * - process
     - Q rise
     - Q fall
   * - ss
     - 44.9 us
     - 44.4 us
   * - sf
     - 44.4 us
     - 61.5 us
   * - fs
     - 23.8 us
     - 18.8 us

The falling Q at sf is 38 % slower than at ss, and timing at sf is not signed off.

Cost
----

The whole characterisation of both corners, with the kit inverter grids and the comparison above, took 1027 s on 2 ngspice processes and 30.7 core-minutes of ngspice. The ss grid alone takes about 160 s, because its fanout-4 runs use the fixed step of lullcarry.characterise. Each corner runs 14 processes (the grid, one for each delay table, constraint and pulse, and one for leakage and capacitance), and the comparison 3 more, so the 4.5 s to 7 s start of ngspice with the kit's models costs about 3 of the 30.7 core-minutes.
