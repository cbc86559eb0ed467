Cell layout
===========

Every lull_sc cell is drawn by a Magic Tcl script in cells/CELL/ on the procedures of layout/template.tcl. The kit's own numbers (row height, rails, wells, implant edges, the kit's device bands and gate distances) are read from the sky130_fd_sc_hd layouts by ``python3 -m lullcarry.template`` and listed in doc/template.rst. This note gives the rules that we add on top of them, and why.

Our cells differ from the kit's in their devices. The n devices are nfet_01v8_lvt, which Magic marks with lvtn, and the p devices are pfet_01v8, which must stay out of hvtp. Every kit cell, including the taps, fill and decaps, draws hvtp from edge to edge between 1.25 um and the VPWR edge, and no kit cell draws lvtn. The rules below keep our implants clean against any kit neighbour, side by side, above, below and corner to corner across a shared rail. Device widths follow the sizing rule of doc/device_choice.rst, which makes the n devices wider than the kit's n band allows at its edges.

Template rules
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - rule
     - value (um)
     - reason
   * - bottom of n channels
     - 0.37
     - Magic grows lvtn 0.18 um around each lvt gate, so the lvtn of a cell and of its mirror image in the flipped row below lie 0.38 um apart (lvtn.2). Our lvtn never reaches a cell edge, so it never meets another cell's lvtn at a corner.
   * - top of p channels
     - 2.16
     - hvtp.4 (0.18 um) below our hvtp band
   * - bottom of p channels
     - at least 1.485
     - nwell enclosure of p diffusion (0.18 um)
   * - hvtp band
     - 2.34 to 2.72, edge to edge
     - kit hvtp in the rows above and below would otherwise touch at a corner only where two of our cells meet corner to corner (hvtp.1, hvtp.2)
   * - nsdm
     - -0.19 to 1.015, edge to edge
     - as the kit draws it at the side edges; Magic grows the rest around the n diffusion
   * - psdm
     - edge to edge, from 0.125 below the p channels to 2.91
     - meets the kit's psdm at the side edges, and keeps licon.9 (0.11 um) for the poly contacts below it
   * - nwell bottom
     - 1.305, or 0.34 above a taller n band
     - diff/tap.9 inside the cell
   * - diffusion to side edge
     - 0.135, or more for a tall n band
     - 0.135 um is the kit's least distance, which keeps diff/tap.3 between any two cells. An n band above the kit's must also keep diff/tap.9 from a neighbour's nwell, which reaches 0.19 um past the edge, and the nsdm spacing from a tap cell's nsdm, which starts 0.38 um above the kit's nsdm edge. ``lull_diff_edge`` computes it (0.395 um for 0.63 um n channels).
   * - gate to side edge
     - at least 0.395
     - 0.395 um is the kit's least distance of its hvt pFET gates, which keeps Magic's device rules (lvtn.3a, lvtn.3b, lvtn.9, hvtp.4) against any neighbour. The lvtn of the outer gates must also keep lvtn.9 (0.38 um) from the kit's hvtp, which starts at the side edge at 1.25 um. ``lull_gate_edge`` computes it (0.555 um for 0.63 um n channels).
   * - poly contacts
     - between the bands
     - licon.14 (0.19 um) from the n diffusion and licon.9 (0.11 um) from psdm. ``lull_contact_window`` gives the range of contact centres.

Neither the kit's KLayout deck nor Magic checks lvtn.9 or hvtp.4 on the drawn layers, because Magic writes both rules between device types, and the sign-off's abutment check places no cells corner to corner across a shared rail. ``python3 -m lullcarry.implants`` places every cell of ours beside, above, below and corner to corner with kit cells and with our own, in every flip, and checks these rules and the implant width and spacing on the merged layers. ``make check`` runs it, and it stands in for the sign-off on these rules (signoff/pending).

The template rules were found by running the sign-off's abutment check and by working corner placements with both decks; doc/design_review.rst gives each case.

Drawing
-------

- Gates are 0.15 um long and laid out as columns on one line of diffusion per band (``lull_columns``), with the first and last gates held to the gate distance above.
- Pins are on li1 and labelled in the top cell. Inner nodes that li1 cannot join are strapped on metal1, which Magic writes as an obstruction in the LEF.
- The supply ports VPWR and VGND are the met1 rails, VPB the nwell and VNB the pwell, as in sky130_fd_sc_hd. There are no taps in our cells.

Magic 8.3.629 stores a MASKHINTS property set by the ``property`` command with no value, and drops it when the .mag is read again. ``lull_finish`` therefore writes the implant hints into the saved .mag and reads the cell back before the GDS and LEF are written, so that every reader of the committed .mag sees the same implants. It also fixes the .mag timestamp at 0, because the committed view must equal a rebuilt one.
