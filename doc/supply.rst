Supply
======

lull_sc runs at VPWR = 0.55 V, with no supply tolerance, from 0 C to 85 C. Every Liberty table and block timing figure holds at 0.55 V only. A lower supply slows every cell, and the block's slack at the slow corner covers no supply tolerance. The block is timed from 0 C up only, and at -40 C it misses its 200 us period.

The supply is the highest 50 mV step that meets two bounds (Architecture of the lull_sc library, Operating point):

- it is at least 50 mV below the lowest threshold of the devices that our cells use, so that every device of our cells is in weak inversion at the typical corner;
- the floor, the lowest supply at which the kit's sky130_fd_sc_hd__dfrtp_1 still captures and holds data at ss, sf and fs at 0 C, alone and with one carry group of our cells between such registers, is at most the supply divided by 1.15, because the block keeps the kit's registers.

Wherever this note and sign-off speak of 15 %, they mean this bound. It is the same as a headroom, supply / floor - 1, of at least 15 %, and at 0.55 V it puts the floor at or below 0.55 / 1.15 = 0.4783 V.

Our benches, described below, put the first bound at 0.5613 V and the second at 1.15 x 0.4250 = 0.4888 V, which the register with one carry group sets (the register alone would allow 1.15 x 0.4074 = 0.4685 V). The highest 50 mV step between them is 0.55 V, which is the supply in the locked limits file, so no limit needs to be revised.

Threshold bound
---------------

The threshold is the gate voltage at which the drain current reaches 100 nA times W/L at abs(VDS) = 50 mV, at tt and 25 C. ``python3 -m lullcarry.vth`` finds it by a DC sweep and again by bisection on the current, and the two agree within 0.01 mV for every device below. The spec row vth_margin_majinv_1 holds the same figure on the extracted netlist of every cell.

.. table:: Thresholds at tt and 25 C, made by ``python3 -m lullcarry.vth``

   ==============  ======  ======  =============  ===================================
   device          W (um)  L (um)  threshold (V)  use
   ==============  ======  ======  =============  ===================================
   nfet_01v8_lvt   1       0.15    0.6113         reference, the widest n device allowed
   nfet_01v8_lvt   0.63    0.15    0.6134         drawn in lull_sc__majinv_1
   pfet_01v8       1       0.15    0.7663         reference
   pfet_01v8       0.42    0.15    0.7446         drawn in lull_sc__majinv_1
   pfet_01v8_lvt   1       0.35    0.3666         not used (doc/device_choice.rst)
   ==============  ======  ======  =============  ===================================

The lowest threshold in use is that of nfet_01v8_lvt. Our cells draw it at L = 0.15 um and at most 1 um wide, and its threshold falls with width, so the 1 um reference at 0.6113 V sets the bound. The supply must stay at or below 0.6113 - 0.050 = 0.5613 V, and the highest 50 mV step that does is 0.55 V. The device drawn today (0.63 um, 0.6134 V) would allow 0.5634 V and gives the same step.

Register bound
--------------

``python3 -m lullcarry.registerfloor`` finds the floor of the kit's sky130_fd_sc_hd__dfrtp_1 at ss, sf and fs, at the temperature of the slow corner (0 C) in the locked limits file. The register is read from the kit's hd SPICE library under $PDK_ROOT and the models from libs.tech/combined, and gmin is 1e-15 S as in characterisation and in sign-off's own simulations. The supply and temperature come from signoff/lull_sc.limits.toml.

We say the register captures and holds at a supply when, in one transient run at that supply, all of the following hold.

- RESET_B is low at the start and released a quarter period in. Q stays within 10 % of the supply of VGND up to the first active clock edge, although D has risen before it.
- D takes the values 1, 0 and 1, each a quarter period before its active edge and held for the rest of the period. The clock has a 50 % duty cycle and its active edges are at one, two and three periods.
- After each active edge Q is within 10 % of the supply from the captured value's rail at every time point from the falling clock edge up to the next active edge, or to the end of the run after the last. Capture must therefore complete within the high half of the period, and the value must survive the falling edge and the change of D.

