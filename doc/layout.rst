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

``make implants`` covers both gaps. ``python3 -m lullcarry.implants`` places every cell of ours beside, above, below and corner to corner with kit cells and with cells of ours, in every flip, and writes the placements 10 um apart into build/implants/placements.gds. The front-end group of the kit's sky130A.lydrc is run on that GDS from a copy in build/implants, which the Makefile makes from the kit's deck with the front-end group switched on, the back-end and grid groups off and 2 threads. Every marker fails the target, and so does a failed KLayout run or a report that is missing, unreadable or without the front-end rules.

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

Strips and the reference cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Placing every cell of ours with every other grows with the square of our cell count. Our cells are drawn on one template, so near their edges they all look alike, and a cell that looks like a reference cell there needs to meet only the reference among our cells. The reference is the first GDS given (lull_sc__majinv_1 in ``make implants``), or the cell named by ``--reference``.

Along each edge of a cell, rails included, a strip is taken on each layer as deep as half the longest rule of the front-end group that measures from that layer to a shape across the edge:

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - layer
     - strip (um)
     - set by
   * - nwell
     - 0.635 in, 0.19 out
     - nwell.2a (1.27)
   * - hvtp
     - 0.19
     - hvtp.2 (0.38), and hvtp.1 and lvtn.9
   * - lvtn
     - 0.19
     - lvtn.2 (0.38), and lvtn.1 and lvtn.9
   * - nsdm, psdm
     - 0.19
     - n/psdm.1 (0.38), and nsdm.1 and psdm.1
   * - diffusion
     - 0.17
     - difftap.9 (0.34)
   * - gates (poly over diffusion)
     - 0.09
     - lvtn.3a (0.18), and hvtp.3, hvtp.4 and lvtn.4b
   * - poly
     - 0.105
     - poly.2 (0.21)
   * - licon
     - 0.095
     - licon.14 (0.19)
   * - npc
     - 0.135
     - npc.2 (0.27)
   * - li1
     - outside the outline only
     - licon.4 reads li1 as a Boolean only

Every layer is also compared in a margin of 0.19 um outside the outline, the kit's nwell overhang, which our nwell, nsdm and psdm take, and nothing may be drawn beyond it. The side strips and margins run the full height of the cell and its margins, and are compared with the reference's left with left and right with right, so flipped cells are placed as such and not assumed. The strips along VPWR and VGND must be uniform along the rail, and are compared by their profile across the rail, so that cells of other widths compare. A unit test reads the copy of the deck and checks each depth and rule of this table.

A cell holds the reference's strips when all of the following hold:

- Its strips and margins equal the reference's exactly.
- It draws no layer that the front-end group reads other than those of the table, mcon and metal 1 and above (metal is read there only with capm or vpp, which a cell that holds may not draw). A cell with taps, dnwell, an areaid or any other such layer falls back.
- Every polygon of an implant that reaches a strip or its margin has at least the deck's minimum area (0.265 um2), and every nwell polygon that does so holds a pfet gate.
- The pieces of each implant's and the nwell's strips are joined inside the cell into polygons exactly as the reference joins them.

The reference itself must draw every implant and the nwell in its strips as bands that cross the strip from its outer to its inner edge, uniform rail strips, and no diffusion, gate, poly, licon or npc in their strips or margins; otherwise every cell falls back. The cells drawn today hold these. Their side strips hold nsdm from -0.19 to 1.015 um, psdm from 1.615 to 2.91 um, hvtp from 2.34 to 2.72 um and nwell from 1.34 to 2.91 um, 0.19 um out, and the rail strips a full-width nsdm band along VGND and full-width psdm, hvtp and nwell bands along VPWR. lvtn starts exactly 0.19 um above VGND, at the inner edge of its strip, and the diffusion, gates, poly, licon and npc stay outside theirs.

