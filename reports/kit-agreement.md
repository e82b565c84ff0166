# Kit agreement

The sign-off's reference check compares every entry of a library's delay and transition tables with the kit's own tables and bounds the median of |own - kit| / |kit| at 10 percent for extracted netlists. This report gives that median for a221oi_1 and inv_1 at each corner the kit ships, from the full extraction and from the reduced netlist, and splits it by cause. For xnor3_1, mux4_2 and fa_2 it gives the median from the reduced netlist at each corner. A ladder of netlists runs from the kit's schematic to the reduced netlist, each rung adding one thing to the rung above it. Every rung is characterised by the project's own characteriser with the same slews and loads, and each rung's library is judged by the sign-off's reference check. The kit's schematics are also run with the kit's binned models, so that each model set's spread between corners can be set against the kit's tables.

## Medians at each corner

Each cell's figure is the median over its own entries of the sign-off's table of entries, and the library figure is the sign-off's own. The full extraction and the reduced netlist give the same figure to 0.01 percent at every corner. A cell is in a corner's library where it meets 10 percent there, so both cells are in the libraries of tt_025C_1v80 and ss_n40C_1v60 and left out of ff_n40C_1v95.

| corner | cell | full extraction | reduced | cell_rise | rise_transition | cell_fall | fall_transition | in the library |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | a221oi_1 | 9.06 % | 9.06 % | +7.5 % | +10.3 % | +9.8 % | +8.5 % | yes |
| tt_025C_1v80 | inv_1 | 7.22 % | 7.22 % | +10.2 % | +12.9 % | +4.8 % | +3.9 % | yes |
| ss_n40C_1v60 | a221oi_1 | 7.57 % | 7.57 % | -6.9 % | -6.8 % | -10.0 % | -6.2 % | yes |
| ss_n40C_1v60 | inv_1 | 3.74 % | 3.74 % | -1.5 % | -3.1 % | -5.5 % | -4.8 % | yes |
| ff_n40C_1v95 | a221oi_1 | 39.40 % | 39.40 % | +45.7 % | +54.6 % | +24.7 % | +20.9 % | no |
| ff_n40C_1v95 | inv_1 | 16.97 % | 16.97 % | +17.6 % | +27.3 % | +21.3 % | +3.6 % | no |

The signed medians are those of the reduced netlist, which the library holds. The library medians of both cells together are 8.92 percent at tt_025C_1v80, 6.78 percent at ss_n40C_1v60 and 34.44 percent at ff_n40C_1v95.

| figure | commands |
|---|---|
| full extraction | `make baseline`, then `signoff run signoff/cells.toml --only reference -D libdir=build/baseline/lib`, whose ff_n40C_1v95 item fails as the table shows |
| reduced | `make characterise-sample` (the figures above were made when it still covered ff_n40C_1v95; `make characterise-all` covers it now), `fewer-nodes library --corner CORNER --out build/sample-lib/fewer_nodes__CORNER.lib build/cells/CORNER/*.lib` for each corner, then the same sign-off command with `-D libdir=build/sample-lib` |
| each cell's medians | `.venv/bin/python -m fewer_nodes.agreement figures` on the three models/reference.CORNER.csv tables of each sign-off run |

At ff_n40C_1v95 the miss lies mostly in the device models. The kit's schematic alone, with no parasitics, rises 20 and 25 percent slower than the kit's ff tables, where at tt_025C_1v80 it is 10 percent faster for a221oi_1 and 19 percent slower for inv_1. The schematic alone misses the bound there (13.0 and 12.7 percent), and every rung of the ff ladder below is slower than the kit on rise, with each parasitic rung slowing it further. The corner stays out of the library, and both cells stand on signoff/pending by name with these figures. The kit's ff tables follow the corner spread of the kit's binned models more closely than that of the continuous models that the project and the sign-off simulate with, as the section on model sets shows.

## Central cells

xnor3_1, mux4_2 and fa_2 were characterised from their reduced netlists at every corner by `make characterise-all`, with the code of commit 5654991, which wrote their groups into lib/. The reference check was run on a library of the new cells at each corner, `signoff run signoff/cells.toml --only reference -D libdir=DIR`, and each cell's medians come from `.venv/bin/python -m fewer_nodes.agreement figures` on its table of entries. Their full extractions were not characterised, and no ladder was run for them.

| corner | cell | entries | kit median | cell_rise | rise_transition | cell_fall | fall_transition | in the library |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | xnor3_1 | 1176 | 5.14 % | +4.5 % | +10.4 % | +2.7 % | +5.0 % | yes |
| tt_025C_1v80 | mux4_2 | 1568 | 4.19 % | +1.3 % | +4.7 % | +3.9 % | +6.1 % | yes |
| tt_025C_1v80 | fa_2 | 1764 | 2.37 % | -0.4 % | +4.4 % | -1.7 % | +1.5 % | yes |
| ss_n40C_1v60 | xnor3_1 | 1176 | 8.78 % | -7.2 % | -6.8 % | -12.8 % | -9.3 % | yes |
| ss_n40C_1v60 | mux4_2 | 1568 | 10.83 % | -9.4 % | -11.1 % | -12.2 % | -10.7 % | no |
| ss_n40C_1v60 | fa_2 | 1764 | 12.32 % | -12.8 % | -12.4 % | -12.5 % | -10.2 % | no |
| ff_n40C_1v95 | xnor3_1 | 1176 | 22.80 % | +22.3 % | +29.2 % | +22.0 % | +14.0 % | no |
| ff_n40C_1v95 | mux4_2 | 1568 | 17.26 % | +13.8 % | +20.4 % | +17.1 % | +12.0 % | no |
| ff_n40C_1v95 | fa_2 | 1764 | 18.36 % | +18.3 % | +23.7 % | +18.4 % | +10.3 % | no |

