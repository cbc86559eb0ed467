# lull_sc

lull_sc is a subthreshold standard-cell library for SKY130. Its cells run at VPWR = 0.55 V, sit on the 2.72 um rows of sky130_fd_sc_hd and abut its cells, so that a block can take its carry path from lull_sc and everything else (registers, taps, fill, clock tree) from the kit. The first user is the 16-bit event accumulator of a low-supply sensor front end, whose carry chain misses timing with the kit's cells at that supply.

Every cell has an xschem schematic, which is the source for LVS, and a layout drawn by a Magic Tcl script on a template read from the kit's own hd layouts. Everything else is Python, in the package `lullcarry`.

## Cells

| cell | function | width (sites) | state |
|---|---|---|---|
| lull_sc__majinv_1 | COUT_N = !(A&B \| CIN&(A\|B)), mirror circuit | 8 | every view; every check of `signoff run` passes but routed |
| lull_sc__suminv_1 | SUM_N = !(A&B&CIN \| (A\|B\|CIN)&COUT_N), mirror circuit; COUT_N is an input | 10 | every view; every check of `signoff run` passes but routed |
| lull_sc__gcarry2inv_1 | COUT_N = !(G1 \| P1&(G0 \| P0&CIN)), complementary gate with a series-parallel pull-up | 8 | every view; every check of `signoff run` passes but routed |
| lull_sc__schinv_1 | Y = !A with hysteresis, six-transistor Schmitt inverter | 7 | every view; every check of `signoff run` passes but routed |

Every n device is nfet_01v8_lvt and every p device pfet_01v8, both 0.15 um long, with p and n widths in the ratio 0.42 to 0.63 um (doc/device_choice.rst). The row template and its own rules are described in doc/template.rst and doc/layout.rst.

The cells, views and checks that are not built yet are listed in signoff/pending, which CI prints on every run.

## Setting up

On a fresh machine with the tools below on PATH and `PDK_ROOT` pointing at the kits:

    make            # sets up build/venv (the package and its test extras), then builds the
                    # library: CDL from the schematics, .mag, GDS and LEF from the layout scripts
    make models     # extracts the cells with `signoff extract`, characterises them and writes Liberty and Verilog
    make check      # runs the unit tests on every core, the implant placement check, the models and the side-state
                    # check, then `signoff run` on what was just built and on the kit cells' Liberty (signoff/kit_hd.toml)

Every recipe of the Makefile finds python3 in build/venv first, and so does every bench that `signoff run` starts from it. `make`, `make check` and `make test` install the package again after a change to pyproject.toml. Each step of `make check` prints its wall time and the processor time of all that it ran, and appends both to build/step_times.txt.

`make views` copies the rebuilt views over the committed ones in views/. The sign-off compares the two on every run, so a changed cell must be committed with its views.

The Liberty files are views/lib/lull_sc__CORNER.lib, one for each corner of signoff/lull_sc.limits.toml, in ns, pF, pJ and nW. The kit cells that the blocks contain, listed in block/kit_cells.txt, have their own Liberty at the same corners in views/lib/kit/sky130_fd_sc_hd__CORNER.lib, characterised from the kit's SPICE netlists under their kit names. `make kit-lib` remakes them (about 80 core-minutes, so not in CI), and signoff/kit_hd.toml simulates the committed files again on every landing. The Verilog models in views/verilog take their specify delays from the typical corner's Liberty. doc/characterisation.rst describes the conditions, grids and definitions, and the second simulation that checks them. Our cells run every side state of an arc at one grid point and the whole grid only for the two slowest. `make side-states` holds that screen to the committed full search in tests/cases/characterise/side_states.json, which must be remade with `make models SEARCH="--full-search --record tests/cases/characterise/side_states.json"` whenever a cell is drawn again.

## The accumulator

block/ holds the 16-bit event accumulator that proves the cells in a routed design (doc/accumulator.rst), built three times by OpenROAD-flow-scripts on sky130hd at the slow corner: ``accumulator`` with its carry path in our cells, ``accumulator_kit`` with a ripple of the kit's full adder, and ``accumulator_stock`` with the flow's own adder. Only cells with Liberty at 0.55 V can be placed.

    make blocks            # the three flows, one core each, in build/flow (about 5 minutes each)
    make block-function    # cell counts, the Schmitt instance, each routed netlist against the RTL, the 4-bit build and the adder proof
    make block-timing      # doc/block_timing.inc from OpenSTA on the routed blocks (doc/block_timing.rst)

`signoff run signoff/lull_sc.toml` judges the routed ``accumulator`` in its routed check: it must place every row cell, and pass DRC and LVS.