A cell that holds the strips is placed with the kit neighbours as before, and among our cells with the reference only: beside it in every flip on both sides, stacked on it across VPWR and across VGND at every site offset at which the two overlap, and corner to corner with it across each rail with each kit neighbour in the other two quadrants. A cell that does not hold them falls back to the full set, with every cell of ours and the kit as before, and the report names the first difference by edge, layer and place, for example ``lull_sc__suminv_1 falls back to every own cell: bottom edge, lvtn differs from lull_sc__majinv_1 at (3.490, 0.185) um``. The figures implant_cells and implant_fallback_cells count them. Thinning runs on the set that results.

Why the reduced set misses nothing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Take two cells X and Y of ours that both hold the strips, and a placement of the full set in which they meet at a shared side edge, a shared rail or a corner. The reduced set holds the same placement with the reference R in Y's place and in X's place, in the same rows and flips, and on a rail at every offset. We show that every marker of X with Y appears in one of these.

Each cell's half. A cell reaches across its outline only into the 0.19 um margin, and every margin equals R's. On X's side of the junction, X with R therefore holds exactly the shapes that X with Y holds, on every layer, and on Y's side R with Y does. Within Y's strips, X with R also holds Y's shapes, because Y's strips equal R's. A Boolean or an edge test at one place is decided by the shapes at that place, so it gives the same result in one of the two placements.

Rules between two shapes. A width, space, separation or enclosure check with limit d, Euclidean or projected, flags two points p and q less than d apart. If both lie on X's side, X with R shows them. If p lies on X's side and q on Y's, their distances from the junction add up to less than d, so one of them lies less than d/2 from it, inside its strip. If that is q, X with R holds both points, and if it is p, R with Y does. The strips are half the longest such limit of each layer, so this holds for every rule of the group. Derived layers (gates, n and p diffusion, pfet source and drain) lie inside the diffusion, whose strip is empty to 0.17 um. poly.1b (0.35 um) measures between edges that face each other across their own gate, so each lies a gate width (at least 0.15 um, difftap.1) beyond that strip.

One polygon or two. The width and notch checks measure inside one merged polygon, the isolated checks between two. Diffusion, gates, poly, licon and npc stay out of their strips and margins, so their polygons never cross a junction. An implant or nwell polygon that crosses a junction is made of strip pieces, which meet across the junction as the strips do and are joined inside each cell as in R. The placement that shows a pair of points in the argument above therefore also shows whether they lie in one polygon. For the implants the deck's isolated check and our own notch check together cover every spacing in any case.

Whole-polygon selections. The front-end group selects whole polygons in these rules:

- hvtp.5, lvtn.13, n/psdm.10a and n/psdm.10b select polygons under 0.265 um2. A polygon that reaches a strip has that area within its own cell, so every merged polygon that holds it passes in every placement. Any other polygon lies more than 0.19 um inside, beyond every neighbour's margin, and is judged alike in every placement.
- lvtn.4b selects nwell without a gate and checks the lvtn that it encloses. Every nwell polygon that reaches a strip holds a pfet gate, so no merged nwell that holds it is selected, and an nwell polygon that reaches no strip lies 0.635 um inside and is the cell's own.
- licon.12 selects diffusion that holds a gate, licon.7 and licon.8a select contacts by their own edges and their poly, and licon.18 selects npc without a poly contact. Diffusion, licon and npc stay out of their strips and margins, and no neighbour reaches them, so these polygons and what they are tested against are the cell's own.
- Every other selection reads a layer that a holding cell cannot draw (tap, dnwell, pwbm, pwde, hvi, uhvi, rpm, poly_rs, areaid, capm, vpp and others) or the cells named in the deck (s8cell, s8fpls, s8fs), none of which are ours.

A unit test sorts every rule of the copy of the deck into these classes, checks each limit that the table uses, and fails on a rule it does not know, so a rule added by a new kit deck stops the test until it is sorted. The sorting reads the layers named in each rule's text and passes over a single ``.not()`` term, so it shows where a rule belongs and does not prove the argument for it.