At tt_025C_1v80 all three meet the bound with room. At ss_n40C_1v60 every table of the three is faster than the kit's, as a221oi_1's are, and mux4_2 and fa_2 miss by 0.8 and 2.3 points. At ff_n40C_1v95 every table is slower than the kit's, as for the sample, whose ladder puts most of that miss in the device models. Each cell that misses is left out of that corner's library and stands on signoff/pending with its figure. The library of tt_025C_1v80 holds all five characterised cells, that of ss_n40C_1v60 holds a221oi_1, xnor3_1 and inv_1, and that of ff_n40C_1v95 held none until ebufn_8 (section ebufn_8).

## With refined grids

Every characterised cell was characterised again at every corner once grid refinement was built, by `make -j3 characterise-all JOBS=2` with the code of commit 0f6bc3f, and its groups were committed in lib/. The groups that leave a timing group out (fa_2 at every corner, a221oi_1 at ff_n40C_1v95) were characterised again with the code of commit 5ea0b5b, which differs only in the units of the reasons it writes, so that every committed reason is in ps and fF. Each corner's medians come from `signoff run signoff/cells.toml --only reference -D libdir=build/alllib`, where build/alllib holds a library of all five cells at each corner made by `fewer-nodes library`, and `.venv/bin/python -m fewer_nodes.agreement figures` on its three tables of entries. A refined group has more entries than the 7 x 7 grid, so the entry counts differ from the tables above. fa_2 leaves four timing groups out at tt_025C_1v80 and ff_n40C_1v95 and two at ss_n40C_1v60, and a221oi_1 two at ff_n40C_1v95 (reports/grid-refinement.md), so their figures cover the groups that remain.

| corner | cell | entries | kit median | cell_rise | rise_transition | cell_fall | fall_transition | in the library |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | a221oi_1 | 1408 | 8.79 % | +7.3 % | +9.5 % | +10.0 % | +7.8 % | yes |
| tt_025C_1v80 | xnor3_1 | 1500 | 5.01 % | +4.5 % | +10.4 % | +2.5 % | +4.8 % | yes |
| tt_025C_1v80 | mux4_2 | 1720 | 4.22 % | +1.4 % | +4.5 % | +4.0 % | +6.1 % | yes |
| tt_025C_1v80 | fa_2 | 1092 | 2.36 % | +0.6 % | +4.8 % | -2.2 % | +0.9 % | yes, without four groups |
| tt_025C_1v80 | inv_1 | 440 | 7.58 % | +10.7 % | +8.9 % | +6.7 % | +3.7 % | yes |
| ss_n40C_1v60 | a221oi_1 | 1160 | 7.73 % | -7.0 % | -6.8 % | -9.9 % | -6.1 % | yes |
| ss_n40C_1v60 | xnor3_1 | 1296 | 8.71 % | -7.1 % | -6.8 % | -12.3 % | -9.3 % | yes |
| ss_n40C_1v60 | mux4_2 | 1568 | 10.83 % | -9.4 % | -11.1 % | -12.2 % | -10.7 % | no |
| ss_n40C_1v60 | fa_2 | 1432 | 12.29 % | -12.8 % | -12.4 % | -12.6 % | -10.4 % | no |
| ss_n40C_1v60 | inv_1 | 360 | 3.95 % | -1.1 % | -3.1 % | -5.6 % | -4.4 % | yes |
| ff_n40C_1v95 | a221oi_1 | 1120 | 41.99 % | +44.5 % | +55.1 % | +37.9 % | +20.4 % | no |
| ff_n40C_1v95 | xnor3_1 | 1576 | 22.18 % | +22.3 % | +29.2 % | +21.7 % | +13.8 % | no |
| ff_n40C_1v95 | mux4_2 | 2064 | 16.99 % | +14.0 % | +20.3 % | +16.7 % | +12.1 % | no |
| ff_n40C_1v95 | fa_2 | 1092 | 22.79 % | +22.6 % | +23.6 % | +30.1 % | +15.0 % | no |
| ff_n40C_1v95 | inv_1 | 440 | 17.07 % | +16.5 % | +22.1 % | +29.2 % | +3.9 % | no |

Every cell stays on the same side of the bound at every corner as before refinement, and no figure moved by more than 0.62 points (xnor3_1 at ff_n40C_1v95) except fa_2 at ff_n40C_1v95 (18.36 to 22.79 percent, with four of its groups left out) and a221oi_1 at ff_n40C_1v95 (39.4 to 42.0 percent, with two left out). The libraries of the Makefile's lists, merged from the committed groups, had a median of 5.19 percent at tt_025C_1v80 (five cells) and 7.88 percent at ss_n40C_1v60 (a221oi_1, xnor3_1 and inv_1) in the sign-off's reference check, and its arcs check passed 323 of 323 items on them. With buf_1 and nand2_1 at tt_025C_1v80 and nand2_1 at ss_n40C_1v60 (section Mapping cells), the `.ci/run` of commit b693725 gives 5.45 and 8.07 percent, and 368 of 368 arcs items.

## Mapping cells

buf_1 and nand2_1 were extracted, checked by LVS, reduced and characterised from their reduced netlists at every corner with refined grids, and each corner's medians come from `signoff run signoff/cells.toml --only reference -D libdir=DIR` on a library of the two cells and `.venv/bin/python -m fewer_nodes.agreement figures` on its tables of entries. Their full extractions were not characterised, and no ladder was run for them.

