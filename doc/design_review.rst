Design review
=============

The library's plan was reviewed before any design work by reviewers who were given only the customer's requirements and the plan. They worked concrete cases through it and reported faults that they could show. Every finding below changed the plan, and no requirement was eased. Later findings, from the project's own runs and from a second reading of the plan, are entered in the same table.

Severity is high where the design would fail sign-off or compute wrong results, and medium where a check would miss a fault or a figure would be wrong.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The two-bit group-carry function is not self-dual (f(1,0,0,0,0) and f(0,1,1,1,1) are both 1). As a mirror gate both networks conduct on 10 of the 32 vectors, and at (0,1,0,1,1) the output sits mid-rail. The logic check would fail with no fault planted.
     - high
     - lull_sc__gcarry2inv_1 is a plain complementary gate with a series-parallel dual pull-up. The complemented mapping (K1, !G1, K0, !G0, !CIN) is kept, because G never exceeds P.
     - signoff logic on lull_sc__gcarry2inv_1 at tt_025C_0v55 and ss_000C_0v55, whose walk visits all 32 vectors. Unit tests in tests/test_carry_chain.py: test_alternating_chain_adds_every_operand_pair drives a true group and a complemented group of the cells' Verilog models through every pair of 4-bit operands and both carries in, and test_complemented_group_carry_is_the_true_carry works the complemented mapping on all 32 operand cases. The fault gcarry2_swap_g1_p1 (G1 and P1 exchanged in the layout) is caught by lvs and by logic.
   * - DR-2
     - In a true-polarity group the carry cell gives !C1, while the upper bit's sum stage needs C1 with !C2 or the complement of all four. With all inputs at 0 the bit-1 sum is 1, and 16 of the 32 vectors are wrong. DRC and LVS of the block would not see it.
     - high
     - One inverter per group on the carry inside the group, off the group-to-group path, and each bit's sum polarity stated.
     - ``make block-function`` (``python3 -m lullcarry.blockfunction``): each routed netlist against the RTL over 20,000 seeded events, a 4-bit build through the same map on every pair of total and word, and a Yosys proof of the mapped 16-bit adder against ``$add``. The fault entries adder_map_no_group_inverter_exhaustive and adder_map_no_group_inverter_proof drop the inverter and must be caught by both. The register floor with one carry group (``python3 -m lullcarry.groupfloor``) runs one true group with its inverter at transistor level, and its test test_accumulator_without_the_group_inverter_fails plants tests/faults/group_no_inverter.patch.
   * - DR-3
     - The flow's synthesis script turns ``$alu`` into a Kogge-Stone ``$lcu`` and runs ABC before it applies ADDER_MAP_FILE, so an adder map there places no lull_sc carry cell.
     - high
     - The ``$alu`` map goes in through SYNTH_OPERATIONS_ARGS as ``-extra-map``.
     - ``make block-function`` counts 8 group-carry, 8 carry and 16 sum cells in the flow's synthesised netlist of ``accumulator`` and 16 full adders in that of ``accumulator_kit``. signoff routed finds every row cell in the routed block.
   * - DR-4
     - Table grids scaled from our inverter's FO4 delay do not reach the kit's cells. At ss, 0 C and 0.50 V the kit's registers drive our first carry stage with 67 to 78 us slews, and OpenSTA would read the block comparison off the table's end without a warning.
     - high
     - Each library's grid is scaled from its own FO4. Our input-slew axis reaches the slowest kit driver at full load, and the block timing report fails on any arc read outside its table.
     - ``python3 -m lullcarry.characterise`` ends our slew axis at 1.1 times the output slew of dfrtp_1 driving 20 fF at each corner (62.2 us at ss and 0 C), and fails if any of our own output slews leaves the axis. Unit test test_slew_axis_reaches_the_register. ``python3 -m lullcarry.blocktiming`` fails on any arc of a reported path read outside its table (DR-23 for the other end of the kit's axis).
   * - DR-5
     - At 0.50 V the kit's dfrtp_1 had 6 % to 8 % of supply headroom at ss and 0 C, and sf is its slowest corner.
     - high
     - Supply 0.55 V. The supply must also be 15 % above the register's floor at ss, sf and fs at 0 C.
     - The study ``python3 -m lullcarry.registerfloor`` on benches/register_floor at gmin 1e-15 S: floors of 0.3840, 0.4074 and 0.3625 V at ss, sf and fs, 0 C, cross-checked by a coarse sweep, and 35.0 % of headroom at 0.55 V against the 15 % required (at ngspice's default gmin the same bench gave 0.4680, 0.4621 and 0.4328 V). In sign-off the spec row register_floor_bound of signoff/kit_hd.toml, a run at the bound against the study's record. The register with one carry group of our cells (``python3 -m lullcarry.groupfloor``): the study's floors of 0.3859, 0.4250 and 0.3762 V, and 29.4 % of headroom, and in sign-off the spec row register_floor_group_bound, a run at the bound (DR-28). doc/supply.rst derives the supply from both bounds.
   * - DR-6
     - One ngspice process per point costs 4.5 to 7 s of model loading each, which puts characterisation far over the CI budget, most of all on 2 cores.
     - high
     - Every point of an arc at a corner in one process, a core-minute budget with a 2-core column, and the kit cells' Liberty committed and remade only when its cell set changes.
     - ``python3 -m lullcarry.characterise`` runs every point of one input pin at one corner in one ngspice process in pipe mode, one process a worker. CI logs the time of the characterisation step. ``make kit-lib`` commits the kit cells' Liberty (71.5 core-minutes, not in CI), and signoff/kit_hd.toml simulates it again on every landing.
   * - DR-7
     - The kit-only block takes the same RTL, which instantiates the Schmitt cells by name, so its synthesis stops on a missing module.
     - medium
     - The event front end is its own module, with a kit variant chosen by a define.
     - ``make blocks`` builds ``accumulator_kit`` and ``accumulator_stock`` with ``KIT_FRONTEND`` defined, and ``make block-function`` simulates them against the RTL.
   * - DR-8
     - The planted degree fault cannot be caught when the layout check compares only break counts, because the miscounted carry network still gives 0 breaks.
     - medium
     - The layout check also holds the planner to its own graph: the degree sum, the parity of the odd vertices and the trail bound.
     - Not yet built (diffusion planner): the fault entry for the degree patch.
   * - DR-9
     - Constant-current and maximum-gm thresholds mark different points. On pfet_01v8_lvt they differ by over 100 mV, so a 60 mV agreement between them cannot hold.
     - medium
     - The cross-check is the same constant-current definition reached by bisection, within 5 mV. Maximum-gm is reported beside it as a different method.
     - ``python3 -m lullcarry.vth``: sweep and bisection agree within 0.01 mV on every device, and maximum-gm lies 118 mV above the constant-current value on pfet_01v8_lvt. Unit tests in tests/test_vth.py hold the agreement limit from both sides and check both methods against hand values.
   * - DR-10
     - A 5 by 5 grid of the kit's inv_1 at ss and 0 C is 8.6 % off between grid points, and signoff tests kit tables between points.
     - medium
     - Kit tables are 9 by 9, ours 6 by 6. The kit axes take six geometric steps with a point added in the middle of each of the last two, because 7 by 7 tables still left ha_1's SUM slew 8.2 % and a21oi_1's fall slew 5.0 % off between points at ss.
     - signoff arcs on signoff/kit_hd.toml at both corners, 724 of 724 items, on the Liberty of ``make kit-lib`` (doc/characterisation.rst, Kit cells at our supply).
   * - DR-11
     - Magic writes lvtn as the lvt device grown by 0.18 um. A gate 0.18 to 0.37 um from a side edge leaves two of our cells abutted with lvtn closer than lvtn.2 allows.
     - medium
     - Every gate keeps at least the kit's 0.395 um from the side edges, and our own cells join the abutment study in both flips.
     - signoff abutment on every pair of lull_sc__majinv_1, lull_sc__suminv_1, lull_sc__gcarry2inv_1 and lull_sc__schinv_1, and on each with inv_1, nand2_1 and dfrtp_1, in every flip, in KLayout's deck and Magic's rules. ``make implants`` places each of our cells beside, above, below and corner to corner with each other and with kit cells. The template takes the 0.395 um from the kit's layouts (doc/template.rst), and ``lull_gate_edge`` holds every gate of every cell to it.
   * - DR-12
     - A planner that orders distinct gate nets cannot express the carry gate's single line, in which two nets each drive two devices.
     - medium
     - The planner searches sequences of poly columns, with repeats allowed.
     - Not yet built (diffusion planner): the carry-gate unit case.
   * - DR-13
     - In Liberty the Schmitt cells look like a plain inverter and nand2, so the resizer could swap or size them.
     - medium
     - Schmitt instances are dont_touch and in DONT_USE.
     - ``python3 -m lullcarry.blockfunction schmitt`` in ``make block-function`` finds every Schmitt instance of the RTL in the routed netlist under its own name and cell. block/dont_touch.tcl marks it dont_touch before the floorplan (DR-25).
   * - DR-14
     - The threshold bench measured nfet_01v8_lvt at L = 0.15 um only. Its threshold falls with length and width (0.618 V at W = 0.42 um, 0.602 V at W = 2 um, 0.533 V at L = 0.25 um), so a cell drawn with a longer or wider device could sit in moderate inversion at 0.55 V while the bench passed.
     - high
     - The threshold is measured at every W and L in each cell's extracted netlist, and a spec row requires at least 50 mV above the supply. Cells draw nfet_01v8_lvt at L = 0.15 um and W up to 1 um.
     - Spec row vth_margin_majinv_1 (63.4 mV at W = 0.63 um), and the fault long_gate, which draws every gate 0.25 um long and is caught at -1.9 mV.
   * - DR-15
     - Rows are flipped and share rails, so a cell meets its own mirror image across the VGND edge. With n channels 0.235 um above that edge, Magic's grown lvtn stops 0.055 um short of it on both sides, 0.11 um apart, under lvtn.2. The plan's abutment study looked only along the row. Found by signoff abutment on the first layout. A first fix drew lvtn as a band from the VGND edge, and a placement of two of our cells corner to corner across VGND then left the bands touching at a point (lvtn.1a, lvtn.2).
     - medium
     - n channels start 0.37 um above the VGND edge, so Magic's lvtn keeps 0.19 um from it and never reaches a cell edge.
     - signoff abutment, and ``make implants`` in ``make check``, whose corner placements across VGND go through the front-end group of the kit's sky130A.lydrc (lvtn.1 on a corner touch) and the notch rule of ``python3 -m lullcarry.implants`` (lvtn.2).
   * - DR-16
     - Every kit cell, taps and fill included, draws hvtp from edge to edge up to the VPWR edge, and our pfet_01v8 cells draw none. Where two of our cells meet corner to corner across VPWR, the kit hvtp of the two other quadrants touches at a point (hvtp.1, hvtp.2). The sign-off's abutment check places no such corner.
     - high
     - Our cells draw a 0.38 um hvtp band along the VPWR edge, edge to edge, and the p channels stop 0.18 um below it (hvtp.4).
     - ``make implants`` in ``make check``, and the fault no_hvtp_band, which removes the band and is caught there by the front-end group of the kit's sky130A.lydrc (hvtp.1) and by the notch rule of ``python3 -m lullcarry.implants`` (hvtp.2). A tool row in signoff/pending records that the sign-off does not check these placements.
   * - DR-17
     - lvtn.9 (lvtn to hvtp, 0.38 um) is checked by neither the kit's KLayout deck nor Magic on the drawn layers. The lvtn of an outer gate 0.395 um from the side edge came within 0.185 um (with the lvtn band) or 0.356 um (with 0.42 um n channels) of a kit neighbour's hvtp, and both tools passed it.
     - medium
     - The outer gates keep lvtn.9 from the kit's hvtp at the side edge, computed from the n band by ``lull_gate_edge`` (0.555 um for 0.63 um n channels).
     - The own placement check, with a unit case of lvtn.9 at 0.356 um taken from this layout.
   * - DR-18
     - The plan's exploratory inverter (p 1.0 um, n 0.42 um) keeps only 25 mV of static noise margin at fs and 85 C, where the p device carries 52 times the n device's on-current.
     - medium
     - The device study's sizing rule gives the p and n devices of each stack position widths in the ratio 0.42 to 0.63 um, which keeps at least 55 mV at every corner and temperature. The n band is then taller than the kit's, and ``lull_diff_edge`` and the raised nwell keep diff/tap.9 and the nsdm spacing at the side edges.
     - ``python3 -m lullcarry.devicestudy`` (doc/device_choice.rst), and signoff drc and abutment on lull_sc__majinv_1.
   * - DR-19
     - The kit's default gmin of 1e-12 S puts about 0.5 pA on every node at 0.55 V. The carry cell leaks 0.16 pW with every input low at tt and 25 C, and 0.80 pW was characterised with the default, so most of the Liberty's leakage was the simulator's shunts.
     - medium
     - Characterisation, the cross-check and every signoff simulation run with gmin = 1e-15 S.
     - signoff arcs (leakage at the configured gmin and at 1e-15 S agree), and the unit test that the characteriser's option equals the [spice] option of signoff/lull_sc.toml.
   * - DR-20
     - A transient that stops as soon as the output has settled can stop before a slow input ramp ends. At ss and 0 C the carry cell's input charge then came out 4 % to 7 % below the quasi-static charge, and the energy of the edge was short by the same cause.
     - medium
     - A transient stops only once the input ramp has ended and the output lies within 1 % of the supply of its final level.
     - Spec rows capacitance_crosscheck_majinv_1 (within 5 %) and energy_crosscheck_majinv_1 (within 10 % of the cycle's energy) at both corners, from ``python3 -m lullcarry.crosscheck``.
   * - DR-21
     - The characteriser counted an edge's energy only until the output had settled. Inner nodes of the n stacks that the output pulls up through n devices are then still 220 mV to 250 mV below their final levels and creep on for thousands of delays. The energy cross-check, which counts 20 delays after the ramp, found lull_sc__gcarry2inv_1 P0 to COUT_N rise 11.7 % (tt) and 11.3 % (ss) of the cycle's energy low, over the specification's 10 %, and lull_sc__suminv_1 9.2 % to 9.4 % low.
     - medium
     - Each edge's energy is counted until 20 of the arc's own delays after the output has settled, from a second run of the edge whose step is 1/10 of the delay. Counting until every node settles was measured and not taken, because it needs thousands of delays and more than 5,000 at ss.
     - Spec rows energy_crosscheck_majinv_1, energy_crosscheck_suminv_1 and energy_crosscheck_gcarry2inv_1 at both corners, from ``python3 -m lullcarry.crosscheck``; unit tests of the characteriser on the tail's window, step, step limit and unreadable output.
   * - DR-22
     - The capacitance cross-check integrated AC capacitance along a DC sweep of the pin. A Schmitt cell's output jumps at its threshold, and the charge that the jump couples back into the input appears at no DC point. The Liberty capacitance of lull_sc__schinv_1 came out 17.0 % to 17.8 % above the sweep, while a slow transient ramp agrees with it within 4.3 %.
     - medium
     - The second method is the charge into the pin over a ramp of 1000 table delays up to the supply and back down, each edge held to its own Liberty capacitance. On lull_sc__majinv_1 it gives 1.6 % and 2.0 % at tt and ss, against 2.8 % from the sweep.
     - Spec rows capacitance_crosscheck_CELL (within 5 %) at both corners; unit test test_quasi_static_charge_of_a_capacitor_in_ngspice holds the method to a hand value of 5 fF.
   * - DR-23
     - Our cells drive kit cells in the accumulator, with output slews at ss from 40 ns, while the kit's input-slew axis started at 0.25 fanout-4 delays of its inverter (3.05 us at ss). A synthesis of the accumulator timed by OpenSTA read a kit inverter at a 785 ns input slew, below its table, without a warning.
     - high
     - The kit grid's slew axis starts with one more point at 0.002 fanout-4 delays (24 ns at ss), from ``make kit-lib``. The register's axis starts at 0.05 fanout-4 delays instead, because only kit cells drive it, kit gates gave its D pin edges from 0.1 fanout-4 delays in the blocks, and its runs take the first slew as their sharp edge.
     - Unit test test_kit_slew_axis_reaches_our_fastest_output on the committed Liberty at both corners; the block timing range check; signoff arcs on signoff/kit_hd.toml.
   * - DR-24
     - The Liberty writer named the slew of the power tables input_net_transition. OpenSTA reads such a library, but its report_power stops with "unsupported table axes" on either of the two libraries, and the flow's floorplan report on the accumulator ended in a segmentation fault.
     - medium
     - Power templates name the slew input_transition_time.
     - Unit test test_opensta_reports_power_from_the_written_tables runs report_power on a written library.
   * - DR-25
     - The flow's global_connect leaves the supply pins of a dont_touch instance unconnected, so the routed block's netlist held the Schmitt inverter without VPWR, VGND, VPB and VNB, and signoff's LVS of the routed block failed.
     - medium
     - block/pdn_touch.tcl releases the conditioning cell before the power grid is built, and block/dont_touch.tcl marks it again after it.
     - signoff routed (LVS of the routed block).
   * - DR-26
     - The router found no access point on SUM_N of lull_sc__suminv_1, whose li1 column lay between the metal1 CIN strap and the inner-node straps, and a via stack on A or B did not fit between those straps. Pins at one height in lull_sc__gcarry2inv_1 with wide pads at G1 and CIN left the detailed router with met1 shorts that it had not cleared after 10 iterations.
     - high
     - SUM_N takes a li1 spur to a metal1 pad with room for a via to metal2. The CIN strap of lull_sc__suminv_1 is 0.07 um lower, so a via stack on the metal1 track at 1.53 um fits on A and B. The G1 and CIN pads of lull_sc__gcarry2inv_1 stand upright like the others.
     - ``make blocks``: the accumulator routes with no violation (OR_SEED fixed); signoff routed.
   * - DR-27
     - A check that holds only the side strips of a cell to the template's misses a deviation inside the cell. One n device of a wide cell drawn 10 nm low puts its lvtn 0.18 um from VGND, which breaks lvtn.2 against every cell of ours in the flipped row below, while the side strips still equal the template's and no kit neighbour draws lvtn. The deck's whole-polygon rules (minimum areas, lvtn.4b, licon.18) have no strip width at all.
     - high
     - Strips run along all four edges, rails included, each as deep as half the longest rule of the deck's front-end group across a junction on its layer, and must equal those of a reference cell of ours. An implant polygon that reaches a strip keeps the minimum area inside its cell, an nwell polygon that does so holds a pfet gate, and the strips join inside the cell as in the reference. A cell that holds this meets the kit and the reference only among our cells. Any other cell meets every cell of ours, as before. doc/layout.rst gives the argument.
     - The fault lvtn_near_vgnd (tests/faults/lvtn_near_vgnd.patch) moves two n devices of lull_sc__suminv_1 10 nm toward VGND, because one cannot move alone without breaking poly.7. The cell falls back and the deck reports lvtn.2 on it stacked across VGND on cells of ours. The same deviation is also found against the reference, so the fault shows that the rail strips are compared, not that only the fallback can find it. The fault no_hvtp_band is still caught. Unit tests in tests/test_implants.py take each strip just past its depth, a band that stops inside its strip, a polygon under the minimum area, nwell without a gate and strips joined otherwise, and test_every_front_end_rule_is_covered sorts every rule of the deck copy into the argument's classes.
   * - DR-28
     - "15 % headroom" was written in two ways, as a floor of at most 0.55 / 1.15 = 0.478 V and as a floor at least 15 % below 0.55 V (0.4675 V). The register alone at ss (0.4680 V) passes the first and fails the second. A run at the bound that calibrated its own period there would also pass where the study fails, because the floor with one carry group is set by timing.
     - high
     - One definition: the floor is at most the supply divided by 1.15. In sign-off the bench register_floor_group calibrates its period at the locked supply, as the study does, and then judges one run at the locked supply and one at the bound at each of ss, sf and fs, with the study's deck, time step, gmin and judge. The floor search is the study in doc/supply.rst. Its table carries a record of the netlists, models, kit library, deck and settings that it ran on, and the bound run fails when they no longer match.
     - Spec row register_floor_group_bound of signoff/lull_sc.toml (no process may fail at 0.4783 V). Unit tests in tests/test_groupfloor.py with a canned floor just above and just below the bound, a failure at the locked supply, processes in both orders, each recorded input changed, and a garbled or missing record. The register alone has the same bound run since, in the row register_floor_bound of signoff/kit_hd.toml.
   * - DR-29
     - The strongest kit-only block came before the core cells in the order of work, although the requirements ask only for the same block built from kit cells. It would spend the CI room before the core cells land, and change the kit cells under our routed block.
     - medium
     - The prefix kit block and the larger kit drives move to the work beyond the requirements. The register's clock-pin energy and the block report's whole carry chain and common port reference stay as a repair.
     - The order of work. Not built yet.
   * - DR-30
     - The projection to twelve cells left out the four-bit group carry. Its nine inputs give 341 side states that sensitise an input, against 40 for the four central cells together, so at about 5 s a side state and corner that cell alone would take about 50 minutes of characterisation.
     - high
     - The characteriser runs every candidate of an output edge (a side state with its input edge) at one grid point, the slowest input slew into the lightest load, and the whole grid only for the two slowest there, with any tie. The full search stays as an option and is used for the kit.
     - ``make side-states`` after ``make models`` in ``make check``: the committed full search of the four cells at both corners (tests/cases/characterise/side_states.json) must be of the netlists just extracted, and every candidate that it picks at any grid point must rank at most 2 at the screen point, on every arc edge of every cell. The screened tables equal the full search's. Unit tests of the screen and the record in tests/test_characterise.py. The README's projection to twelve cells counts side states with the four-bit group carry.
   * - DR-31
     - A Sklansky or Han-Carlson ``$lcu`` map changes nothing in the stock flow, which maps ``$lcu`` with its own Kogge-Stone map, finds full adders first and lets ABC restructure the result. A prefix baseline with drives 1 to 4 against our drive-1 ripple would also mix the library's effect with the architecture's.
     - medium
     - The prefix baseline, when built, clears ADDER_MAP_FILE, keeps its mapped cells through ABC and reports its logic depth, beside a kit-only copy of our two-bit-group ripple.
     - Not built yet; it is work beyond the requirements.
   * - DR-32
     - Two figures came from the simulator's shunt, not from the devices. The device study gave leakage at 0 C of 0.55 and 0.64 pA, which are ngspice's default gmin of 1e-12 S times the supply, and the register-only floor bench at that default gave 0.4680, 0.4621 and 0.4328 V at ss, sf and fs, where 1e-15 S gives 0.3840, 0.4074 and 0.3625 V.
     - high
     - Every bench and study runs at the characteriser's gmin of 1e-15 S. The device note and the register floor table were made again, and doc/supply.rst takes its register bound from the new table.
     - tests/test_gmin.py renders the decks of every module that writes one, as that module does, and requires the characteriser's option in each. A planted deck without it (tests/cases/gmin/register_without_gmin.spice) fails, and a module under lullcarry/ or benches/ that starts ngspice without being in the test's list fails. A module that runs its deck through another module's runner is not found by that search (groupfloor through registerfloor), so it is listed by name.
   * - DR-33
     - A new user who follows the README on a fresh clone gets the library from ``make`` and then ``ModuleNotFoundError: No module named 'liberty'`` from ``make models``, because only .ci/run installed the Python package.
     - medium
     - ``make`` sets up build/venv with the package and its test extras before it builds the library, and every recipe finds python3 there first. .ci/run runs ``make`` and ``make check`` as the README gives them.
     - .ci/run on a clean clone with an empty HOME. A fresh clone at 196cf49, with no venv on PATH, ran ``make`` in 29 s and ``make models`` in 268 s on 2 cores.
   * - DR-34
     - No document gave the supply's tolerance or the bottom of the temperature range. A user assuming either sees the accumulator miss its period.
     - medium
     - The README and doc/supply.rst state both.
     - No check; a change to documents only.