Rails and other widths. The rail strips are uniform along the rail in X, Y and R alike, and their ends lie in the side strips. A point of Y's rail strip is shown by R at any offset at which R covers its site, and a point near Y's end by R with its end at Y's end. R is placed at every site offset at which it overlaps the other cell, so every such position is in the reduced set, whatever the widths of X, Y and R. The fill cells beside R in a stacked row stand where they stand beside Y in the full set when R's end is placed at Y's end.

Corners with three or four cells. At a corner, each point lies in one cell and at most three margins, and each rule between two shapes involves two cells. Replacing one of our cells by R keeps the other three cells of the corner, so the argument above holds pair by pair. The full set holds no corner with three cells of ours either.

Flips. The side strips of the left and right edges are compared separately, and R is placed in every flip on both sides and in the mirrored rows, so R in Y's flip shows at the junction exactly the strip that Y shows.

A cell that fails any condition meets every cell of ours, as before, so a deviation near its edges is checked against every cell it could face.

Thinning
~~~~~~~~

Placements that are the same layout after a mirror, a half turn and a shift give the same markers, mirrored and shifted, because every rule of the front-end group and every own rule measures Euclidean or projected distances, areas and overlaps. ``python3 -m lullcarry.implants`` therefore checks one placement of each such set, the first by name, and adds placements until every cell has been checked in every orientation in which it is placed. Two placements are the same layout when their cells, orientations and offsets give identical shapes on every layer that the front-end group reads. Metal 1 and above are left out of the comparison, because the group reads them only together with capm or vpp, and they are compared as well when a cell draws either. A cell with a shape that is not Manhattan is compared under shifts only, because the deck sorts a 45 degree edge and its mirror image into different angle classes. A unit test checks the compared layers against the copy of the deck.

Placements are compared whole, and never only within a radius of their junctions. The widest front-end rule on our layers is nwell.2a at 1.27 um, so a junction's markers depend on the layout up to 2 x 1.27 + 0.24 um away (the met1 rail and nwell overhang the outline by up to 0.24 um), which is deeper than a row is tall. The deck also selects whole polygons, and these reach as far as a polygon does. The unit tests check that the thinned set flags the same rules as the full set on planted violations, with the deck and with the own rules.

Planted faults
~~~~~~~~~~~~~~

The sign-off's fault entries apply each patch to a copy, run ``make library`` and require ``make implants CELLS='lull_sc__majinv_1 lull_sc__suminv_1'`` to print 'implant rule violations'. That is the reference and the cell that lvtn_near_vgnd changes, so the faults' runs do not grow with the library. The figures below are from ``make implants`` on every cell. On the two cells at commit 2b9f57c, with the three runs at the same time, no_hvtp_band gave 124 deck markers and 186 violations in all, lvtn_near_vgnd 33 lvtn.2 markers with lull_sc__suminv_1 falling back, and the copy without a patch none. Each run took 62 s to 64 s, of which the deck 54 s to 55 s.

- no_hvtp_band removes the hvtp band from every cell. The reference loses it too, so every cell still holds the strips, and the corners of each cell with the reference across VPWR show the fault. With the patch applied, ``make implants`` reports 284 hvtp.1 markers from the deck and 142 hvtp.2 notches from ``python3 -m lullcarry.implants``, all in corners of two of our cells across VPWR.
- lvtn_near_vgnd moves the n devices CIN2 and COUT_N of lull_sc__suminv_1 10 nm toward VGND, so that their lvtn comes 0.18 um from the edge, 0.37 um from the lvtn of a cell of ours in the flipped row below (lvtn.2). The kit cells draw no lvtn. One device cannot move alone, because a diffusion step beside a contact breaks poly.7, so the step lies in the 0.55 um node between B2 and CIN2. With the patch applied, lull_sc__suminv_1 falls back (bottom edge, lvtn differs from lull_sc__majinv_1 at (3.490, 0.185) um), the check keeps 2990 of 4848 placements after thinning, and the deck reports 59 lvtn.2 markers, all in placements of lull_sc__suminv_1 stacked across VGND on a cell of ours. No placement with a kit cell reports one, and the markers are exactly those of the full set of before, which a scratch run with every cell falling back gave. A scratch run with lull_sc__suminv_1 counted as holding still reports 14 lvtn.2 markers, on the reference stacked across VGND, so the fault shows that the strip check looks at the rails, and not that only the fallback can find such a deviation.

