# lull_sc

lull_sc is a subthreshold standard-cell library for SKY130. Its cells run at VPWR = 0.55 V, with no supply tolerance, from 0 C to 85 C. They sit on the 2.72 um rows of sky130_fd_sc_hd and abut the kit's cells, so that a block can take its carry path from lull_sc and everything else (registers, taps, fill, clock tree) from the kit. The first user is the 16-bit event accumulator of a low-supply sensor front end, whose carry chain misses timing with the kit's cells at that supply.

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

Step times of `.ci/run` on a clean clone at commit c230ed3 with an empty HOME and nothing else in the environment but PATH, PDK_ROOT and FLOW_HOME, held alone to 2 cores by `taskset -c 0,1`. Wall and processor times are those that the run printed (`python3 -m lullcarry.steptime`), and the whole run's are from `/usr/bin/time -v`. The four central cells and the three blocks are built.

| step | wall time | core-minutes |
|---|---|---|
| make: build/venv and the library | 32 s | 0.5 |
| unit tests, on 2 workers | 155 s | 5.0 |
| schematics and layouts (already built by make) | 1 s | 0.0 |
| implant placement check | 144 s | 2.4 |
| extraction and characterisation | 202 s | 6.3 |
| side-state screen | 4 s | 0.1 |
| carry chain against ngspice | 14 s | 0.2 |
| three blocks through the flow | 371 s | 11.2 |
| block function | 35 s | 0.6 |
| block timing | 5 s | 0.1 |
| signoff run lull_sc | 611 s | 17.4 |
| signoff run kit_hd | 222 s | 7.3 |
| whole run | 1799 s | 51.1 |

The run met the 30 minutes of the plan by 1 s, and a run at commit 1dbe561 the same way took 1756 s and 49.3 core-minutes. Three flows on two cores took 358 s and 371 s in these runs against 241 s at commit d2a1223, with the same flow settings, so the margin depends on the flow's share of the machine. Within signoff run lull_sc the checks overlap: spec took 349 s by the check's own clock (the bench register_floor_group 132 s, the second simulation 303 s of bench time over 8 runs, the thresholds 89 s over 8 runs), faults 260 s, arcs 204 s, logic 45 s and the drawn checks 90 s. Signoff runs each threshold bench at both corners although it notes that no corner bears on it.

The run at commit d2a1223 took 1984 s and 55.2 core-minutes. Most of the difference is the model loading: for a `.lib` line ngspice reads the files of all 19 sections of the kit's model library, about 10 s for each process, and every deck now takes the lines of its own section (kit.section_lines). The characteriser starts 28 processes, and the threshold and minimum-supply benches 20 within sign-off. The minimum-supply bench also runs its own corner only, and the unit tests run on every core.

CI must finish within 60 minutes of wall time on either machine. The sign-off's faults no_hvtp_band and lvtn_near_vgnd run the implant check again on two cells each, and swapped_edge_energy characterises lull_sc__majinv_1 again in its copy.

### Projection to the full library

The projection starts from the core-minutes of the run above and scales each part by what it grows with: the cells, their side states (40 today, 58 for the eleven cells of the requirements and 399 with the four-bit group carry, counted with lullcarry.cells in doc/characterisation.rst) or their input states (58, 90 and 602). Signoff's core-minutes are shared among its checks by the seconds that each check took, and the spec rows among the benches by their run time.

| part | today, 4 cells | grows with | 11 cells | 12 cells |
|---|---|---|---|---|
| make | 0.5 | nothing | 0.5 | 0.5 |
| unit tests | 5.0 | tests, taken as 20 % more | 6.0 | 6.0 |
| implant placement check | 2.4 | cells: 401 s at 11 and 448 s at 12 against 127 s at 4 (stand-ins, 63907bb and d2a1223) | 7.6 | 8.5 |
| extraction and characterisation | 6.3 | points simulated, 4.3, 7.35 and 11.8 core-minutes (doc/characterisation.rst less its process starts) | 10.8 | 17.3 |
| blocks, chain, screen and block checks | 12.2 | nothing | 12.2 | 12.2 |
| signoff: drawn checks | 1.6 | cells | 4.3 | 4.7 |
| signoff: routed block | 0.6 | nothing | 0.6 | 0.6 |
| signoff: logic, liberty, arcs | 4.4 | side states | 6.4 | 44.2 |
| spec: second simulation | 3.4 | side states | 4.9 | 33.5 |
| spec: thresholds | 1.0 | cells | 2.7 | 3.0 |
| spec: minimum supply | 0.3 | input states | 0.4 | 3.0 |
| spec: hysteresis | 0.1 | Schmitt inputs, 1 and 3 | 0.2 | 0.2 |
| spec: register floor with one carry group | 1.5 | nothing | 1.5 | 1.5 |
| signoff: faults | 4.6 | faults, taken as 20 % more | 5.5 | 5.5 |
| Monte Carlo rows | 0 | 30 samples of the hysteresis sweep for 3 Schmitt inputs, at about 2 s each | 3.0 | 3.0 |
| datasheets | 0 | input pins (27 and 36), at an estimated 18 s each for our cell and the kit's | 8.1 | 10.8 |
| signoff run kit_hd | 7.3 | nothing | 7.3 | 7.3 |
| total | 51.1 | | 82.0 | 161.7 |
| wall time on 2 cores, at today's 1.7 busy cores | 30 minutes | | 48 minutes | 95 minutes |

The eleven cells of the requirements fit the 60-minute limit, at about 2.6 core-minutes for each of the seven core cells before its datasheet (82.0 less today's 51.1, the Monte Carlo rows, the datasheets and the extra tests and faults, over 7) and about 3.3 with its page, against the plan's 3 core-minutes. The four-bit group carry does not: its 341 side states would add about 38 core-minutes to signoff's arcs and logic checks and 29 to our second simulation, which runs every side state's edges. The second simulation must screen side states as the characteriser does before that cell is drawn, and signoff's own time on a nine-input cell is a projection, not a measurement (signoff/pending).
