# Kit baseline at tt_025C_1v80

The sign-off's reference check bounds the median error of a library's delays and slews against the kit's own tables at 10 percent for extracted netlists. a221oi_1 and inv_1 were characterised from the full extraction and from the reduced netlist and both libraries were judged by that check. Both cells miss the bound with either netlist, so both are left out of the written library and stand on signoff/pending with their figures.

## Medians

| library | netlist | median of all 1176 entries | a221oi_1 (980) | inv_1 (196) |
|---|---|---|---|---|
| full extraction | build/extracted | 17.96 % | 18.28 % | 11.47 % |
| reduced | build/reduced | 17.96 % | 18.28 % | 11.47 % |

The furthest cell is a221oi_1 in both, at 18.3 percent. Every a221oi_1 entry and 182 of the 196 inv_1 entries are slower than the kit's. The sign-off's arcs check passed 54 of 54 items for each library against ngspice runs of the full extraction, so the characterisation agrees with the sign-off's own simulation of the netlist, and the reduced and full netlists give the same medians to 0.01 percent.

| cell | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|
| a221oi_1 | +22.4 % | +26.5 % | +9.7 % | +13.1 % |
| inv_1 | +32.9 % | +37.3 % | +2.1 % | +4.3 % |

The table gives the signed median of (own - kit) / kit for each kind of table, from the same runs.

## Cause

Two causes were measured. Neither setting was chosen by its effect on the kit's tables.

Magic's extresist counted each written coupling capacitor twice, once as coupling and once spread over the net's resistor nodes as substrate capacitance (Magic issue 550). Before fewer_nodes.coupling removed the second count, the medians were 25.48 percent over both cells, 26.1 percent for a221oi_1 and 15.0 percent for inv_1. After the correction the per-net capacitance of inv_1 equals Magic's capacitance-only extraction within 1e-3.

The rise is slow even without parasitics. inv_1 characterised from the kit's own schematic netlist (libs.ref/sky130_fd_sc_hd/spice, no parasitics) has a median error of 13.16 percent, with cell_rise 19.4 percent slower and cell_fall 10.7 percent faster than the kit's tables. The combined models on the schematic alone already differ from the kit's tables, and no extraction of the same layout can remove that part of the error. The extraction adds resistance to both paths of inv_1 (265 and 236 ohm around the pfet, 167 and 153 ohm around the nfet), and its share of the rise error has not been measured. The ss and ff corners have not been measured.

## Commands

All runs were made at the commit that added this report, with JOBS=2.

| figure | command |
|---|---|
| full extraction | `make baseline`, then `signoff run signoff/cells.toml --only reference,arcs -D libdir=build/baseline/lib` |
| reduced | `make characterise`, `fewer-nodes library --corner tt_025C_1v80 --out build/sample-lib/fewer_nodes__tt_025C_1v80.lib build/cells/tt_025C_1v80/*.lib`, then the same sign-off command with `-D libdir=build/sample-lib` |
| before the coupling correction | the same, with each cell characterised from build/magic/CELL/CELL.rc.spice, Magic's netlist before fewer_nodes.coupling |
| schematic | `fewer-nodes characterise inv_1 --netlist $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice --corner tt_025C_1v80 --out build/study/schematic`, merged and judged the same way |

The per-cell medians and the signed medians come from the sign-off's build/signoff/cells/models/reference.tt_025C_1v80.csv of each run, taking the median of |own - kit| / kit for each cell.
