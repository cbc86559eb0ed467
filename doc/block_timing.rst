Block timing
============

The accumulator is timed at the slow corner, ss_000C_0v55 (ss models, 0 C, VPWR = 0.55 V), with the committed Liberty of our cells and of the kit's cells at that corner. We build it three times with the same RTL, constraints and flow settings:

- ``accumulator``, whose adder is mapped by block/synth/adder_map.v into two-bit groups of lull_sc__gcarry2inv_1, lull_sc__majinv_1 and lull_sc__suminv_1, with lull_sc__schinv_1 in the event front end;
- ``accumulator_kit``, whose adder is a ripple of sky130_fd_sc_hd__fa_1 (block/synth/fa_ripple_map.v) and whose front end takes the kit's inv_1 in place of the Schmitt inverter (``KIT_FRONTEND``);
- ``accumulator_stock``, with the same kit front end and the flow's own adder in kit cells, which is what the accumulator had before.

Clock period
------------

The clock period is 200 us at the slow corner, and block/constraint.sdc gives it in ns. Inputs other than the clock arrive 20 % of the period after the clock edge, are driven by sky130_fd_sc_hd__buf_1, and the outputs are due 20 % of the period before the next edge with 5 fF of load.

The period was fixed before any of the blocks was placed, from a synthesis of ``accumulator`` with the adder map, timed by OpenSTA with the committed ss Liberty and no wires:

- The worst carry path launched 53 us after the clock edge (clock to Q of sky130_fd_sc_hd__dfrtp_1), crossed the eight group-carry cells in 19 us and reached the D pin of a sum register at 111 us. With the register's 40 us of setup time it needs 151 us.
- The strobe that loads every bit of the sum was first decoded from the synchroniser's output, which took 169 us to reach the D pins with its fanout of 16. The RTL therefore registers the strobe, so that its fanout starts at a clock edge.
- A ripple of sky130_fd_sc_hd__fa_1 takes 35 us to 80 us per bit from CIN to COUT in the same Liberty, or about 1 ms for 16 bits.

200 us leaves our block about 25 % of the period for wires, clock skew and the resizer's buffers, and is the estimate of the plan (Architecture of the lull_sc library, Accumulator block). The kit-only block is expected to miss it by several times.
