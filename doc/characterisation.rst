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
- internal energy, which is the energy from VPWR and VPB from the start of the run until 20 of the arc's own delays after the output has settled, less the leakage of the states before and after the input's 50 % point, and less C V\ :sup:`2` of the load when the output rises;
- the charge into the input pin, up to the stop.

The 20 delays after the stop come from a second run of the same edge, whose time step is 1/10 of the delay or the first run's step, whichever is longer. Continuing the first run at its own step would take thousands of steps for a tail in which nothing moves faster than a delay. The second run fails the point when it has not reached its end after 20,200 steps, and a point whose delay is not positive fails, since its window would have no length. Delays, slews and pin charge come from the first run alone and are the same as without the tail.

Energy after the output settles
-------------------------------

The edge does not end when the output settles. Inner nodes of an n stack that the output pulls up through n devices with their gates at VPWR rise as source followers in weak inversion, and gain about the same voltage in each decade of time. Nodes that an input edge couples below ground return only through off devices. Both go on drawing charge from the supplies long after the output has settled, and the energy of the edge grows with the log of the time it is counted for. We therefore count a fixed window of 20 of the arc's own delays after the output settles, close to the window of the second simulation below, which ends 20 table delays after the ramp.

The table gives the energy of the worst arc of each cell in the second simulation, at index 1 of both axes (31.5 ns and 1.15 fF at tt_025C_0v55), against the end of the window. It also gives the time after which every node of the cell stays within 1 % of the supply of its final operating point, from a run of 5,000 delays with a step of half a delay. Figures are from ``python3 benches/characterise/energy_tail.py CELL PIN EDGE --corner CORNER``, which measures the window again on a reference run at the characteriser's own step.

.. list-table::
   :header-rows: 1

   * - arc, side state, corner
     - delay
     - energy at the stop and 2, 5, 10, 20 and 50 delays later (fJ)
     - every node settled
   * - lull_sc__gcarry2inv_1 P0 fall to COUT_N rise, CIN&!G0&!G1&P1, tt
     - 138 ns
     - 0.843, 0.904, 0.937, 0.966, 0.995, 1.034
     - 1,591 delays later, 1.140 fJ
   * - the same at ss_000C_0v55 (385 ns and 1.07 fF)
     - 1.37 us
     - 0.790, 0.848, 0.879, 0.905, 0.933, 0.969
     - not within 5,000 delays
   * - lull_sc__suminv_1 A fall to SUM_N rise, !B&!CIN&COUT_N, tt
     - 132 ns
     - 0.915, 0.975, 1.008, 1.036, 1.066, 1.105
     - not within 5,000 delays
   * - the same with B&CIN&!COUT_N
     - 99.9 ns
     - 0.911, 0.963, 0.989, 1.011, 1.033, 1.061
     - 2,776 delays later, 1.154 fJ
   * - lull_sc__majinv_1 A fall to COUT_N rise, !B&CIN, tt
     - 84.0 ns
     - 0.786, 0.827, 0.849, 0.868, 0.889, 0.918
     - 3,304 delays later, 1.029 fJ
   * - the same with B&!CIN
     - 85.0 ns
     - 0.756, 0.783, 0.795, 0.804, 0.814, 0.826
     - 1,548 delays later, 0.869 fJ

At the stop the p-side inner nodes of all three cells lie within 4 mV of VPWR. The n-side nodes that are still moving are these:

- lull_sc__gcarry2inv_1: pd1 and pd2, 223 mV and 222 mV below their final 0.428 V and 0.414 V at tt, and 241 mV and 240 mV below at ss;
- lull_sc__suminv_1: n3 212 mV below its final 0.416 V, and n1 and n2 45 mV and 97 mV below theirs with !B&!CIN&COUT_N; n1 and n2 251 mV and 245 mV below, and p2 35 mV below VPWR, with B&CIN&!COUT_N;
- lull_sc__majinv_1: n2 225 mV below its final 0.428 V and n1 114 mV below its final 35 mV (pushed under ground by the falling A) with !B&CIN; n1 228 mV below its final 0.448 V with B&!CIN.

