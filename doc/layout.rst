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

The template rules were found by running the sign-off's abutment check and by working corner placements with both decks; doc/design_review.rst gives each case.

Implant placement check
-----------------------

The sign-off runs sky130A_mr.drc on each cell and on its abutment arrays. That deck has no lvtn.3a, lvtn.3b, lvtn.9, hvtp.3 or hvtp.4. The arrays hold no placement of two of our cells corner to corner across VPWR with kit cells in the other two quadrants, because the abutment check passes with the fault no_hvtp_band applied, while sky130A_mr.drc run with ``-rd feol=1`` reports hvtp.1 and hvtp.2 on every such placement of the faulted cell.

``make implants`` covers both gaps. ``python3 -m lullcarry.implants`` places every cell of ours beside, above, below and corner to corner with kit cells and with our own, in every flip, and writes the placements 10 um apart into build/implants/placements.gds. The front-end group of the kit's sky130A.lydrc is run on that GDS from a copy in build/implants, which the Makefile makes from the kit's deck with the front-end group switched on, the back-end and grid groups off and 2 threads. Every marker fails the target, and so does a failed KLayout run or a report that is missing, unreadable or without the front-end rules.

The deck's separation and enclosure checks pass over shapes that overlap, and its spacing checks measure only between separate shapes. ``python3 -m lullcarry.implants`` checks what the deck passes over, on the merged layers of each placement:

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - rule
     - checked by lullcarry.implants
     - reported by the kit's deck
   * - lvtn.9
     - lvtn overlapping hvtp
     - lvtn less than 0.38 um from hvtp, touching included
   * - hvtp.4
     - a pfet gate partly under hvtp
     - hvtp less than 0.18 um from a gate in psdm, touching included
   * - lvtn.3a
     - a gate partly under lvtn
     - lvtn less than 0.18 um from a gate, touching included
   * - lvtn.3b
     - lvtn over the source or drain of a pfet, less than 0.235 um from its gate along the source/drain direction
     - lvtn less than 0.235 um from the source/drain area of a pfet, in projection
   * - hvtp.2, lvtn.2, nsdm and psdm spacing
     - a notch under 0.38 um inside one merged shape
     - less than 0.38 um between separate shapes (hvtp.2, lvtn.2, n/psdm.1)

The implant widths (hvtp.1, lvtn.1a, nsdm.1, psdm.1) are left to the deck, which runs the same width check at 0.38 um. A corner touch is reported by both, by the deck as a width and by ``python3 -m lullcarry.implants`` as a notch. A unit test runs the copy of the deck on cases just past each rule, and fails if the deck stops reporting a case left to it or starts reporting one that ``python3 -m lullcarry.implants`` keeps.

Placements that are the same layout after a mirror, a half turn and a shift give the same markers, mirrored and shifted, because every rule of the front-end group and every own rule measures Euclidean or projected distances, areas and overlaps. ``python3 -m lullcarry.implants`` therefore checks one placement of each such set, the first by name, and adds placements until every cell has been checked in every orientation in which it is placed. Two placements are the same layout when their cells, orientations and offsets give identical shapes on every layer that the front-end group reads. Metal 1 and above are left out of the comparison, because the group reads them only together with capm or vpp, and they are compared as well when a cell draws either. A cell with a shape that is not Manhattan is compared under shifts only, because the deck sorts a 45 degree edge and its mirror image into different angle classes. A unit test checks the compared layers against the copy of the deck.

Placements are compared whole, and never only within a radius of their junctions. The widest front-end rule on our layers is nwell.2a at 1.27 um, so a junction's markers depend on the layout up to 2 x 1.27 + 0.24 um away (the met1 rail and nwell overhang the outline by up to 0.24 um), which is deeper than a row is tall. The deck also selects whole polygons (nwell without a gate in lvtn.4b, the minimum areas, licon.12 and licon.18), and these reach as far as a polygon does. Within such a radius, the corners of two different cells differ in their diffusion, so a radius would merge hardly more placements than the whole layout does. The thinned set keeps every corner of two of our cells, and the unit tests check that it flags the same rules as the full set on planted violations, with the deck and with the own rules.

The counts and times below come from ``make implants`` on the library as built, and for four cells from lull_sc__majinv_1 together with three stand-ins (lull_sc__majinv_1 widened by one, two and three sites), built in a scratch folder with the klayout module. The thinned figures come from that command and its figure implant_placements_unthinned, and the full set's deck times from the same copy of the deck run on the unthinned placements written by lullcarry.implants.write_gds. The deck ran on 2 threads.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - cells
     - placements, full
     - placements, thinned
     - deck, full
     - deck, thinned
   * - 1 (lull_sc__majinv_1)
     - 948
     - 613
     - 40 s
     - 35 s
   * - 4 (with three stand-ins)
     - 5376
     - 3218
     - 203 s
     - 140 s

The full set grows as 132 n\ :sup:`2` + 816 n placements for n cells of ours. The thinned set grew by 739, 871 and 995 placements from one to four cells, which extrapolates to about 13,700 placements at 11 cells and 9 to 10 minutes of deck time, against 24,948 placements in the full set. Most of the thinned set are corners of two of our cells, which no sound thinning can drop, because each shows its own pair of cell corners to the kit cells in the other two quadrants.

On the library as built, ``make implants`` reports no marker and no violation over 613 placements. With tests/faults/no_hvtp_band.patch applied it reports 44 hvtp.1 markers from the deck and 22 hvtp.2 notches from ``python3 -m lullcarry.implants``, at the shared VPWR corner of the same 22 placements. The sign-off's fault entry no_hvtp_band applies the same patch on every full run and requires ``make implants`` to print 'implant rule violations'. ``make check`` runs ``make implants``, which stands in for the sign-off on these rules (signoff/pending).

Drawing
-------

- Gates are 0.15 um long and laid out as columns on one line of diffusion per band (``lull_columns``), with the first and last gates held to the gate distance above.
- Pins are on li1 and labelled in the top cell. Inner nodes that li1 cannot join are strapped on metal1, which Magic writes as an obstruction in the LEF.
- The supply ports VPWR and VGND are the met1 rails, VPB the nwell and VNB the pwell, as in sky130_fd_sc_hd. There are no taps in our cells.

Magic 8.3.629 stores a MASKHINTS property set by the ``property`` command with no value, and drops it when the .mag is read again. ``lull_finish`` therefore writes the implant hints into the saved .mag and reads the cell back before the GDS and LEF are written, so that every reader of the committed .mag sees the same implants. It also fixes the .mag timestamp at 0, because the committed view must equal a rebuilt one.