Deep mode
~~~~~~~~~

The kit's deck already runs in deep (hierarchical) mode, from its line ``deep``, and the copy keeps it. We ran the copy with that line replaced by ``flat`` on the placement GDS of the library as built and of both faults, each made by ``make implants`` at commit 63907bb, with ``klayout -b -r DECK -rd input=GDS -rd report=REPORT``. Both modes gave the same markers, and deep mode was faster in each case:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - placement GDS
     - markers
     - deep
     - flat
   * - library as built (2709 placements)
     - 0
     - 91 s
     - 119 s
   * - lvtn_near_vgnd (2990 placements)
     - 59
     - 117 s
     - 146 s
   * - no_hvtp_band (2709 placements)
     - 284
     - 92 s
     - 121 s

Without either line the deck runs tiled, with its 1 mm tiles on 2 threads, which took 190 s on the same GDS of the library as built. The copy therefore stays as the kit ships it. In deep mode the deck used one core for most of its run (processor time about equal to wall time), so its second thread buys little.

Run time
~~~~~~~~

The counts and times below come from ``python3 -m lullcarry.implants --strict --deck build/implants/sky130A_feol.lydrc --workdir DIR GDS...`` at commit 63907bb, with the deck on 2 threads on the shared 8-core machine, and its figures implant_placements_unthinned and implant_placements. The stand-ins are our four cells widened by one and two sites in a scratch folder with the klayout module: every shape right of a vertical cut through the middle of the cell that crosses no poly, contact or via was moved right, and the shapes across the cut were stretched. Each stand-in holds the strips and is clean alone in the deck. The 11 cells leave out lull_sc__schinv_1 widened by two sites. The first row is ``make implants`` before this change, at 6227891.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - cells
     - placements
     - after thinning
     - deck
     - whole run
   * - 4, before this change
     - 5376
     - 3164
     - not split
     - 203 s
   * - 4
     - 4164
     - 2709
     - 105 to 117 s
     - 116 to 133 s
   * - 8 (4 stand-ins)
     - 8364
     - 5521
     - 282 s
     - 315 s
   * - 11 (7 stand-ins)
     - 11548
     - 7683
     - 359 s
     - 401 s
   * - 12 (8 stand-ins)
     - 12596
     - 8385
     - 392 s
     - 448 s

Each further cell adds about 1050 placements and 710 after thinning, most of them corners with kit cells, and about 35 to 45 s of deck time. ``make implants`` on a clean build took 121 s at commit 63907bb, its library build included. The sign-off runs the check twice more, in its faults no_hvtp_band and lvtn_near_vgnd, on two cells each (about 1 minute each), so at 12 cells the three runs should take about 9 to 10 minutes on this machine.

``make check`` runs ``make implants``, which stands in for the sign-off on these rules (signoff/pending).

Drawing
-------

- Gates are 0.15 um long and laid out as columns on one line of diffusion per band (``lull_columns``), with the first and last gates held to the gate distance above.
- Pins are on li1 and labelled in the top cell. Inner nodes that li1 cannot join are strapped on metal1, which Magic writes as an obstruction in the LEF.
- The supply ports VPWR and VGND are the met1 rails, VPB the nwell and VNB the pwell, as in sky130_fd_sc_hd. There are no taps in our cells.

Magic 8.3.629 stores a MASKHINTS property set by the ``property`` command with no value, and drops it when the .mag is read again. ``lull_finish`` therefore writes the implant hints into the saved .mag and reads the cell back before the GDS and LEF are written, so that every reader of the committed .mag sees the same implants. It also fixes the .mag timestamp at 0, because the committed view must equal a rebuilt one.