| corner | cell | entries | kit median | cell_rise | rise_transition | cell_fall | fall_transition | in the library |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | buf_1 | 224 | 4.80 % | +7.2 % | +7.3 % | +2.8 % | +4.7 % | yes |
| tt_025C_1v80 | nand2_1 | 648 | 7.88 % | +8.1 % | +9.4 % | +8.1 % | +7.1 % | yes |
| ss_n40C_1v60 | buf_1 | 196 | 12.57 % | -15.1 % | -12.4 % | -10.9 % | -11.7 % | no |
| ss_n40C_1v60 | nand2_1 | 612 | 9.56 % | -5.7 % | -9.0 % | -12.2 % | -12.5 % | yes |
| ff_n40C_1v95 | buf_1 | 288 | 12.80 % | +30.5 % | +20.0 % | +7.0 % | +9.0 % | no |
| ff_n40C_1v95 | nand2_1 | 880 | 17.71 % | +14.7 % | +21.1 % | +30.3 % | +7.8 % | no |

Both tables of ss_n40C_1v60 are faster than the kit's, and both of ff_n40C_1v95 slower, as for the other cells. The ss library therefore holds nand2_1 and not buf_1, so ABC cannot map onto it, and that miss stands on signoff/pending with the cell it lacks.

## Ladder at tt_025C_1v80

| rung | netlist | library median (1176 entries) |
|---|---|---|
| schematic | the kit's SPICE netlist of the cell, as it stands (w and l only) | 13.40 % |
| + ad, as, pd, ps | Magic's device lines (w, l, ad, as, pd, ps), no parasitics, no sa, sb, nrd or nrs | 5.96 % |
| + sa, sb | the same with the layout's sa and sb | 5.17 % |
| + grounded capacitance | the same with every net's capacitance to the substrate (VNB) | 3.23 % |
| + coupling | the same with every capacitor between two other nets | 5.77 % |
| + resistance | the full extraction as it stands (resistors, nrd=0 nrs=0, sa, sb) | 8.92 % |
| reduced | the reduced netlist | 8.92 % |

The four middle rungs are derived from the full extraction. Every resistive net is collapsed onto one node, named as its pin, or as its smallest node name where it has no pin. Every resistor is dropped, a capacitor whose ends fall on one node is dropped, and nrd and nrs are dropped because no extracted resistance is left, so the models add their own access resistance. On the rung without sa and sb the models run at their reference length of diffusion.

The load index of each cell is the one of its typical group from the reduced netlist (max_capacitance 41.1752 fF for a221oi_1 and 160.509 fF for inv_1), copied once into build/agreement/max-cap, so every rung is run at exactly the same points. The library median is the sign-off's own figure. The per-cell figures below are computed from the sign-off's table of entries (build/agreement/RUNG/reference.csv), as the median of |own - kit| / kit over the cell's entries and the signed median of (own - kit) / kit over the entries of each table kind.

## Medians

In the command column, `ladder` stands for `.venv/bin/python -m fewer_nodes.agreement ladder --jobs 4`. All rows were measured in one run of `ladder` without `--rungs`, which runs every rung in turn.

### a221oi_1 (980 entries)

| rung | kit median | cell_rise | rise_transition | cell_fall | fall_transition | command |
|---|---|---|---|---|---|---|
| schematic | 13.4 % | -9.9 % | -15.5 % | -17.1 % | -13.8 % | `ladder --rungs schematic` |
| + ad, as, pd, ps | 5.7 % | +0.5 % | -3.1 % | -8.7 % | -5.6 % | `ladder --rungs diffusion` |
| + sa, sb | 5.5 % | -6.4 % | -8.2 % | -2.8 % | -4.2 % | `ladder --rungs stress` |
| + grounded capacitance | 3.2 % | -2.4 % | -4.3 % | +1.9 % | -0.5 % | `ladder --rungs grounded` |
| + coupling | 5.7 % | +4.0 % | +4.8 % | +9.2 % | +6.4 % | `ladder --rungs coupling` |
| + resistance | 9.1 % | +7.5 % | +10.3 % | +9.8 % | +8.5 % | `ladder --rungs resistance` |
| reduced | 9.1 % | +7.5 % | +10.3 % | +9.8 % | +8.5 % | `ladder --rungs reduced` |

### inv_1 (196 entries)

| rung | kit median | cell_rise | rise_transition | cell_fall | fall_transition | command |
|---|---|---|---|---|---|---|
| schematic | 13.1 % | +18.7 % | +9.4 % | -10.5 % | -7.4 % | `ladder --rungs schematic` |
| + ad, as, pd, ps | 9.4 % | +22.2 % | +19.1 % | -7.7 % | -4.5 % | `ladder --rungs diffusion` |
| + sa, sb | 3.3 % | +6.0 % | +6.1 % | +0.8 % | -1.1 % | `ladder --rungs stress` |
| + grounded capacitance | 3.1 % | +6.8 % | +8.1 % | +1.7 % | -0.7 % | `ladder --rungs grounded` |
| + coupling | 6.2 % | +9.3 % | +12.9 % | +2.8 % | +1.8 % | `ladder --rungs coupling` |
| + resistance | 7.2 % | +10.2 % | +12.9 % | +4.8 % | +3.9 % | `ladder --rungs resistance` |
| reduced | 7.2 % | +10.2 % | +12.9 % | +4.8 % | +3.9 % | `ladder --rungs reduced` |

### Rung that moves each figure most

The move is the change in percentage points from the rung above. The table is made by `.venv/bin/python -m fewer_nodes.agreement tables`.