The studies are rerun when their inputs change, and their notes are committed. The threshold, hysteresis and minimum-supply benches also run in sign-off on every landing, as the benches vth_CELL, hysteresis_schinv_1 and minvdd_CELL. The two register floors, alone and with one carry group, are studies. In sign-off their benches register_floor (signoff/kit_hd.toml) and register_floor_group judge only the locked supply and the supply divided by 1.15, and fail when the study's table no longer records the netlists, models, deck and settings that they run on.

    python3 -m lullcarry.template                                         # doc/template.rst and layout/template_numbers.tcl, from the kit's GDS (seconds)
    python3 -m lullcarry.devicestudy --doc doc/device_choice.rst --jobs 2   # doc/device_choice.rst (about 4 minutes on 2 cores)
    python3 -m lullcarry.vth                                              # thresholds of the reference devices and of every size in views/cdl (about 1 s)
    python3 -m lullcarry.registerfloor --table doc/register_floors.inc     # floors of the kit's dfrtp_1 at ss, sf and fs, and the supply's headroom, with the record of its inputs (doc/supply.rst, about 1 minute on 2 cores)
    python3 -m lullcarry.registerfloor --bound                            # the same at the locked supply and at the supply divided by 1.15 only, against the table's record (sign-off's bench, about 30 s on 2 cores)
    python3 -m lullcarry.groupfloor --table doc/register_floors_group.inc  # the same with one carry group of our cells between three dfrtp_1, with the record of its inputs (doc/supply.rst, about 4 minutes on 3 cores with --jobs 3)
    python3 -m lullcarry.groupfloor --bound                               # the same at the locked supply and at the supply divided by 1.15 only, against the table's record (sign-off's bench, about 2 minutes on 2 cores)
    python3 -m lullcarry.minvdd --table doc/minvdd.inc --jobs 2 CELL...   # minimum functional supply of each cell at ss, sf and fs, 0 and 85 C (doc/supply.rst, 39 s for four cells on 2 cores)
    python3 -m lullcarry.blocktiming --table doc/block_timing.inc         # OpenSTA on the three routed blocks at ss, every lookup inside its table (doc/block_timing.rst; make block-timing)
    python3 -m lullcarry.blocktiming crosscheck --table doc/block_timing_chain.inc   # two group-carry stages in OpenSTA against ngspice on the extracted cells (under 30 s on 1 core; make check runs it)

The device study, the threshold bench and the register floors read the supply from the locked limits file signoff/lull_sc.limits.toml, and the device study also reads the signed-off corners there. Each takes another file with `--limits`.

## Tools

| tool | used for |
|---|---|
| signoff | the project's sign-off (DRC, abutment, LVS, extraction, LEF, originality, models, spec rows, faults) |
| Magic, Netgen | layout, extraction and LVS, through signoff |
| xschem | schematics and their CDL netlists |
| ngspice | benches and characterisation |
| KLayout | the front-end group of the kit's sky130A.lydrc on the implant placements, in `make implants` |
| KLayout (Python module) | reading and writing GDS for the template and the implant check |
| Icarus Verilog | the unit test of the alternating-polarity carry chain, and the routed blocks against the RTL |
| OpenROAD-flow-scripts (`$FLOW_HOME`), Yosys, OpenROAD | the three accumulator blocks, the adder proof, and OpenSTA for the block timing |
| Python 3.11, pytest | the package `lullcarry` and its tests |
| liberty-parser | reading and writing Liberty |
| pytest-xdist, networkx | the unit tests on every core, and the test that no module of the package takes part in an import cycle |

The kit is sky130A in `$PDK_ROOT`. Device models come from `libs.tech/combined/sky130.lib.spice`.

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. While signoff/pending holds a row, a run ends in `SIGNOFF OPEN` at best, and no release is cut.

## Repository

| folder | holds |
|---|---|
| cells/CELL/ | schematic, symbol and Magic layout script of one cell |
| layout/ | the Magic template procedures, the numbers read from the kit, and the view writer |
| views/ | committed views: cdl, mag, lef, lib and verilog |
| lullcarry/ | Python: template reader, schematic netlister, threshold bench, register floor benches (alone and with one carry group, with their shared study record) and minimum-supply benches with their shared floor search, hysteresis bench, device study, implant placement check, characteriser of our cells and the kit's, register characterisation on the same measurement helpers, Liberty and Verilog writers, second simulation, block function, block timing, the table writer of the notes and the step timer of make check |
| benches/ | ngspice decks of the benches |
| block/ | accumulator RTL, adder maps, constraints and flow settings of the three blocks |
| signoff/ | configurations, the locked limits and the pending list |
| doc/ | engineering notes |
| tests/ | pytest; tests/cases for inputs we write, tests/faults for planted patches |

## CI

`.ci/run` checks that the tools are on PATH, prints signoff/pending, and runs the README's two commands unchanged, `make` and `make check`. It needs no files from HOME. Each step prints its time, and the times are listed at the end.

Step times of `.ci/run` on clean clones with an empty HOME, with the four central cells and the three blocks. The first column is a run at commit d2a1223 held alone to 2 cores by `taskset -c 0,1`, which took 55.2 core-minutes of processor time (`/usr/bin/time -v`). The other two are runs at commit 39b6c3d that went at the same time on this 8-core machine, one held to 2 cores and the other to the remaining 6 by `taskset -c 2-7`. The two commits differ in one sentence of doc/layout.rst.

| step | 2 cores alone | 2 cores, beside the other run | 6 cores |
|---|---|---|---|
| install | 25 s | 23 s | 23 s |
| unit tests | 269 s | 289 s | 287 s |
| schematics and layouts | 2 s | 2 s | 2 s |
| implant placement check | 127 s | 138 s | 133 s |
| extraction and characterisation | 250 s | 327 s | 139 s |
| side-state screen | 3 s | 3 s | 4 s |
| carry chain against ngspice | 15 s | 18 s | 25 s |
| three blocks through the flow | 241 s | 305 s | 232 s |
| block function | 27 s | 27 s | 30 s |
| block timing | 5 s | 5 s | 5 s |
| signoff run lull_sc | 793 s | 729 s | 404 s |
| signoff run kit_hd | 227 s | 281 s | 127 s |
| whole run | 1984 s | 2148 s | 1412 s |

Alone on 2 cores the run leaves 27 minutes of the limit, against 19 minutes at 6227891 (41 minutes and 69 core-minutes). Within signoff run lull_sc, the spec rows took 509 s, of which the bench register_floor_group 163 s, the faults 283 s, arcs 222 s and logic 101 s. CI must finish within 60 minutes of wall time on either machine. Most of the implant placement check's time is spent in the kit's front-end deck (KLayout's own total is in build/implants/deck.log). The sign-off's faults no_hvtp_band and lvtn_near_vgnd run the check again on two cells each, and swapped_edge_energy characterises lull_sc__majinv_1 again in its copy.
