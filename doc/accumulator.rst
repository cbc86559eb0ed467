Accumulator
===========

The accumulator adds a 16-bit input word to a 16-bit running total on every qualified event. It is the block that proves our carry cells in a routed design, and it is built three times (doc/block_timing.rst) to compare its carry path with the kit's.

Ports
-----

.. table:: Ports of ``accumulator`` (block/rtl/accumulator.v)

   ===========  =========  ======  ==========================================================
   port         direction  width   function
   ===========  =========  ======  ==========================================================
   clk          input      1       clock, 200 us period at the slow corner
   rst_n        input      1       asynchronous reset, active low
   event_raw    input      1       raw event from the sensor, asynchronous
   enable       input      1       event enable, asynchronous
   word         input      16      addend, taken when the strobe is set
   total        output     16      running total
   ===========  =========  ======  ==========================================================

Event path
----------

The raw event passes through the front-end module (block/rtl/event_frontend.v). There lull_sc__schinv_1 conditions it, the enable gates it, and two kit registers synchronise it. The Schmitt inverter is placed by name, because synthesis cannot infer hysteresis. When lull_sc__schnand2_1 exists it will take over the gating. The kit-only blocks are built with ``KIT_FRONTEND`` defined, which puts sky130_fd_sc_hd__inv_1 in place of the Schmitt inverter.

A third register holds the synchronised event of the previous cycle, and a fourth registers the strobe for a rising edge. The total takes the word one cycle after the strobe is set, so the strobe's fanout to all 16 bits starts at a clock edge.

Adder
-----

block/synth/adder_map.v maps every ``$alu`` of even width into two-bit groups. The group-carry cell carries from group to group. The carry cell gives the carry into the upper bit of a group, and one kit inverter restores its polarity for the upper bit's sum stage, off the group-to-group path. Polarity alternates from group to group, so the group-carry chain has no inverter in it.

.. table:: Polarity of the two-bit groups

   ========  =========  ===================  ====================  ===================  =============================
   group     bits       operands at A, B     group carry in        sum stage output     carry out of group
   ========  =========  ===================  ====================  ===================  =============================
   even      2k, 2k+1   A, B                 true                  complemented sum     complemented
   odd       2k, 2k+1   !A, !B               complemented          true sum             true
   ========  =========  ===================  ====================  ===================  =============================

An even group takes G = A&B and P = A|B at the group-carry cell. An odd group takes the kill K = !(A|B) in place of G and !G = !(A&B) in place of P, which is the complemented mapping of DR-1. The sums of even groups (bits 0, 1, 4, 5, 8, 9, 12 and 13) are inverted by kit cells on their way to the registers, and those of odd groups (bits 2, 3, 6, 7, 10, 11, 14 and 15) are used as they are. The operand signals come from kit nand2, nor2 and inverters, which synthesis chooses.

The map declines subtraction and odd widths, which then fall to the stock map. For 16 bits it places 8 group-carry, 8 carry and 16 sum cells. block/synth/fa_ripple_map.v builds the kit-only block's adder from 16 sky130_fd_sc_hd__fa_1 in a ripple.

Flow
----

The three blocks go through OpenROAD-flow-scripts on the sky130hd platform with the settings of block/flow.mk. The platform's 1.8 V Liberty is replaced by the kit cells' Liberty at the slow corner (views/lib/kit) and ours, so only the 14 kit cells of block/kit_cells.txt and our cells can be placed. Our LEF and GDS are added to the platform's. Clock buffers are sky130_fd_sc_hd__clkbuf_1, the only clock buffer characterised at our supply.

Our four cells are in DONT_USE_CELLS, so that synthesis and the resizer never choose them. They appear only where the RTL or the adder map puts them. block/dont_touch.tcl marks the front end's conditioning cell dont_touch before the floorplan, because the Schmitt inverter looks like a plain inverter in Liberty and could otherwise be swapped or sized.

The event and the enable are false paths into the synchroniser. The word, the reset and the total are timed from the clock pin of one of the block's registers and not from the clock port, because the clock tree's insertion delay at 0.55 V is a large part of the period, and ideal port budgets would make the resizer fix hold on every input.

``make blocks`` runs the three flows, each on one core with OR_SEED fixed, and ``make block-function`` checks the results (``python3 -m lullcarry.blockfunction``):

- the synthesised netlists hold 8 group-carry, 8 carry and 16 sum cells in ``accumulator`` and 16 full adders in ``accumulator_kit``;
- the routed ``accumulator`` still holds the Schmitt inverter under its RTL name;
- each routed netlist agrees with the RTL over 20,000 events from a fixed seed, in Icarus with our Verilog models and the kit's;
- a 4-bit build through the same adder map agrees with the RTL on every pair of total and word;
- Yosys proves the mapped 16-bit adder equal to ``$add``.

signoff judges the routed ``accumulator`` in the routed check of signoff/lull_sc.toml, which needs every row cell of the library placed in it, and DRC and LVS clean.