| cell | figure | rung | move |
|---|---|---|---|
| a221oi_1 | kit median | + ad, as, pd, ps | -7.7 |
| a221oi_1 | cell_rise | + ad, as, pd, ps | +10.4 |
| a221oi_1 | rise_transition | + ad, as, pd, ps | +12.3 |
| a221oi_1 | cell_fall | + ad, as, pd, ps | +8.4 |
| a221oi_1 | fall_transition | + ad, as, pd, ps | +8.2 |
| inv_1 | kit median | + sa, sb | -6.2 |
| inv_1 | cell_rise | + sa, sb | -16.2 |
| inv_1 | rise_transition | + sa, sb | -13.0 |
| inv_1 | cell_fall | + sa, sb | +8.5 |
| inv_1 | fall_transition | + sa, sb | +3.4 |

### What the ladder shows

The full extraction meets the bar at tt. Its library median is 8.92 percent, 9.1 percent for a221oi_1 and 7.2 percent for inv_1. Every one of the 1176 entries is slower than the kit's. The reduced netlist gives every entry within 0.01 ps of the full extraction, the resolution of the sign-off's table.

The kit's schematic alone is 13.4 and 13.1 percent off, in opposite directions. Every a221oi_1 table is faster than the kit's, while inv_1 rises slower and falls faster. The layout's device parameters take most of that error away. Adding the layout's diffusion areas and perimeters slows a221oi_1 by 8 to 12 points in each table kind. Adding the layout's sa and sb (0.26 um on both inv_1 devices) makes the inv_1 rise 16 points faster and its fall 8.5 points slower, because at these distances the length-of-diffusion terms of the models strengthen the pfet and weaken the nfet against their reference.

The kit's tables lie closest to the rung with grounded capacitance only, at 3.2 and 3.1 percent. Coupling then adds 1 to 9 points to every signed median, and resistance adds up to 5.5 more. The extraction adds 265 and 236 ohm around the inv_1 pfet and 167 and 153 ohm around its nfet, which slow cell_rise by 0.9 points and cell_fall by 2.0 points. In the RC extraction the internal nets of a221oi_1 (a_109_297 and a_193_297) have only capacitance to the substrate, while Magic's capacitance-only netlist gives them coupling to Y and VPWR, so that coupling stands in the grounded rung.

## Ladders at ss_n40C_1v60 and ff_n40C_1v95

The same ladder was run at the other two corners, on the typical corner's load index, by `.venv/bin/python -m fewer_nodes.agreement ladder --corner CORNER --out build/agreement/CORNER --max-cap-from build/agreement/max-cap --jobs 4`. Each cell gives the kit median, then the signed medians of cell_rise, rise_transition, cell_fall and fall_transition.

| rung | a221oi_1 at ss | inv_1 at ss | a221oi_1 at ff | inv_1 at ff |
|---|---|---|---|---|
| schematic | 25.5 % (-18.2, -25.5, -29.8, -26.8) | 16.5 % (+13.3, +6.6, -19.6, -15.8) | 13.0 % (+20.2, +23.7, +3.3, -2.0) | 12.7 % (+24.9, +23.5, -1.0, -5.1) |
| + ad, as, pd, ps | 16.8 % (-8.5, -12.7, -23.2, -19.9) | 15.1 % (+16.9, +14.7, -15.9, -15.0) | 22.6 % (+33.3, +35.5, +9.0, +7.0) | 14.0 % (+26.1, +33.5, +1.7, -2.9) |
| + sa, sb | 19.3 % (-18.4, -22.4, -18.9, -16.5) | 7.4 % (-3.6, -6.6, -10.1, -8.3) | 18.5 % (+24.7, +27.3, +12.9, +8.4) | 10.6 % (+13.1, +20.4, +11.2, -1.0) |
| + grounded capacitance | 16.6 % (-15.8, -18.7, -16.4, -14.7) | 7.1 % (-3.2, -6.1, -9.4, -8.1) | 24.4 % (+31.3, +34.3, +15.8, +11.8) | 11.4 % (+14.1, +22.2, +12.6, -0.2) |
| + coupling | 9.7 % (-9.4, -9.1, -10.6, -8.2) | 3.8 % (-2.0, -3.2, -7.0, -7.5) | 33.5 % (+39.1, +46.8, +23.6, +18.9) | 15.6 % (+16.9, +27.3, +17.3, +2.5) |
| + resistance | 7.6 % (-6.9, -6.8, -10.0, -6.2) | 3.7 % (-1.5, -3.1, -5.5, -4.8) | 39.4 % (+45.7, +54.6, +24.7, +20.9) | 17.0 % (+17.6, +27.3, +21.3, +3.6) |
| reduced | 7.6 % (-6.9, -6.8, -10.0, -6.2) | 3.7 % (-1.5, -3.1, -5.5, -4.8) | 39.4 % (+45.7, +54.6, +24.7, +20.9) | 17.0 % (+17.6, +27.3, +21.3, +3.6) |

At ss_n40C_1v60 the schematic is faster than the kit in every table of a221oi_1 and in inv_1's fall, and the parasitics bring both cells within the bound. The rung that moves most is again the layout's sa and sb for inv_1 and the diffusion areas and perimeters for a221oi_1's kit median. At ff_n40C_1v95 every rung is slower than the kit on rise, from the schematic on.

## Model sets

The project and the sign-off simulate with the kit's continuous models (libs.tech/combined/sky130.lib.spice). The kit also ships its original binned models (libs.tech/ngspice/sky130.lib.spice). The kit's schematics of a221oi_1 and inv_1, as the ladder's schematic rung takes them, were run with both sets at tt_025C_1v80, ss_n40C_1v60 and ff_n40C_1v95. Each cell was run at the index_1 slews and index_2 loads of its tables in the kit's Liberty of that corner, so nothing is interpolated. Every arc takes its slowest sensitising side state, as the characteriser does, and the thresholds are those of the corner's Liberty. The models reach the characteriser as a SPICE header with the two lines that the project writes for its own runs, `.lib "LIBRARY" PROCESS` and `.temp T`.