The clock period is 400 times, and every input edge half, the register's clock-to-Q at the locked supply. That delay is measured first, in a run at the locked supply whose period starts at 10 us and grows four times per try, up to 8 tries, until the register passes. Each transient has exactly 4000 steps, so the time step is at most 0.4 of that delay. Clock-to-Q is taken from the clock's 50 % point to Q's 50 % point.

The floor is found by 7 steps of bisection between 0.30 V, which must fail, and the locked supply, which must pass. The reported floor is the lowest supply that passed, so it is at most 2 mV above the edge. A coarse sweep in 50 mV steps over the same range must fail at every point below some step and pass at every point from it up, and the bisection floor must lie above its highest failure, and the bisection's last failure below its lowest pass. The run fails otherwise. The bracket ends are shared by both searches, and no other point of the sweep lies on the bisection's path. Each corner runs in its own ngspice process and run folder, with the supply, period and edges set by alterparam and reset, and the corners run on at most two processes at a time.

.. include:: register_floors.inc

The worst floor is 0.4074 V, at sf. It must be at most the supply divided by 1.15, so the supply must be at least 1.15 x 0.4074 = 0.4685 V, and the lowest 50 mV step that meets this is 0.50 V. At 0.55 V the headroom is 0.55 / 0.4074 - 1 = 35.0 % (figure headroom_pct of the study), and at 0.50 V it would be 22.7 %. Note that sf has both the slowest clock-to-Q at the locked supply and the highest floor. The table was made by the command in its title at commit 3a51123 and took 36 s on 2 cores, 56 s of ngspice in all. The first table at the characteriser's gmin, made at commit 9b3def6 with a .lib line in place of the section's lines, gave the same figures in 57 s, because ngspice reads every section of the kit's model library for a .lib line.

The bench used to keep ngspice's default gmin of 1e-12 S. With that default the table made at commit 96c2140 gave 0.4680, 0.4621 and 0.4328 V at ss, sf and fs, close to the floors that the review of the plan measured (Design review of the lull_sc plan, DR-5: 0.467, 0.463 and 0.436 V). At 1e-15 S the floors are 84, 55 and 70 mV lower. The default shunts about 0.5 pA from every node at this supply (Characterisation).

Each process fails at its floor for a reason of its own, as the failing runs of the study show.

- At ss the register runs out of time. At 0.3820 V, the last failure of the bisection, Q is still falling, at 0.110 V, when the clock falls after the second edge, and it reaches VGND a quarter period later. Clock-to-Q at the floor is 4.8 ms against a half period of 6.1 ms, so this floor moves with the period.
- At sf the register does not take the 0 at the second edge. At 0.4055 V Q stays at the supply from the first edge to the end of the run. Above the floor the falling clock-to-Q grows as the supply falls, from 1.2 ms at 0.4250 V to 2.3 ms at 0.4094 V and 3.8 ms at the floor, while the rising clock-to-Q stays between 0.7 and 1.1 ms.
- At fs the register runs out of time on its rising output. At 0.3605 V Q is at 0.291 V when the clock falls after the first edge, short of its band at 0.324 V, and it reaches the supply a quarter period later. Clock-to-Q at the floor is 2.2 ms against a half period of 2.6 ms.

These levels are from the waveforms of the run that made the table.

Time scale
----------

The floors at ss and fs are set by clock-to-Q against the half period, and the one at sf by the capture of a 0, so every floor can move with the time scale. We ran the bench with other settings at commit 4d37b8a to choose the period, the edges and the step count.

.. table:: Floors with other time scales

   ==========================================================================  ======  ======  ======
   command                                                                     ss (V)  sf (V)  fs (V)
   ==========================================================================  ======  ======  ======
   ``python3 -m lullcarry.registerfloor``                                      0.3840  0.4074  0.3625
   ``python3 -m lullcarry.registerfloor --steps 16000``                        0.3840  0.4074  0.3625
   ``python3 -m lullcarry.registerfloor --ramp-factor 2``                      0.3840  0.4074  0.3625
   ``python3 -m lullcarry.registerfloor --period-factor 1600 --steps 16000``   0.3371  0.4309  0.3254
   ``python3 -m lullcarry.registerfloor --period-factor 100 --steps 1000``     0.4348  0.4465  0.4133
   ==========================================================================  ======  ======  ======

