Block timing
============

The accumulator is built three times, and each block is timed at the slow corner, ss_000C_0v55 (ss models, 0 C, 0.55 V). The clock period is 200 us for all three, fixed here before any block was routed and set in block/constraint.sdc.

.. list-table::
   :header-rows: 1

   * - block
     - carry path
   * - accumulator
     - lull_sc__gcarry2inv_1, lull_sc__majinv_1 and lull_sc__suminv_1 in two-bit groups (block/synth/adder_map.v)
   * - accumulator_kit
     - a ripple of sky130_fd_sc_hd__fa_1 (block/synth/fa_ripple_map.v)
   * - accumulator_stock
     - the flow's own adder in kit cells

Method
------

``python3 -m lullcarry.blocktiming`` (``make block-timing``) runs OpenSTA inside OpenROAD on each routed database (6_final.odb), with the committed Liberty of the corner for the kit cells and ours, the flow's 6_final.sdc and the extracted 6_final.spef, and with the clock propagated. The sum registers are the registers in the fan-in of the port ``total``. The carry path is the setup path of least slack that ends at a sum register, and its delay is the data arrival at the register's D pin, counted from the launching clock edge. The worst setup slack is taken over every path group, so it also covers recovery checks and output ports.

OpenSTA extrapolates a table without a warning, so the run fails when any lookup on a reported path lies outside its table's index range. Every cell arc on the data and clock paths is held to the slew and load axes of its delay and transition tables, every driving cell at an input port to the same axes at both of its input slews, and each capturing register to the slew axes of its setup or recovery table. The load is the net's total capacitance as the report gives it.

.. include:: block_timing.inc

Second simulation
-----------------

``python3 -m lullcarry.blocktiming crosscheck`` (``make chain-timing``, run by ``make check``) times two group-carry stages of the adder map in a chain, from CIN to COUT_N twice, with every operand bit propagating. Each stage is loaded as in the block by the next group's group-carry cell, carry cell and lower sum stage and by its own upper sum stage, and a third group loads the second stage. OpenSTA times the chain from the committed Liberty, with a 1000 ns ramp at the input, and ngspice simulates the same chain on the extracted cells. A lone group-carry cell driving a capacitor equal to OpenSTA's load on the first stage separates the table lookup from the load model.

The lumped stage must agree within 5 %, the bound to which signoff holds the tables against their own simulation. The chain must agree within 15 %, because OpenSTA loads each stage with the sum of the Liberty pin capacitances, which are averaged over every state and edge of the load cells, while in the chain the load cells switch with the carry. The rise and fall delays of the first stage differ by a factor of 2.4, so a swapped edge, like a factor of 2, lies far outside both bounds.

.. include:: block_timing_chain.inc

The lookup agrees within 1 %. With the real load cells OpenSTA is up to 10 % slower than ngspice on single stages, and 4 % to 7 % slower over two, so the block figures above err on the slow side.