Both libraries define the sections tt, ss and ff, and every one of these sections sets `.option scale=1.0u`, so the kit's w and l (650000u and 150000u, read as 0.65 and 0.15 um) load unchanged with either set. The continuous set sets the scale in continuous/models_global.spice and again in corners/all.spice, each time with `.options parser scale=1.0u` as well. The binned set sets it once, in the all.spice that each corner file includes, with no parser scale. Each section defines sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt once, in continuous/models_fet.spice for the continuous set and in the corner's own .pm3.spice files of libs.ref/sky130_fd_pr/spice for the binned set. The study checks the sections, the scale and the single definitions before it runs. Neither set needed anything else. A binned process spends about 28 s loading its models, against about 8 s for the continuous set.

Every arc of a cell has one index at a given corner, but the index is not the same at the three corners. Each corner was run at its own index. Only the first slew and load (0.01 ns, 0.0005 pF) are common to all three.

| cell | corner | index_1 (ns) | index_2 (pF) |
|---|---|---|---|
| a221oi_1 | tt_025C_1v80 | 0.01 to 1.5 | 0.0005 to 0.0549416 |
| a221oi_1 | ss_n40C_1v60 | 0.01 to 5 | 0.0005 to 0.088511 |
| a221oi_1 | ff_n40C_1v95 | 0.01 to 1.5, as at tt | 0.0005 to 0.0759987 |
| inv_1 | tt_025C_1v80 | 0.01 to 1.5 | 0.0005 to 0.181284 |
| inv_1 | ss_n40C_1v60 | 0.01 to 5 | 0.0005 to 0.325785 |
| inv_1 | ff_n40C_1v95 | 0.01 to 1.5, as at tt | 0.0005 to 0.237131 |

### Against the kit's tables

The kit median is the median of |own - kit| / |kit| over the cell's 980 (a221oi_1) or 196 (inv_1) delay and transition entries. Each table kind gives the signed median of (own - kit) / |kit|, in which a negative kit delay keeps its sense, as in the sign-off's table of entries.

| model set | cell | corner | kit median | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|---|---|---|
| continuous | a221oi_1 | tt_025C_1v80 | 12.5 % | -8.8 % | -13.8 % | -16.1 % | -12.4 % |
| binned | a221oi_1 | tt_025C_1v80 | 20.8 % | -13.6 % | -21.6 % | -25.8 % | -22.4 % |
| continuous | a221oi_1 | ss_n40C_1v60 | 21.3 % | -11.5 % | -21.3 % | -29.3 % | -21.1 % |
| binned | a221oi_1 | ss_n40C_1v60 | 16.8 % | -4.3 % | -12.3 % | -19.4 % | -21.5 % |
| continuous | a221oi_1 | ff_n40C_1v95 | 13.0 % | +22.7 % | +27.6 % | +5.0 % | -1.3 % |
| binned | a221oi_1 | ff_n40C_1v95 | 14.6 % | +4.3 % | -0.8 % | -27.5 % | -15.9 % |
| continuous | inv_1 | tt_025C_1v80 | 12.9 % | +19.0 % | +9.9 % | -10.7 % | -7.0 % |
| binned | inv_1 | tt_025C_1v80 | 14.9 % | +12.5 % | +0.4 % | -19.5 % | -16.9 % |
| continuous | inv_1 | ss_n40C_1v60 | 16.1 % | +15.8 % | +6.9 % | -20.5 % | -15.1 % |
| binned | inv_1 | ss_n40C_1v60 | 17.4 % | +21.2 % | +18.2 % | -15.6 % | -16.4 % |
| continuous | inv_1 | ff_n40C_1v95 | 11.8 % | +23.3 % | +26.4 % | -1.1 % | -4.4 % |
| binned | inv_1 | ff_n40C_1v95 | 12.5 % | +11.2 % | +0.6 % | -22.9 % | -14.1 % |

The continuous figures at tt_025C_1v80 and ff_n40C_1v95 lie within 4 points of the ladder's schematic rung, which ran on the project's own load index.

### Corner over typical

For ss_n40C_1v60 and ff_n40C_1v95, each entry's ratio own_corner / own_tt is set against the kit's kit_corner / kit_tt at the same arc and the same place in the table. Since the index differs between corners, such a ratio holds the index's change as well as the corner's, but the two ratios share their points, so their quotient is the model set's corner spread against the kit's. A ratio means nothing where a delay is zero or negative, as the kit's ff_n40C_1v95 cell_fall is at its slowest slews and lightest loads, so an entry is kept only where both delays of both corners are positive. The entries column counts the kept entries. Each table kind gives the median own ratio, the median kit ratio and the signed median of own_ratio / kit_ratio - 1, and "all kinds" is that signed median over every kept entry.

