Characterisation
================

The Liberty of lull_sc is written by ``python3 -m lullcarry.characterise`` from our own ngspice runs on the netlist that ``signoff extract`` writes (build/extracted/CELL.spice), which is the netlist that the sign-off simulates again. ``make models`` runs it for every cell at every corner of signoff/lull_sc.limits.toml and writes build/lib/lull_sc__CORNER.lib. ``make views`` copies the files to views/lib, and signoff's rebuilt check holds the two equal.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - temperature
     - VPWR and VPB
   * - tt_025C_0v55
     - tt, libs.tech/combined
     - 25 C
     - 0.55 V
   * - ss_000C_0v55
     - ss, libs.tech/combined
     - 0 C
     - 0.55 V

Every run sets gmin to 1e-15 S, and signoff/lull_sc.toml gives signoff the same value. The kit's default of 1e-12 S shunts about 0.5 pA from every node at this supply, which is more than our cells leak (design review DR-19).

Each input is driven by a straight ramp, and the tables are indexed by its 20 % to 80 % time. Delays are taken from the input's 50 % point to the output's 50 % point, and output slews between 20 % and 80 % of the supply. These are the thresholds in the Liberty header, which signoff also reads.

Table grids
-----------

Tables are 6 by 6. The input-slew axis runs geometrically from a quarter of the fanout-4 delay to 1.1 times the output slew of the kit's sky130_fd_sc_hd__dfrtp_1 driving 20 fF, because kit registers drive our first carry stage. The load axis runs from 0.5 to 32 times the input capacitance of one inverter, and max_capacitance is the last load. Until lull_sc__inv_1 is drawn, the fanout-4 delay and the input capacitance come from the inverter in benches/characterise/grid.sp.in, which has the library's devices and sizes (p 0.42 um, n 0.63 um, both 0.15 um long). The Liberty header says so.

These are the axes of the committed files, from ``make models`` at commit 33c6790:

.. list-table::
   :header-rows: 1

   * - corner
     - fanout-4 delay
     - inverter input
     - dfrtp_1 slew at 20 fF
     - input slews (ns)
     - loads (fF)
   * - tt_025C_0v55
     - 44.8 ns
     - 1.00 fF
     - 1.78 us
     - 11.2 to 1960
     - 0.502 to 32.1
   * - ss_000C_0v55
     - 433 ns
     - 0.929 fF
     - 56.5 us
     - 108 to 62200
     - 0.464 to 29.7

The characteriser fails when any of our output slews leaves the input-slew axis, since our cells drive each other in the block.

Measurement
-----------

Every point of one input pin at one corner runs in one ngspice process, driven in pipe mode. Processes run in parallel, one a worker and one run folder a process, with OMP_NUM_THREADS=1. Each process first takes an operating point of every input vector, which gives the leakage of each state and the settled output levels. An output that lies more than 10 % of the supply from its rail fails the run.

Each transient then takes one arc, one side state, one input edge, one slew and one load. It stops when the input ramp has ended and the output lies within 1 % of the supply of its settled level. The time step is 1/200 of the event that the grid predicts, and a transient that has not stopped after 20,000 steps fails the run with its cell, arc, side state and grid point named. Stopping on the output alone was found to cut slow ramps short (DR-20).

The figures of each transient are:

- delay and output slew, by the thresholds above;
- internal energy, which is the energy from VPWR and VPB less the leakage of the states before and after the input's 50 % point, and less C V\ :sup:`2` of the load when the output rises;
- the charge into the input pin.

A cell's arc has no ``when``. At each grid point it takes the delay, slew and energy of the side state with the longest delay, which is what signoff's arcs check requires. rise_power belongs to the rising output and fall_power to the falling one. The pin's rise and fall capacitances are the mean charge over swing of its rising and falling edges, over every side state and grid point.

Verilog
-------

``python3 -m lullcarry.verilog`` writes views/verilog/CELL.v from the typical corner's Liberty. The function is a continuous assignment, and each specify path takes the cell_rise and cell_fall of its arc at index 2 of the input-slew axis and index 2 of the load axis, counted from 0 (88.4 ns and 2.65 fF at tt_025C_0v55). The header line of each file names the point. The unit test test_committed_specify_delays_are_the_typical_tables holds the committed files to the committed Liberty.

Second simulation
-----------------

signoff simulates delays and slews again at grid points and bends, and compares pin capacitance, three leakage states and one pin's rise plus fall energy within a factor of 1.35. ``python3 -m lullcarry.crosscheck`` checks the rest with other methods, as the bench crosscheck_majinv_1 of signoff/lull_sc.toml at both corners:

.. list-table::
   :header-rows: 1

   * - figure
     - second method
     - spec row
   * - leakage of every state, and the cell's mean
     - one operating point with an instance of the cell for every input vector, each with its own supply ammeters
     - within 1 %
   * - rise and fall capacitance of every pin
     - charge into the pin over a ramp of 1000 table delays up to the supply and, after 20 delays, back down, each edge averaged over the side states and held to its own capacitance. AC capacitance along a DC sweep was used first, and it missed the charge that a Schmitt cell's output couples back into its input when it jumps (17.8 % low on lull_sc__schinv_1)
     - within 5 %
   * - rise_power and fall_power of every arc at index 1 of each axis
     - one transient of a rising and a falling input edge for every side state, each integrated over a fixed window of 20 table delays
     - within 10 % of the cycle's energy, outside the side states' range

The energy row compares each edge by itself, so it catches the two edges' energies swapped, which the sum that signoff compares cannot see. The fault swapped_edge_energy plants that swap in the Liberty writer, and the row catches it at 88 % to 90 %.

Figures from ``signoff sim signoff/lull_sc.toml crosscheck_majinv_1`` at commit 7b4c5b8:

.. list-table::
   :header-rows: 1

   * - corner
     - leakage error
     - capacitance error
     - energy error
   * - tt_025C_0v55
     - 0.02 %
     - 2.8 %
     - 5.2 %
   * - ss_000C_0v55
     - 0.03 %
     - 2.8 %
     - 4.5 %

The energy difference comes from internal nodes that go on settling after the output has, which the fixed windows count and the characteriser's transients do not.

Cost
----

ngspice runs BSIM4 on two threads unless ``num_threads`` is set before the deck loads, whatever OMP_NUM_THREADS holds. Every run folder therefore gets a .spiceinit with ``set num_threads=1``, which cut the processor time of lull_sc__majinv_1 from 5.1 to 2.3 core-minutes.

``make models`` for lull_sc__majinv_1 at both corners took 2.2 core-minutes, 71 s of wall time on 2 cores (``taskset -c 0,1``, JOBS=2) and 40 s on 8, at commit 670b7d9. Of that, the two grid runs take about 0.5 core-minutes. A process costs about 5 s to start and each side state of a pin about 6 s at one corner. The eleven cells of the library have 27 input pins with 58 side states between them, so the whole library at both corners should take about 17 core-minutes, or about 9 minutes on 2 cores.
