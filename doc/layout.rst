Cell layout
===========

Every lull_sc cell is drawn by a Magic Tcl script in cells/CELL/ on the procedures of layout/template.tcl. The kit's own numbers (row height, rails, wells, implant edges, the kit's device bands and gate distances) are read from the sky130_fd_sc_hd layouts by ``python3 -m lullcarry.template`` and listed in doc/template.rst. This note gives the rules that we add on top of them, and why.

Our cells differ from the kit's in their devices. The n devices are nfet_01v8_lvt, which Magic marks with lvtn, and the p devices are pfet_01v8, which must stay out of hvtp. Every kit cell, including the taps, fill and decaps, draws hvtp from edge to edge between 1.25 um and the VPWR edge, and no kit cell draws lvtn. The rules below keep our implants clean against any kit neighbour, side by side, above, below and corner to corner across a shared rail.

Template rules
--------------

.. list-table::
   :header-rows: 1
   :widths: 32 12 56

   * - rule
     - value (um)
     - reason
   * - diffusion to side edge
     - 0.135
     - the kit's least distance, so two cells abutted in any flip keep diff/tap.3
   * - nsdm, psdm
     - edge to edge
     - drawn as the kit draws them at the side edges (nsdm -0.19 to 1.015, psdm 1.355 to 2.91), so they merge with any neighbour's
   * - hvtp band
     - 2.34 to 2.72, edge to edge
     - kit hvtp in the rows above and below would otherwise touch at a corner only where two of our cells meet corner to corner (hvtp.1, hvtp.2)
   * - top of p channels
     - 2.16
     - hvtp.4 (0.18 um) below the hvtp band
   * - bottom of p channels
     - 1.485
     - nwell enclosure of p diffusion (0.18 um)
   * - bottom of n channels
     - 0.37
     - Magic grows lvtn 0.18 um around each lvt gate, so the lvtn of a cell and of its mirror image in the flipped row below lie 0.38 um apart (lvtn.2)
   * - gate to side edge
     - at least 0.395, and 0.44 for 0.42 um n channels
     - 0.395 um is the kit's least distance of its hvt pFET gates, which keeps Magic's device rules (lvtn.3a, lvtn.3b, lvtn.9, hvtp.4) against any neighbour. The outer gates' lvtn must also keep lvtn.9 (0.38 um) from the kit's hvtp, which starts at the side edge at 1.25 um. ``lull_gate_edge`` computes the larger of the two.
   * - poly contacts
     - cut top at most 1.245
     - licon.9 (0.11 um) from the psdm edge at 1.355 um, besides Magic's licon.14 and psdm.5a

Neither the kit's KLayout deck nor Magic checks lvtn.9 or hvtp.4 on the drawn layers, because Magic writes both rules between device types. The template keeps them by construction.

Drawing
-------

- Gates are 0.15 um long and laid out as columns on one line of diffusion per band (``lull_columns``), with the first and last gates held to the gate distance above.
- Pins are on li1 and labelled in the top cell. Inner nodes that li1 cannot join are strapped on metal1, which Magic writes as an obstruction in the LEF.
- The supply ports VPWR and VGND are the met1 rails, VPB the nwell and VNB the pwell, as in sky130_fd_sc_hd. There are no taps in our cells.

Magic 8.3.629 stores a MASKHINTS property set by the ``property`` command with no value, and drops it when the .mag is read again. ``lull_finish`` therefore writes the implant hints into the saved .mag and reads the cell back before the GDS and LEF are written, so that every reader of the committed .mag sees the same implants. It also fixes the .mag timestamp at 0, because the committed view must equal a rebuilt one.