| model set | cell | corner | entries | all kinds | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|---|---|---|---|
| continuous | a221oi_1 | ss_n40C_1v60 | 978 | -10.2 % | 2.763 / 2.976, -7.4 % | 2.212 / 2.423, -9.5 % | 1.957 / 2.289, -16.3 % | 1.666 / 1.876, -11.6 % |
| binned | a221oi_1 | ss_n40C_1v60 | 978 | +5.8 % | 3.283 / 2.976, +9.1 % | 2.738 / 2.423, +11.9 % | 2.432 / 2.289, +3.1 % | 1.891 / 1.876, +1.1 % |
| continuous | a221oi_1 | ff_n40C_1v95 | 961 | +29.7 % | 0.866 / 0.656, +36.8 % | 0.945 / 0.673, +43.9 % | 0.740 / 0.648, +14.0 % | 0.882 / 0.757, +12.7 % |
| binned | a221oi_1 | ff_n40C_1v95 | 946 | +14.5 % | 0.798 / 0.656, +20.9 % | 0.825 / 0.673, +24.3 % | 0.669 / 0.655, +1.2 % | 0.863 / 0.757, +8.7 % |
| continuous | inv_1 | ss_n40C_1v60 | 194 | -4.8 % | 3.033 / 3.126, -3.1 % | 2.393 / 2.550, -4.5 % | 2.230 / 2.478, -9.5 % | 1.903 / 2.036, -8.1 % |
| binned | inv_1 | ss_n40C_1v60 | 193 | +2.8 % | 3.568 / 3.126, +12.3 % | 3.028 / 2.550, +20.1 % | 2.494 / 2.478, +3.7 % | 2.061 / 2.036, +0.7 % |
| continuous | inv_1 | ff_n40C_1v95 | 190 | +8.9 % | 0.940 / 0.892, +10.1 % | 1.028 / 0.894, +17.4 % | 0.791 / 0.725, +8.0 % | 0.913 / 0.895, +2.8 % |
| binned | inv_1 | ff_n40C_1v95 | 186 | +0.5 % | 0.877 / 0.892, -1.5 % | 0.880 / 0.894, -1.1 % | 0.753 / 0.756, +1.0 % | 0.920 / 0.895, +3.3 % |

The delay ratio below is the median of the cell_rise and cell_fall ratios together, over the kept entries and at the first entry alone, where both corners share the slew and the load. The kit's ratio over the kept entries depends on which entries a model set keeps, so two values are given where the sets differ.

| cell | corner | entries | continuous | binned | kit |
|---|---|---|---|---|---|
| a221oi_1 | ss_n40C_1v60 | all | 2.424 | 2.885 | 2.644 |
| a221oi_1 | ss_n40C_1v60 | first | 1.561 | 1.865 | 1.841 |
| a221oi_1 | ff_n40C_1v95 | all | 0.828 | 0.751 | 0.652 or 0.656 |
| a221oi_1 | ff_n40C_1v95 | first | 0.761 | 0.657 | 0.542 |
| inv_1 | ss_n40C_1v60 | all | 2.665 | 3.121 | 2.738 or 2.757 |
| inv_1 | ss_n40C_1v60 | first | 1.483 | 1.745 | 1.633 |
| inv_1 | ff_n40C_1v95 | all | 0.877 | 0.842 | 0.835 or 0.838 |
| inv_1 | ff_n40C_1v95 | first | 0.806 | 0.716 | 0.717 |

### Device currents

The same run takes one operating point of each device at the size it has in both cells, with the corner's full supply from gate to source and from drain to source, the body tied to the source, at the corner's temperature. The table gives the drain current.

| device | w / l (um) | model set | tt_025C_1v80 (uA) | ss_n40C_1v60 / tt | ff_n40C_1v95 / tt |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.65 / 0.15 | continuous | 296.2 | 0.707 | 1.544 |
| sky130_fd_pr__nfet_01v8 | 0.65 / 0.15 | binned | 335.7 | 0.634 | 1.550 |
| sky130_fd_pr__pfet_01v8_hvt | 1 / 0.15 | continuous | 133.7 | 0.464 | 1.227 |
| sky130_fd_pr__pfet_01v8_hvt | 1 / 0.15 | binned | 148.3 | 0.371 | 1.502 |

### What the model sets show

At ff_n40C_1v95 the kit's corner spread is much closer to that of the binned models than to that of the continuous ones. Over all kept entries the binned ff/tt ratios stand 0.5 percent above the kit's for inv_1 and 14.5 percent above for a221oi_1, against 8.9 and 29.7 percent with the continuous models. At the first entry the binned inv_1 delay ratio is 0.716 and the kit's 0.717, where the continuous set gives 0.806. For a221oi_1 the binned set still gains less from tt to ff than the kit in the rise (+20.9 and +24.3 percent). The difference between the sets lies mostly in the rise, which the pfets drive, and the device currents show why. The continuous pfet_01v8_hvt gains 23 percent from tt to ff and the binned one 50 percent, while the nfet gains 54 and 55 percent in the two sets.

At ss_n40C_1v60 neither set matches the kit's spread, and they miss on opposite sides. The continuous set spreads less than the kit in every table kind (-3 to -16 percent), and the binned set spreads more in the rise (+9 to +20 percent) and within 4 percent in the fall.

The binned set does not bring the schematic closer to the kit's tables in general. Its kit median is lower only for a221oi_1 at ss_n40C_1v60 (16.8 against 21.3 percent) and higher for the other cell and corners. At tt_025C_1v80 the binned nfet and pfet carry 13 and 11 percent more current than the continuous ones, so the binned schematic is faster in every table of a221oi_1 and in inv_1's fall, and further from the kit (kit median 20.8 and 14.9 percent, against 12.5 and 12.9). The schematic has no parasitics, so these kit medians say little about an extracted library, and the ratios are the figures that carry over.

The libraries stay characterised with the continuous models, because the sign-off simulates with them. No cell enters a library on this study, and the Makefile's library lists are unchanged.

Two kinds of message appear in the ngspice logs at ff_n40C_1v95. With the continuous set ngspice warns that the size-dependent Eta0 of sky130_fd_pr__nfet_01v8 at 0.65 / 0.15 um is negative (-0.0328). The figures are taken with the models as they stand, and the effect of that value was not studied. The binned runs print a convergence note after the stop condition of 735 of their 2156 transients. One binned deck of a221oi_1 with 229 such notes was run again without its stop condition, outside the study, and gave the same crossings at all 686 of its points.