Four times the steps and four times slower edges move no floor. The period moves every floor. Four times the period, at the same step per delay, lowers the floors at ss and fs by 47 and 37 mV, because they are set by timing, and raises the one at sf to 0.4309 V. At 0.4289 V, the last failure of that run at sf, the register loses its held 1 while the clock is still low. Q follows D to VGND about 16 ms after D falls and before the second edge. A quarter of the period raises every floor, by 51, 39 and 51 mV, and sf stays the worst. Every floor in the table lies below the bound of 0.4783 V, the highest at 0.4465 V. The runs took 123 s on 2 cores with four times the steps, 45 s with the slower edges, 103 s with four times the period and 29 s with a quarter of it.

The period stays at 400 times clock-to-Q at the locked supply, and the bound run in sign-off takes its period the same way, so the row judges the register on the study's time scale. At sf a longer low phase of the clock after D changes gives the register more time to lose its value, so a slower clock than the bench's raises that floor.

Sign-off
--------

Sign-off does not search for this floor. It runs the [[bench]] register_floor of signoff/kit_hd.toml, which is ``python3 -m lullcarry.registerfloor --bound`` on the netlist that sign-off passes, the kit's SPICE netlist of the cell. The row is in the kit's configuration because sign-off binds a row only to a cell of its own configuration, and the register is the kit's. The bench runs once, under the slow corner, and sets ss, sf and fs itself. At each process it calibrates the period at the locked supply exactly as the study does, and then judges one run at the locked supply and one at the bound, 0.55 / 1.15 = 0.478261 V, which goes to ngspice unrounded. Both runs use the study's deck, period, time step, gmin and judge. The period is not calibrated at the bound, because clock-to-Q there is six to seven times that at the locked supply, and the longer period found there would move every floor (Time scale).

The bench prints the bound (bound_v), each process's verdict at the locked supply and at the bound (pass_supply_ss, pass_bound_ss and so on, 1 for a pass), the count of processes that fail at the bound (bound_failures), and the period and clock-to-Q at the locked supply. The spec row register_floor_bound holds bound_failures at 0. This is a run at the bound and not a floor, with the limits that the section on the carry group's sign-off gives below, and the floors in the table come from the study alone.

Before any run the bench makes a record of what it runs on and compares it with the one in doc/register_floors.inc, which the study writes below its command. The record holds the sha256 of the register's text from .subckt to .ends, of the process sections of the combined models at ss, sf and fs and of every file that they read, and of the decks at the three processes with $PDK_ROOT and $NETLIST in place of the paths of the machine, with ngspice's version and the settings of the period, edges, steps, calibration, rail band, bracket, bisection and sweep. Sign-off's copy of the register names the cell after .ends, and that word is left out of the digest, so the copy and the kit's library give the same record. The bench fails, naming every entry that differs, when the records do not match, and when the table or its record is missing or unreadable, so CI fails when the study is stale.

``signoff sim signoff/kit_hd.toml register_floor --corner ss_000C_0v55`` at commit 4d37b8a met the row with every process passing at the bound, with the same periods and clock-to-Q at the locked supply as the study. It took 30 s on 2 cores, 42 s of ngspice in all, in 15 transient runs. Each process takes two to four calibration runs and two at the bench period, where the study takes 15 to 17 runs. Within ``signoff run signoff/kit_hd.toml --only spec`` at commit 9d8c59a, which met all ten rows of the configuration in 161 s on 2 cores, the bench took 25 s.

The bench fails when ngspice reports an error or a warning other than the BSIM4 parameter check that the ss models print on loading (Eta0 negative), when a waveform is missing, garbled or coarser than its step limit, when the register fails at the locked supply, and on a stale or unreadable study record. The study also fails when the bracket or the coarse sweep does not hold. The tests give the bound run a synthetic register whose floor lies just above and just below the bound, one that fails at the locked supply, processes that differ in both orders, and changed, missing and garbled inputs and records.

Register with one carry group
-----------------------------

In the block the kit's registers feed our cells and take their sums, so ``python3 -m lullcarry.groupfloor`` finds the floor of both together. It places one true group of the adder map (block/synth/adder_map.v) between three sky130_fd_sc_hd__dfrtp_1 and adds the fixed word 01 on every active clock edge. Two registers hold the sum, and the third takes the group's carry out through a kit inverter, as the map gives it for a true group. Our cells come from their extracted netlists (build/extracted, or the files given with ``--netlist``), and the registers and inverters from the kit's hd SPICE library.

