Block timing
============

The accumulator is timed at the slow corner, ss_000C_0v55 (ss models, 0 C, VPWR = 0.55 V), with the committed Liberty of our cells and of the kit's cells at that corner. We build it three times with the same RTL, constraints and flow settings:

- ``accumulator``, whose adder is mapped by block/synth/adder_map.v into two-bit groups of lull_sc__gcarry2inv_1, lull_sc__majinv_1 and lull_sc__suminv_1, with lull_sc__schinv_1 in the event front end;
- ``accumulator_kit``, whose adder is a ripple of sky130_fd_sc_hd__fa_1 (block/synth/fa_ripple_map.v) and whose front end takes the kit's inv_1 in place of the Schmitt inverter (``KIT_FRONTEND``);
- ``accumulator_stock``, with the same kit front end and the flow's own adder in kit cells, which is what the accumulator had before.

Clock period
------------

The clock period is 200 us at the slow corner, and block/constraint.sdc gives it in ns. The word and the reset arrive 20 % of the period after the clock edge at one of the block's registers, and the total is due 20 % of the period before the next edge there, with 5 fF of load (doc/accumulator.rst gives the reason). The event and its enable are false paths into the synchroniser. Inputs are driven by sky130_fd_sc_hd__buf_1, whose own input edges, like the clock's edge at its port, take 10 us.

The period was fixed before any of the blocks was placed, from a synthesis of ``accumulator`` with the adder map, timed by OpenSTA with the committed ss Liberty and no wires:

- The worst carry path launched 53 us after the clock edge (clock to Q of sky130_fd_sc_hd__dfrtp_1), crossed the eight group-carry cells in 19 us and reached the D pin of a sum register at 111 us. With the register's 40 us of setup time it needs 151 us.
- The strobe that loads every bit of the sum was first decoded from the synchroniser's output, which took 169 us to reach the D pins with its fanout of 16. The RTL therefore registers the strobe, so that its fanout starts at a clock edge.
- A ripple of sky130_fd_sc_hd__fa_1 takes 35 us to 80 us per bit from CIN to COUT in the same Liberty, or about 1 ms for 16 bits.

200 us leaves our block about 25 % of the period for wires, clock skew and the resizer's buffers, and is the estimate of the plan (Architecture of the lull_sc library, Accumulator block). The kit-only block is expected to miss it by several times.

Method
------

``python3 -m lullcarry.blocktiming`` (``make block-timing``) runs OpenSTA inside OpenROAD on each routed database (6_final.odb), with the committed Liberty of the corner for the kit cells and ours, the flow's 6_final.sdc and the extracted 6_final.spef, and with the clock propagated. The sum registers are the registers in the fan-in of the port ``total``. The carry path is the setup path of least slack that ends at a sum register, and its delay is the data arrival at the register's D pin, counted from the launching clock edge. The worst setup slack is taken over every path group, so it also covers recovery checks and output ports.

OpenSTA extrapolates a table without a warning, so the run fails when any lookup on a reported path lies outside its table's index range. Every cell arc on the data and clock paths is held to the slew and load axes of its delay and transition tables, every driving cell at an input port to the same axes at both of its input slews, and each capturing register to the slew axes of its setup or recovery table. The load is the net's total capacitance as the report gives it.

.. include:: block_timing.inc

Results
-------

In the run of the table only ``accumulator`` meets the 200 us period. Its worst setup slack is at an output port, and its carry path ends at bit 9 with 11.6 us to spare. From the clock pin of the launching register the carry path takes 194 us, against 1,056 us for the ripple of full adders and 632 us for the flow's own adder in kit cells. The kit-only blocks miss the period by 846 us and 424 us.

Our cells take a small part of that path. In the run of the table the group-carry cells of the first four groups (bits 0 to 7) took 16.1 us, the carry and sum stages of bits 8 and 9 9.4 us, and the kit's inverter between them 12.5 us. Clock to Q of the launching register took 103 us, because one sky130_fd_sc_hd__clkbuf_1 of the clock tree drives ten registers and gives them a 74 us clock edge. The kit's nand2 and inverter that form the first generate signal took 29 us, and the o21ai_1 that selects the new sum took 24 us.

Second simulation
-----------------

``python3 -m lullcarry.blocktiming crosscheck`` (``make chain-timing``, run by ``make check``) times two group-carry stages of the adder map in a chain, from CIN to COUT_N twice, with every operand bit propagating. Each stage is loaded as in the block by the next group's group-carry cell, carry cell and lower sum stage and by its own upper sum stage, and a third group loads the second stage. OpenSTA times the chain from the committed Liberty, with a 1000 ns ramp at the input, and ngspice simulates the same chain on the extracted cells. A lone group-carry cell driving a capacitor equal to OpenSTA's load on the first stage separates the table lookup from the load model.

The lumped stage must agree within 5 %, the bound to which signoff holds the tables against their own simulation. The chain must agree within 15 %, because OpenSTA loads each stage with the sum of the Liberty pin capacitances, which are averaged over every state and edge of the load cells, while in the chain the load cells switch with the carry. The rise and fall delays of the first stage differ by a factor of 2.4, so a swapped edge, like a factor of 2, lies far outside both bounds.

.. include:: block_timing_chain.inc

The lookup agrees within 1 %. With the real load cells OpenSTA is up to 10 % slower than ngspice on single stages, and 4.6 % to 7.3 % slower over two, so the block figures above err on the slow side.
