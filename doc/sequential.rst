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