.. table:: The accumulator of the bench

   ======================  ========================  ========================================================
   instance                cell                      connections
   ======================  ========================  ========================================================
   xreg_q0, xreg_q1        sky130_fd_sc_hd__dfrtp_1  D from d0 and d1, Q to q0 and q1
   xreg_qcarry             sky130_fd_sc_hd__dfrtp_1  D from dcarry, Q to qcarry
   xgroup                  lull_sc__gcarry2inv_1     G1 low, P1 q1, G0 q0, P0 high, CIN low, COUT_N carry_n
   xcarry0                 lull_sc__majinv_1         A q0, B high, CIN low, COUT_N carry0_n
   xcarry0_inv             sky130_fd_sc_hd__inv_1    carry0_n to carry0 (the group inverter)
   xsum0                   lull_sc__suminv_1         A q0, B high, CIN low, COUT_N carry0_n, SUM_N sum0_n
   xsum1                   lull_sc__suminv_1         A q1, B low, CIN carry0, COUT_N carry_n, SUM_N sum1_n
   xsum0_inv, xsum1_inv    sky130_fd_sc_hd__inv_1    sum0_n to d0, sum1_n to d1
   xcarry_inv              sky130_fd_sc_hd__inv_1    carry_n to dcarry
   ======================  ========================  ========================================================

The word is tied to B, so the map's generate and propagate signals, G = A & B and P = A | B, reduce to a register output or a rail and need no gates. The carry into the group is low. CLK and RESET_B reach every register from ideal sources.

The registers are reset low and released a quarter period in. After the five active edges they must hold 01, 10, 11, 00 and 01 (bit 1, bit 0), with the carry out high after the fourth edge only. Bit 0 carries out at the second and fourth edges and the group at the fourth, and each register captures a 1 and later a 0. The judge is that of the register bench: every Q lies within 10 % of the supply from VGND up to the first active edge, and after each active edge within 10 % of its expected rail from the falling clock edge up to the next active edge, or to the end of the run after the last. Clock-to-Q is that of the slowest register. Between an active edge and the next, the first time that any D crosses half the supply is reported as the first D change, which races the registers' hold, and the last time as the settled sum.

The time scale is the register bench's. The period is 400 times, and the clock and reset edges half, the slowest clock-to-Q at the locked supply, found by the same growing calibration. Each run has 6000 uniform time steps, 1000 a period. That step is 0.4 clock-to-Q, which is longer than a gate of the group at fs, where the sum of bit 1 settles 2.9 us after the slowest Q at 0.55 V. The deck therefore holds a voltage source with nothing connected, and ngspice takes a time point at each of its corners. They split each active clock edge into ten parts and then follow it at 100 points over 1 % of the period. None lies on a corner of the clock, because ngspice crawls between two breakpoints that nearly meet and prints its time points there with equal times, which the waveform check rejects. The models are the kit's combined library with the process section, and gmin is 1e-15 S as in characterisation and in sign-off's own simulations. The search, the coarse sweep and their checks are those of the register bench.

.. include:: register_floors_group.inc

The worst floor is 0.4250 V, at sf, and it lies below 0.55 / 1.15 = 0.4783 V. The supply could fall to 1.15 x 0.4250 = 0.4888 V, and at 0.55 V the headroom is 0.55 / 0.4250 - 1 = 29.4 % (figure headroom_pct of the study). The register alone would allow 0.4685 V, so the carry group sets the lowest supply. The table was made by the command in its title at commit 3a51123, on the netlists that ``signoff extract`` wrote for ``make models`` at commit 07332e6, and took 217 s on 3 cores, 613 s of ngspice in all. At commit 012df82, with a .lib line in place of the model section's lines, the same floors took 578 s on 2 cores and 842 s of ngspice.