The figures were made by `.venv/bin/python -m fewer_nodes.agreement models --jobs 3` at commit bf0bc9e, which ran 12936 transients and 6 operating points in 30 ngspice processes in 473 s. It writes build/agreement/models/models.md and models.json. With `--reuse` it takes the tables and currents of the last models.json and writes the figures again.

## ebufn_8

ebufn_8's A-to-Z arc was measured with TE_B held low, so the driver is on. In the kit's Liberty that arc is one timing group of pin Z with related_pin A, combinational and positive_unate, with no when, and the measured arc is the same. The arc was run at exactly the index_1 slews and index_2 loads of the kit's tables, so nothing is interpolated, and the thresholds are those of the corner's header as the characteriser reads them. The two netlists differ only in sa and sb. One is the full extraction with the layout's values (0.26 to 7.08 um), and the other sets every device's sa and sb to the CDL's uniform 0.265 um.

The kit's index_2 of the A-to-Z tables is the index_2 of Z's power tables plus 9.75 fF at each of the seven points, and 9.75 fF is Z's capacitance in the kit's Liberty. The errors at the kit's index fall with load (rise_transition from +68 percent at the smallest load to -6 percent at the largest, with the layout's sa and sb), as an extra load of fixed size would make them. Each netlist was therefore also run with the loads less 9.75 fF.

Each cell holds the median of |own - kit| / kit and the signed median of (own - kit) / kit over the 49 entries of the table kind. The kit median is over all 196 entries. Every row is made by `.venv/bin/python -m fewer_nodes.agreement ebufn_8 --jobs 4`.

| sa, sb | loads | kit median | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|---|---|
| layout | index_2 | 9.2 % | 10.1 %, +10.1 % | 26.8 %, +26.8 % | 3.8 %, +3.8 % | 20.6 %, +20.6 % |
| 0.265 um | index_2 | 12.4 % | 13.0 %, +5.7 % | 17.3 %, +12.7 % | 3.0 %, +0.5 % | 22.8 %, +22.8 % |
| layout | index_2 less 9.75 fF | 4.3 % | 6.4 %, -6.1 % | 8.3 %, -8.3 % | 1.3 %, -1.3 % | 3.6 %, -2.5 % |
| 0.265 um | index_2 less 9.75 fF | 5.0 % | 11.3 %, -10.1 % | 19.0 %, -19.0 % | 3.8 %, -3.8 % | 1.4 %, +0.3 % |

The layout's sa and sb agree better with the kit's tables than the uniform 0.265 um, at the kit's index (9.2 against 12.4 percent) and with the pin's capacitance taken off (4.3 against 5.0 percent). At the kit's index the table kinds split, and the uniform value is closer in rise_transition and cell_fall. With Z's capacitance taken off the difference is mostly in the rise, whose transition is 19 percent faster than the kit's with the uniform value and 8.3 percent faster with the layout's. The output fingers share diffusion that runs 6.5 to 7.1 um in all (sa + sb), which the uniform value replaces with the stress of a short diffusion. Taking Z's capacitance off the loads at least halves the kit median, so a characterisation of ebufn_8 for the library must settle which load the kit's index_2 stands for before its figures are judged.

### Characterised

ebufn_8 was characterised from its reduced netlist at every corner by `make characterise-all` with the code of commit b2f72e3, its A-to-Z arc with TE_B low and its TE_B arcs, and with Z's own capacitance, measured with the driver off, in every index_2 (doc/manual.rst, Three-state outputs). The medians come from `signoff run signoff/cells.toml --only reference -D libdir=build/ebufn-lib`, where build/ebufn-lib holds a library of ebufn_8 alone at each corner made by `fewer-nodes library`, and `.venv/bin/python -m fewer_nodes.agreement figures` on its three tables of entries. The reference check compares the combinational and three_state_enable tables, at the points of the own index that lie inside the kit's.

| corner | Z's capacitance | entries | kit median | cell_rise | rise_transition | cell_fall | fall_transition | in the library |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 14.57 fF | 416 | 10.44 % | -11.7 % | -17.0 % | -2.8 % | -11.1 % | no |
| ss_n40C_1v60 | 13.62 fF | 392 | 22.62 % | -22.6 % | -28.6 % | -17.9 % | -20.6 % | no |
| ff_n40C_1v95 | 14.44 fF | 508 | 5.14 % | -1.7 % | -6.4 % | +5.3 % | -3.6 % | yes |

Z's own capacitance with the driver off, charge over the ramp at the middle slew, is about 5 fF more than the 9.75 fF of the kit's Liberty, and at the same index_2 the own tables put that much less external load on Z. At tt_025C_1v80 the tables are faster than the kit's and miss the bound by 0.44 points, against 4.3 percent for the A-to-Z arc alone with 9.75 fF taken off the loads in the study above. ebufn_8 is in the library of ff_n40C_1v95 alone, and stands on signoff/pending with its figures at the other two corners.

## dfrtp_1

dfrtp_1 was characterised from its reduced netlist at every corner with the code of commit 357f8e1 (doc/manual.rst, Flip-flops). The medians come from `signoff run signoff/cells.toml --only liberty,arcs,reference,logic -D libdir=build/dff-lib`, where build/dff-lib holds a library of dfrtp_1 alone at each corner, and `.venv/bin/python -m fewer_nodes.agreement figures` on its three tables of entries. The kit median covers the delay and slew tables, as the sign-off's reference check does. The constraint column is the median of |own - kit| / |kit| over the setup, hold, recovery, removal and pulse-width entries, which the reference check prints in a note and does not bound, and the two agree at every corner. The kit's constraint tables follow their own definitions, and no bound on them is set here.