Counting the edge until every node has settled would add 15 % to 35 % to these energies and take thousands of delays at tt and more than 5,000 at ss. It would also put the Liberty of lull_sc__gcarry2inv_1 about 12 % of the cycle's energy above the second simulation. A stop on the supply current was tried as well. The edge's current first came within the final state's leakage between 18 and 4,771 delays after the output settled, and not within 5,000 delays in three of the six runs, because the leakage is about a picoampere and the tail draws currents of the same order for thousands of delays. Neither rule is used.

Side states
-----------

A cell's arc has no ``when``. At each grid point it takes the delay, slew and energy of the side state with the longest delay, which is what signoff's arcs check requires. rise_power belongs to the rising output and fall_power to the falling one.

The candidates of an output edge are the side states that sensitise the arc, each with the input edge that gives that edge. A unate arc has one input edge for each output edge, while a non-unate arc (the kit's xor2_1, xnor2_1 and the SUM outputs of fa_1 and ha_1) has candidates with both. Our cells screen the candidates. Every candidate runs at one screen point, the slowest input slew into the lightest load (index 5 of the slew axis and 0 of the load axis), and only the two slowest there, with any that ties with the second, run on the rest of the grid. Each output edge then takes the slowest of those at each grid point. ``--full-search`` runs every candidate on the whole grid instead, and the kit's cells are always characterised that way.

The pin's rise and fall capacitances are the mean charge over swing of its rising and falling edges, over every grid point of every candidate that ran on the whole grid. In a full search that is every candidate. The screened run leaves out the dropped ones, which needs no further runs but leans the mean towards the slowest states (figures below).

Choice of the screen
~~~~~~~~~~~~~~~~~~~~

The point and the rule were chosen from the full search of the four cells at both corners in the record below. A corner has 26 arc edges: 6 with one candidate, 12 with two and 8 with three to eleven. The full search picks both candidates, each on its own part of the grid, in 11 of the 24 arc edges with two. Their delays cross widely: for SUM_N of lull_sc__suminv_1 falling on CIN at tt, the state !A&!B&COUT_N takes 0.65 times the delay of A&B&!COUT_N at the shortest slew into the largest load, and 1.19 times at slew index 4 into the smallest. Where there are more than two, the pick is the slowest candidate at every grid point, but other states follow close behind it, because their side inputs only set the charge on inner nodes of branches that stay off. For COUT_N of lull_sc__gcarry2inv_1 falling on G1, all 11 states lie within 1.8 % of each other at the centre of the grid.

We applied each rule to the record's delays at each of the 36 grid points, and compared what it keeps with what the full search picks:

.. list-table::
   :header-rows: 1

   * - rule
     - points at which it keeps every pick at both corners
     - candidates kept, of 160
   * - the slowest
     - none
     - 52
   * - every candidate within a fraction of the slowest
     - all 36, with a fraction of 8.2 % (slew 5, load 5) to 41 % (slew 0, load 0) depending on the point
     - 136 to 159, at the least fraction that works
   * - the two slowest
     - all 36
     - 92 to 94
   * - the three slowest
     - all 36
     - 108 to 111

A count of two is the least that works. A fraction would also keep every state that only differs behind an off device, and their number doubles with each further side input, so it would cost most on the four-bit group carry. Since the count works at every point, the point was chosen by the margin to the first candidate dropped. Over the arc edges with more than two candidates, the third slowest lies at least 0.34 % below the pick at slew 5 and load 0, against 0.01 % to 0.27 % at the other 35 points. It is 0.64 % at tt and 0.34 % at ss, both on COUT_N of lull_sc__gcarry2inv_1 falling on G1.

Record of the full search
~~~~~~~~~~~~~~~~~~~~~~~~~

tests/cases/characterise/side_states.json holds, for each corner, the grid's axes and the delay table of every candidate of every arc, with the sha256 digest of each extracted netlist that the search ran on. Its first key names the command that wrote it::

   python3 -m lullcarry.characterise lull_sc__majinv_1 lull_sc__suminv_1 lull_sc__gcarry2inv_1 lull_sc__schinv_1 --full-search --record tests/cases/characterise/side_states.json

The search also writes a Liberty (to build/lib/full when ``--out build/lib/full`` is given), and it fails, as every run does, when an output slew of any candidate passes the last input slew. A screened run checks that on the kept candidates and on every candidate at the screen point.

``make side-states`` runs after ``make models`` and simulates nothing. It fails when:

- the netlist of a cell in the Makefile's CELLS is not the one in the record, or the record holds a cell that CELLS does not, or lacks a corner;
- a candidate of an arc of those cells is missing, repeated or unreadable, or a table is not of the grid's size or holds a number that is not positive;
- the record's axes are not those of build/lib, or the built cell_rise or cell_fall of an arc differs from the slowest candidate of the record by more than 1e-5 of its value anywhere;
- the screen, applied to the record's delays at the screen point, would drop a candidate that the full search picks at some grid point, on any arc edge of any cell at either corner.

A cell that is drawn again therefore needs a new record, from a full search of the library.

Results
~~~~~~~

The record was written by the command above through ``make models JOBS=2 SEARCH="--full-search --record tests/cases/characterise/side_states.json"`` at commit 0d12f4a, and the committed Liberty by the screened ``make models JOBS=2`` at commit f07b4f9. The delay, slew and energy tables of the two are equal at both corners to every written digit, and the full search's Liberty is the one committed before the screen, but for its first line. ``make side-states`` printed::

   tt_025C_0v55: 26 arc edges, the screen keeps 47 of 80 candidates; every candidate that the full search picks ranks at most 2 at the screen point, and the first candidate dropped lies 0.64% below the fastest pick (lull_sc__gcarry2inv_1 G1 to COUT_N fall at tt_025C_0v55)
   ss_000C_0v55: 26 arc edges, the screen keeps 47 of 80 candidates; every candidate that the full search picks ranks at most 2 at the screen point, and the first candidate dropped lies 0.34% below the fastest pick (lull_sc__gcarry2inv_1 G1 to COUT_N fall at ss_000C_0v55)

Only pins with more than two candidates to an output edge have any dropped, and their capacitances move by less than 0.1 % against the full search:

.. list-table::
   :header-rows: 1

   * - pin
     - rise, tt
     - fall, tt
     - rise, ss
     - fall, ss
   * - lull_sc__gcarry2inv_1 G1
     - +0.079 %
     - -0.086 %
     - +0.071 %
     - -0.079 %
   * - lull_sc__gcarry2inv_1 G0
     - +0.041 %
     - -0.012 %
     - +0.027 %
     - -0.014 %
   * - lull_sc__gcarry2inv_1 P1
     - -0.008 %
     - +0.001 %
     - -0.007 %
     - -0.002 %
   * - lull_sc__suminv_1 COUT_N
     - -0.016 %
     - -0.011 %
     - -0.010 %
     - -0.005 %

``signoff sim signoff/lull_sc.toml crosscheck_CELL --corner CORNER`` then gave the same capacitance errors to the second decimal as ``python3 -m lullcarry.crosscheck`` on the full search's Liberty, except lull_sc__gcarry2inv_1 at ss (2.80 % against 2.79 %). The largest is still lull_sc__schinv_1 at tt, 4.31 %, whose one side state the screen always keeps.

Verilog
-------

``python3 -m lullcarry.verilog`` writes views/verilog/CELL.v from the typical corner's Liberty. The function is a continuous assignment, and each specify path takes the cell_rise and cell_fall of its arc at index 2 of the input-slew axis and index 2 of the load axis, counted from 0 (88.4 ns and 2.65 fF at tt_025C_0v55). The header line of each file names the point. The unit test test_committed_specify_delays_are_the_typical_tables holds the committed files to the committed Liberty.

Second simulation
-----------------

signoff simulates delays and slews again at grid points and bends, and compares pin capacitance, three leakage states and one pin's rise plus fall energy within a factor of 1.35. ``python3 -m lullcarry.crosscheck`` checks the rest with other methods, as the bench crosscheck_CELL of each cell in signoff/lull_sc.toml at both corners:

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

The energy row compares each edge by itself, so it catches the two edges' energies swapped, which the sum that signoff compares cannot see. The fault swapped_edge_energy plants that swap in the Liberty writer, and on a patched copy at dfd0173 the row read 85.3 % to 85.8 %.

Each run of the bench takes two ngspice processes, one for the leakage deck and one for the input charge and the edges. The outputs' loads are changed with alter between the charge and the edges and read back. ``signoff run signoff/lull_sc.toml --only spec`` at commit dfd0173, held to 2 cores, gave the same figures as at commit 9da2fbe, where the charge and the edges had a process each. A run took 2.8 s for lull_sc__schinv_1 to 56 s for lull_sc__gcarry2inv_1. In a run of lull_sc__gcarry2inv_1 at tt on one core, with the bench of commit 9da2fbe, the 21 transients of the edges took 33 s of 44 s.

Figures from ``signoff run signoff/lull_sc.toml`` at commit 4e6721b:

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - leakage error
     - capacitance error
     - energy error
   * - lull_sc__majinv_1
     - tt_025C_0v55
     - 0.02 %
     - 2.0 %
     - 0.55 %
   * - lull_sc__majinv_1
     - ss_000C_0v55
     - 0.03 %
     - 1.6 %
     - 0.46 %
   * - lull_sc__suminv_1
     - tt_025C_0v55
     - 0.02 %
     - 2.3 %
     - 1.6 %
   * - lull_sc__suminv_1
     - ss_000C_0v55
     - 0.56 %
     - 1.7 %
     - 0.92 %
   * - lull_sc__gcarry2inv_1
     - tt_025C_0v55
     - 0.00 %
     - 3.3 %
     - 1.3 %
   * - lull_sc__gcarry2inv_1
     - ss_000C_0v55
     - 0.48 %
     - 2.8 %
     - 2.1 %
   * - lull_sc__schinv_1
     - tt_025C_0v55
     - 0.00 %
     - 4.3 %
     - 0.99 %
   * - lull_sc__schinv_1
     - ss_000C_0v55
     - 0.01 %
     - 3.6 %
     - 1.1 %

Before the energy window, the characteriser stopped counting when the output settled, and the same rows read 4.5 % to 5.2 % for lull_sc__majinv_1, 9.2 % to 9.4 % for lull_sc__suminv_1, 8.4 % to 9.2 % for lull_sc__schinv_1 and 11.3 % to 11.7 % for lull_sc__gcarry2inv_1 (design review DR-21).

Cost
----

ngspice runs BSIM4 on two threads unless ``num_threads`` is set before the deck loads, whatever OMP_NUM_THREADS holds. Every run folder therefore gets a .spiceinit with ``set num_threads=1``, which cut the processor time of lull_sc__majinv_1 from 5.1 to 2.3 core-minutes.

``make models`` for lull_sc__majinv_1 at both corners took 2.2 core-minutes, 71 s of wall time on 2 cores (``taskset -c 0,1``, JOBS=2) and 40 s on 8, at commit 670b7d9. Of that, the two grid runs take about 0.5 core-minutes. A process costs about 5 s to start.

The energy tail costs a second run of every point. ``python3 -m lullcarry.characterise lull_sc__majinv_1 lull_sc__suminv_1 lull_sc__gcarry2inv_1 --jobs 2`` printed 6.91 core-minutes (223 s of wall time) without the tail and 10.07 core-minutes (319 s) with it, for the three cells at both corners. Those three cells hold 12 input pins with 39 side states. Without the grid runs and the process starts (about 2.5 core-minutes), a side state at one corner now costs about 5.8 s, against 3.4 s without the tail. The eleven cells of the library have 27 input pins with 58 side states between them, so the whole library at both corners should take about 16 core-minutes, or about 8 minutes on 2 cores, within the 25 core-minutes that CI gives it. ``make models`` for the four central cells at both corners, with the Schmitt inverter's single side state added, printed 12.1 core-minutes (141 s of wall time on 8 cores, JOBS=8) at commit 4e6721b.

With the screen, ``make models JOBS=2`` for the four cells at both corners printed 6.8 to 9.1 core-minutes (220 s to 290 s of wall time) in four runs, and 10.6 to 17.7 core-minutes (338 s to 569 s) in three runs with ``SEARCH=--full-search``, between commits 0d12f4a and 326e058, which simulate the same. The machine was shared with other jobs, which moved the figures by that much, and the two runs made back to back printed 8.6 and 10.6 core-minutes.

The cost of each part comes from ``python3 -m lullcarry.characterise CELL --corner CORNER --jobs 1`` at commit 326e058, for lull_sc__gcarry2inv_1 screened and with ``--full-search`` and for lull_sc__schinv_1, three runs at a time:

.. list-table::
   :header-rows: 1

   * - corner
     - gcarry2inv_1, full search
     - gcarry2inv_1, screened
     - schinv_1
     - a grid point
     - a process start
   * - tt_025C_0v55
     - 2.74 core-minutes
     - 1.72
     - 0.45
     - 0.070 s
     - 9 s
   * - ss_000C_0v55
     - 2.62
     - 1.60
     - 0.41
     - 0.070 s
     - 8 s

The full search runs 1,512 points in 5 processes and the screen 637 (42 at the screen point, then 17 kept candidates on the other 35 points, one of them kept for a tie), so a point costs the difference over 875, at both corners, taking the screen point to cost as much as any other. A side state kept on the whole grid therefore costs about 4.9 s at each corner, and one dropped by the screen 0.14 s. A process, which loads the kit's models and takes the operating point of every input vector, costs 8 s to 9 s, and each corner's grid bench about 12 s, as schinv_1 (one process, 72 points) gives.

Each input pin and corner takes one process, so at these figures:

.. list-table::
   :header-rows: 1

   * - cells
     - input pins
     - side states
     - screened
     - full search
   * - the four cells of today
     - 13
     - 40
     - 8 core-minutes
     - 11 core-minutes
   * - the eleven cells of the plan
     - 27
     - 58
     - 15 core-minutes
     - 18 core-minutes
   * - the eleven and the four-bit group carry
     - 36
     - 399
     - 22 core-minutes, 11 minutes on 2 cores
     - 78 core-minutes

The seven core cells (two inverters, nand2_1, nor2_1, a21oi_1, o21ai_1 and schnand2_1) have 18 side states between them, counted with lullcarry.cells from the plan's functions, and the group carry 341 on 9 pins, of which G3 alone has 171. The screen keeps 111 of the library's 798 candidates a corner for the whole grid, and a few more where delays tie at the screen point. The process starts then cost 10 core-minutes, about half of the screened total. A new record of the twelve cells takes the full search, about 78 core-minutes, but only when a cell is drawn again.

Kit cells at our supply
-----------------------

The block keeps the kit's registers, clock tree and fill, and the kit-only block is built from kit cells alone, so every kit cell that either contains needs Liberty at our supply and corners. ``make kit-lib`` runs ``python3 -m lullcarry.characterise --library kit`` on the cells listed in block/kit_cells.txt, one name a line, and copies build/lib/kit/sky130_fd_sc_hd__CORNER.lib to views/lib/kit. The files are committed and not remade in CI. signoff/kit_hd.toml lists the same cells and simulates the committed files again on every landing.

.. list-table::
   :header-rows: 1

   * - use
     - cells (sky130_fd_sc_hd\_\_)
   * - clock tree and repair buffers
     - clkbuf_1, buf_1
   * - tie cell
     - conb_1
   * - kit-only block
     - inv_1, nand2_1, nor2_1, a21oi_1, o21ai_1, xor2_1, xnor2_1, fa_1, ha_1, maj3_1
   * - register
     - dfrtp_1, characterised with its constraints by its own module

The cells keep their kit names and the library is named sky130_fd_sc_hd__CORNER. The transistors are those of the kit's SPICE netlist (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice), read in place, which is also the netlist that signoff simulates. Pin names, directions, output functions and areas are read with liberty-parser from the kit's own sky130_fd_sc_hd__tt_025C_1v80.lib, so nothing of the kit is typed again. A cell with a ``ff``, ``latch`` or ``statetable`` group is sequential; the characteriser leaves it out and prints its name. The units, thresholds, gmin and measurement are those of our own cells.

Arcs whose output moves either way with the input, which are those of xor2_1, xnor2_1 and the SUM outputs of fa_1 and ha_1, are written with ``timing_sense : non_unate``. Every side state is run with both input edges, and each output edge takes, at each grid point, the figures of the side state and input edge that give that output edge with the longest delay. The kit's cells are not screened: every candidate runs on the whole grid, so the committed files stay those of the full search without a new ``make kit-lib``. The tie cell conb_1 has no inputs and no arcs. Its HI and LO keep the functions "1" and "0", and it gets only its leakage, from one operating point.

Kit grid
~~~~~~~~

The kit's grids are scaled from the fanout-4 delay and input capacitance of sky130_fd_sc_hd__inv_1 at each corner, from a chain of kit inverters in benches/characterise/kit_grid.sp.in. The input slew runs in six geometric steps from 0.25 to 30 fanout-4 delays, with a further point in the middle of each of the two slowest steps, and the load in six steps from 0.5 to 32 inverter input capacitances, with a further point in the middle of each of the two largest steps. Our cells drive kit cells in the accumulator with edges down to 40 ns at ss, so the input-slew axis starts with one more point at 0.002 fanout-4 delays (DR-23). Tables are therefore 10 by 9. The two added slews were needed because signoff found ha_1's SUM fall slew 8.2 % off between the last two slews at ss with 7 by 7 tables, and the two added loads because it then found the fall slew of a21oi_1 B1 to Y 5.0 % off between the two largest loads at ss (10.9 us, 33.1 fF) with 9 by 7 tables. The input charge of the grid inverter is taken on a ramp of 20 ns, because the charge of the 1 ps step that drives the chain was integrated 25 % short at ss (1.04 fF against 1.38 fF from the characteriser's own ramps).

The kit's rising edges, through hvt pFETs, are about 20 times slower than its falling ones at ss, while the time step of a point is scaled from the fanout-4 delay. A point whose output edge took fewer than 20 time steps between its slew thresholds is therefore run again with 1/20 of that edge as its step. Before this, signoff found the fall slew of a21oi_1 5.9 % long at a grid point at ss.

Axes of the committed files, from ``make kit-lib JOBS=8``:

.. list-table::
   :header-rows: 1

   * - corner
     - inv_1 fanout-4 delay
     - inv_1 input
     - input slews
     - loads
     - slowest output slew
   * - tt_025C_0v55
     - 473 ns
     - 1.42 fF
     - 0.946 ns, then 0.118 to 14.2 us
     - 0.709 to 45.4 fF
     - 8.79 us (xnor2_1 B to Y rise), 62 % of the axis
   * - ss_000C_0v55
     - 12.2 us
     - 1.38 fF
     - 24.4 ns, then 3.05 to 366 us
     - 0.690 to 44.1 fF
     - 281 us (xnor2_1 A to Y rise), 77 % of the axis

The characteriser fails when any output slew of any side state passes the last input slew, because the kit cells drive each other in the kit-only block.

The register takes the same grid with its first slew at 0.05 fanout-4 delays (about 24 ns at tt and 609 ns at ss). Only kit cells drive it, and in the accumulators kit gates gave its D pin edges from 0.1 fanout-4 delays. Its runs also take the first slew as the sharp edge of the pins that do not switch. In the first ``make kit-lib`` with the kit grid's 24 ns floor, the leakage run at ss left Q uncaptured; a run of the same leakage scenario alone, with an estimated register slew of 56 us, captured, so the cause was not found. The time step of a register edge run is held to 1/50 of the estimated output edge as well as 1/200 of the whole event. Without that, a clock ramp of 20 fanout-4 delays gave 2.5 time steps over Q's edge, and signoff found Q's fall slew at tt 6.8 % long at a grid point (9.53 us, 16 fF) and 21.9 % long between points.

Cost and sign-off
~~~~~~~~~~~~~~~~~

The 13 combinational cells hold 25 input pins with 55 side states. ``make kit-lib JOBS=6`` with 10 by 9 tables printed 88.0 core-minutes of ngspice for them and the register together and took 1,224 s of wall time on 6 workers, which projects to about 45 minutes on 2 cores. With 9 by 9 tables ``make kit-lib JOBS=8`` had printed 71.5 core-minutes in 863 s. Earlier runs of the combinational cells alone on 3 cores printed 28.3 core-minutes with 7 by 7 tables before the finer step for fast edges, 37.0 with it, and 48.1 with 9 by 7 tables.

``signoff run signoff/kit_hd.toml`` on the committed files with 10 by 9 tables, at the commit that added them, gave:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - logic
     - pass, 34 of 34 items, every listed cell at both corners
   * - liberty
     - pass, 92 of 92 items
   * - arcs
     - pass, 814 items. signoff notes that conb_1 has no arc, and that it compares setup, hold, recovery, removal, pulse width, capacitance, leakage and energy only roughly
   * - reference
     - not applicable: "corner tt_025C_0v55 was not compared: the kit ships none of its cells at tt, 0.55 V, 25 C; corner ss_000C_0v55 was not compared: the kit ships none of its cells at ss, 0.55 V, 0 C; no table was compared with the kit's"
   * - spec
     - pass, 10 of 10 rows: the register floor's headroom of 17.5 %, and the second simulation of inv_1, xor2_1 and fa_1 (worst leakage error 0.14 %, capacitance 1.4 %, energy 7.3 % of the cycle, all fa_1)