Against the table made at commit dc26211, ss and sf keep their floors, and fs moves up by one bisection step, from 0.3742 to 0.3762 V. The bisection's point at fs is 0.37421875 V, and the edge lies within a microvolt of it. We ran the bench's deck at fs at commit 012df82 on the current netlists at fixed supplies, and the accumulator failed at 0.3742 and 0.37421 V and passed at 0.37422 V and at every point up to 0.3760 V. At 0.37421875 V it fails, because q1 is still rising when the clock falls after the second edge and lies 1.7 mV short of its band. The bench used to pass the supply to ngspice with six decimals, and at 0.374219 V, 0.25 uV higher, q1 lies 1.6 mV inside the band at that moment and the run passes. The layouts of lull_sc__suminv_1 and lull_sc__gcarry2inv_1 were also redrawn after dc26211, and with the netlists extracted at dc26211 the point passes unrounded too. The floor at fs is therefore known to one bisection step, as the search promises, and no better.

Each corner fails at its floor for a reason of its own, as the failing runs of the study at commit dc26211 show.

- At ss the registers run out of time. At 0.3840 V q0 is still rising, at 0.3376 V, when the clock falls after the first edge. Clock-to-Q at the floor is 5.3 ms against a period of 14.5 ms, so this floor moves with the period.
- At sf a register loses a held low after the clock falls, while its master takes the opposite value. At 0.4230 V q0 leaves the band 0.02 periods after the falling edge that follows the second active edge, and rises to the supply.
- At fs lull_sc__majinv_1 can no longer pull COUT_N low with A and B high and CIN low. At 0.3723 V carry0_n sits at 0.1955 V through the period after the first edge, the group inverter brings carry0 only to 0.26 V by the second edge, d1 stays low, and bit 1 misses the carry out of bit 0. At 0.3742 V, the floor of that study, carry0_n still sits at 0.1713 V, and d1 reaches the supply late in the period. These levels are from a run of the bench's deck at fs and the bench period, at commit dc26211, with the group's inner nets written out.

Both benches run at gmin = 1e-15 S. The accumulator's floors lie 2 to 18 mV above those of the register alone (0.3840, 0.4074 and 0.3625 V at ss, sf and fs), and sf is the worst process of both.

At fs and 0 C the DC floors of our cells, in the section below, are 0.3928 to 0.4177 V, above the group's floor there. That of lull_sc__majinv_1 is set by the vector that fails here, and the accumulator still counts below it because the kit inverter that follows turns a level of 46 % of the supply the right way. The word 01 with the carry in low applies only some of the other cells' vectors, and those of lull_sc__suminv_1 and lull_sc__gcarry2inv_1 are set by vectors that this bench never applies (A, B and CIN high with COUT_N low for the sum stage). An accumulator that adds other words can therefore fail at fs above 0.3762 V. At 0.4177 V the supply would still keep 31.7 % of headroom.

Time scale of the carry group
-----------------------------

We ran the bench with other settings at commit dc26211 to check the time points.

.. table:: Floors of the carry group with other time scales

   =====================================================  ======  ======  ======
   command                                                ss (V)  sf (V)  fs (V)
   =====================================================  ======  ======  ======
   ``python3 -m lullcarry.groupfloor``                    0.3859  0.4250  0.3742
   ``python3 -m lullcarry.groupfloor --fine-steps 400``   0.3859  0.4250  0.3742
   ``python3 -m lullcarry.groupfloor --steps 24000``      0.3859  0.4250  0.3742
   ``python3 -m lullcarry.groupfloor --ramp-factor 2``    0.3859  0.4250  0.3742
   =====================================================  ======  ======  ======

Four times the fine points, four times the uniform steps and four times slower clock edges move no floor. The first two move the delays at the locked supply by at most 0.5 us, while the slower edges lengthen clock-to-Q, and with it the period, by about half at ss and fs (26.3 against 17.0 us at fs). ``python3 -m lullcarry.groupfloor --fine-steps 0`` fails, because at fs bit 1 does not take its carry at the second edge at 0.55 V with the bench period. At that edge q0 falls before q1 rises, so d1 dips low from 12.1 us after the clock's 50 % point (the first D change in the table), 4.9 us before the slowest Q crosses half the supply. The uniform step there is 5.6 us, and in that run q1 never rises after the second edge. The fine points after each edge are there for this race.

The race is also the block's hold margin at fs. Its first D change comes 12.1 us after the clock, and the registers must not take it. The kit's Liberty at our supply covers tt and ss only, so the register's hold time at fs is not known, and this bench shows only that the registers hold at fs in this circuit.