| corner | entries | kit median | cell_rise | rise_transition | cell_fall | fall_transition | constraints | in the library |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 392 | 3.08 % | -1.8 % | +10.3 % | -2.2 % | +3.1 % | 11.47 % | yes |
| ss_n40C_1v60 | 420 | 13.11 % | -14.3 % | -7.9 % | -16.0 % | -12.2 % | 18.65 % | no |
| ff_n40C_1v95 | 420 | 6.32 % | +13.3 % | +29.1 % | +5.7 % | +6.1 % | 17.13 % | yes |

The same sign-off run passed the arcs check on all 84 items of dfrtp_1 at the three corners. At the first grid point of every constraint and pulse width, the cell works at the table's bound and is disturbed 30 percent short of it. dfrtp_1 joins the libraries of tt_025C_1v80 and ff_n40C_1v95, and stands on signoff/pending with its figure at ss_n40C_1v60. There its tables are faster than the kit's, as a221oi_1's, xnor3_1's and mux4_2's are.

## sdfrtp_4

sdfrtp_4 was characterised from its reduced netlist at every corner by `make build/cells/CORNER/sky130_fd_sc_hd__sdfrtp_4.lib JOBS=4`, with the characteriser of commit 1e2fb4b as it stood before its planned-run log lines and the constraint bounds of its states file were added (doc/manual.rst, Flip-flops); the bounds came afterwards from `fewer-nodes bounds` on the same runs' records. The medians come from `signoff run signoff/cells.toml --only liberty,arcs,reference,logic -D libdir=build/sdf-lib`, where build/sdf-lib holds a library of sdfrtp_4 alone at each corner, and `.venv/bin/python -m fewer_nodes.agreement figures` on its three tables of entries. The columns are as for dfrtp_1. The constraint column covers the setup and hold of D, SCD and SCE, recovery, removal and the pulse widths. The kit's constraint groups of sdfrtp_4 have no `when`, and the own groups of D and SCD hold under !SCE and SCE.

| corner | entries | kit median | cell_rise | rise_transition | cell_fall | fall_transition | constraints | in the library |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 468 | 2.52 % | -1.1 % | +2.3 % | -1.2 % | +4.2 % | 8.46 % | yes |
| ss_n40C_1v60 | 436 | 14.41 % | -16.7 % | -13.4 % | -20.8 % | -11.0 % | 19.11 % | no |
| ff_n40C_1v95 | 434 | 8.14 % | +13.8 % | +15.4 % | +7.2 % | +5.0 % | 17.91 % | yes |

The same sign-off run passed the arcs check on all 114 items of sdfrtp_4 at the three corners, and the logic check at each. At the first grid point of every constraint and pulse width, the cell works at the table's bound and is disturbed 30 percent short of it, the select SCE storing either level. sdfrtp_4 joins the libraries of tt_025C_1v80 and ff_n40C_1v95, and stands on signoff/pending with its figure at ss_n40C_1v60, where its tables are faster than the kit's, as dfrtp_1's are.

## Coupling counted twice

Magic's extresist counted each written coupling capacitor twice, once as coupling and once spread over the net's resistor nodes as substrate capacitance (Magic issue 550). fewer_nodes.coupling removes the second count. After the correction each net's capacitance of inv_1 equals Magic's capacitance-only extraction within 1e-3, the tolerance of tests/test_coupling.py. The figures below are from the earlier extraction, which wrote neither nrd and nrs nor sa and sb, and were made at the commit that added the kit baseline with JOBS=2.

| library (earlier extraction) | median of both cells | a221oi_1 | inv_1 | command |
|---|---|---|---|---|
| before the correction | 25.48 % | 26.1 % | 15.0 % | `make baseline` with each cell characterised from build/magic/CELL/CELL.rc.spice, then `signoff run signoff/cells.toml --only reference -D libdir=build/baseline/lib` |
| after the correction | 17.96 % | 18.28 % | 11.47 % | `make baseline`, then the same sign-off command |

## Not measured

The ladder was run for a221oi_1 and inv_1 only, in full at tt_025C_1v80 and with the kit median and signed medians at the other two corners. Each move is measured in the ladder's order, so a move with the rungs taken in another order is not known. The sign-off's arcs check was not run on the ladder's libraries. For ebufn_8 the study above measured the A-to-Z arc alone, and the characterised tables add the TE_B arcs and Z's capacitance. Its power was not measured, and no ladder was run for it. Which load the kit's ebufn_8 index_2 stands for is shown only by the two load readings above, not by the kit's own characterisation setup, which the kit does not ship. The model sets were run on the kit's schematics of a221oi_1 and inv_1 only. No extracted or reduced netlist and no other cell was run with the binned models, no group or library was characterised with them, and the sign-off's checks were not run on them.

## Commands

The ladder takes its netlists from build/extracted and build/reduced (`make extract reduce`). Where build/agreement/max-cap lacks a cell's group, the first run copies it from build/cells/tt_025C_1v80, which `make characterise` writes from the reduced netlist.

    .venv/bin/python -m fewer_nodes.agreement ladder --jobs 4
    .venv/bin/python -m fewer_nodes.agreement ebufn_8 --jobs 4
    .venv/bin/python -m fewer_nodes.agreement models --jobs 3

`ladder` writes build/agreement/RUNG/CELL.spice, the cell groups and the library of each rung, runs `signoff run signoff/cells.toml --only reference -D libdir=build/agreement/RUNG/lib --out build/agreement/RUNG/lib/signoff`, keeps the table of entries as build/agreement/RUNG/reference.csv and writes build/agreement/ladder.md. With `--reuse` it takes the groups already characterised. `tables` rewrites ladder.md from the kept tables. `ebufn_8` writes build/agreement/ebufn_8/ebufn_8.md and ebufn_8.json. The ladder takes about six minutes and ebufn_8 about two, each with four ngspice processes. `models` takes about eight minutes with three.