The run times were 480 s on 2 cores for the bench as it stands, 868 s with four times the fine points and 1507 s with four times the uniform steps.

Sign-off of the carry group
---------------------------

Sign-off does not search for this floor. It runs the [[bench]] register_floor_group of signoff/lull_sc.toml, which is ``python3 -m lullcarry.groupfloor --bound`` on the three cells that sign-off extracts and passes in one file. The bench runs once, under the slow corner, and sets ss, sf and fs itself. At each process it calibrates the period at the locked supply exactly as the study does, and then judges one run at the locked supply and one at the bound, 0.55 / 1.15 = 0.478261 V, which goes to ngspice unrounded. Both runs use the study's deck, period, time step, fine points, gmin and judge. The period is not calibrated at the bound, because this floor is set by timing, and the longer period found there could pass where the study fails.

The bench prints the bound (bound_v), each process's verdict at the locked supply and at the bound (pass_supply_ss, pass_bound_ss and so on, 1 for a pass), the count of processes that fail at the bound (bound_failures), and the period, clock-to-Q, first D change and settled D at the locked supply. The spec row register_floor_group_bound holds bound_failures at 0. Like the study, the bench fails when the accumulator fails at the locked supply.

This is a run at the bound and not a floor, and the floors in the table above come from the study alone. When the verdict rises monotonically with the supply, a pass at the bound is the same as a floor at or below the bound. The study reports the lowest supply that passed its bisection, which lies up to 2 mV above the edge, so a reported floor less than one bisection step above the bound can still pass here. Two supplies cannot show a verdict that moves back and forth with the supply, which only the study's coarse sweep looks for.

The table's source holds, below the command, a record of what the study ran on.

.. table:: The study record in doc/register_floors_group.inc

   ==================  =============================================================================================
   entry               holds
   ==================  =============================================================================================
   cell CELL           sha256 of each of our three cells, the text from .subckt to .ends with trailing blanks dropped
   models ss, sf, fs   sha256 of the names under $PDK_ROOT and the digests of the process section of the combined
                       library and of every file that it reads, in reading order (118 files at each process)
   kit library         sha256 of the kit's hd SPICE library
   deck                sha256 of the bench's decks at ss, sf and fs, with $PDK_ROOT and $NETLISTS in place of the
                       paths of the machine
   simulator           ngspice's version, as ``ngspice -v`` prints it
   setting NAME        the period and edge factors, the step counts, the fine window and edge split, the
                       calibration, the rail band, the bracket, the bisection steps and the sweep step
   ==================  =============================================================================================

Before any run, the bound run makes the same record from the netlists, kit and settings that it runs on. It fails, naming every entry that differs, when the record in the table does not match, and when the table or its record is missing or unreadable, so CI fails when the study is stale. The study must then be run again. Sign-off's netlist holds the three cells in one file under its own run folder, and each cell's text from .subckt to .ends is the same as in build/extracted/CELL.spice, byte for byte, so both give the same record. We compared them at commit 012df82. The record does not cover the bench's own code, such as the judge, the search and the way that the supply is written to ngspice, and a change there needs the study too, as the change at fs above shows.

``signoff sim signoff/lull_sc.toml register_floor_group`` at commit 7bd1b44 met the row with every process passing at the bound, with the same periods and clock-to-Q at the locked supply as the study. It took 113 s with two ngspice processes busy, 179 s of ngspice in all, against 464 s for the floor search that sign-off ran before. Each process takes two to four calibration runs and two at the bench period, where the study takes 15 to 17 runs.

The bench fails on the same conditions as the register bench. It also fails when a netlist is missing or unreadable, when it defines one of the three cells other than exactly once, with other ports, or with a line that is not a four-terminal device, a resistor or a capacitor, and when a D that must change does not cross half the supply before the next active edge. Its tests plant the fault tests/faults/group_no_inverter.patch, which leaves out the group inverter, and one run at 0.55 V at ss on the schematic netlists must then fail at the first edge. Other tests give the bound run a synthetic accumulator whose floor lies just above and just below the bound, one that fails at the locked supply, processes that differ in both orders, and changed, missing and garbled inputs and records.

Minimum supply of the cells
---------------------------

A cell is functional at a supply when, for every input vector with each input at VGND or at that supply, every output settles within 10 % of the supply from the rail that the cell's function gives (Architecture of the lull_sc library, Cells). The settled level is the DC operating point of the vector. Our cells are static CMOS, and a Schmitt cell with its input at a rail has one stable state, so the operating point is the level that the output settles to.

``python3 -m lullcarry.minvdd`` places one instance of the extracted cell for each input vector in one deck, and each supply is one operating point of all of them. The floor is found by 10 steps of bisection between 0.05 V, which must fail, and the locked supply, which must pass, so it is at most 0.5 mV above the edge. The reported floor is the lowest supply that passed, and the bench names the output and vector farthest from their rail at the last supply that failed. A sweep in 25 mV steps over the same range must pass at every point from its lowest pass up. Its lowest pass and the point below it must bracket the bisection, which means that the point below lies under the floor and the lowest pass lies above the bisection's last failure. The second bound is taken from the last failure because a point of the sweep can fall between the last two points of the bisection.

The run fails on any ngspice error or warning, on a level that is missing or unreadable, when the supply node is not at the value set, when either end of the bracket gives the wrong verdict, when the sweep is not monotonic and when it does not bracket the bisection. Each corner runs in its own ngspice process, with the kit's combined models and gmin = 1e-15 S as in characterisation, and two processes run at a time unless ``--jobs`` says otherwise. The deck takes the lines of the corner's section of sky130.lib.spice with their paths made absolute rather than a .lib line, because for a .lib line ngspice reads the files of all 19 sections of the library, about 10 s a process, and keeps one.

The judged figure is the floor at ss and 0 C, the slow corner of the locked limits file. With ``--every-corner``, and always with ``--table``, the bench also finds the floors at sf and fs at 0 C, and at ss, sf and fs at 85 C, the top of the temperature range. It sets those five corners itself from the sections of sky130.lib.spice. The table below was written again by ``python3 -m lullcarry.minvdd --table`` at commit a0c963b, with the sections loaded line by line, and came out the same. It took 39 s on 2 cores.

.. include:: minvdd.inc

The worst corner is fs at 85 C for every cell. The kit's fs parameters raise the nfet_01v8_lvt threshold by 27 mV and lower the magnitude of the pfet_01v8 threshold by 37 mV, so the floor at fs is set by a low output that a stack of n devices pulls down against an off p network. The three-deep stacks need the most: lull_sc__suminv_1 needs 0.4934 V with A, B and CIN high, and lull_sc__gcarry2inv_1 0.4895 V through P1, P0 and CIN. At fs and 85 C the supply is therefore only 11.5 % above the highest floor, against 19.5 % for lull_sc__majinv_1. At the slow corner every floor lies between 0.0666 and 0.1633 V, well within the row's 0.40 V and the stretch row's 0.25 V. No row judges fs, because the specification names the slow corner for this figure.

Under sign-off the bench is the [[bench]] minvdd_CELL of signoff/lull_sc.toml for each cell, run on the netlist and the model header that sign-off passes. It finds and prints each cell's floor, and these rows are not runs at a bound. The rows minvdd_CELL (at most 0.40 V) and minvdd_stretch_CELL (at most 0.25 V, printed only) judge minvdd_v at ss_000C_0v55 alone, so sign-off runs the bench at that corner only, and there the bench finds that corner's floor alone. This takes one ngspice process of 29 operating points a cell. The bisection needs 12 of them, the two ends of its 0.5 V bracket and 10 steps down to 0.5 V / 2^10 = 0.49 mV, and the sweep adds the 17 of its 21 points that the bisection does not visit. ``signoff run signoff/lull_sc.toml --only spec`` at commit dfd0173, held to 2 cores, gave the same floors as at commit 9da2fbe, 0.1413 V for lull_sc__majinv_1 as in the table above, and took 1.8 s to 9.7 s a cell. At 9da2fbe the bench also ran the five other corners, each loading the kit's library through a .lib line, and took 59 s to 104 s a cell. Run at another corner with ``--corner``, the bench prints that corner's floor alone, and ``signoff sim signoff/lull_sc.toml minvdd_majinv_1 --corner tt_025C_0v55`` gave 0.1892 V at tt and 25 C in about 1 s.
