# Drawn column

layout/column.py draws one column of cells/column.spice with gdstk under the kit's logic rules
(sky130A): the bitcell, the 16-cell array with a dummy row at each end, the precharge and park
devices, and the read buffer under them. It reads every W and L from the cells' SPICE, so a
resize is drawn by running it again (`--cells FOLDER` draws from another copy of the cells).
layout/plot.py renders the pictures below with KLayout.

    python3 layout/column.py            # build/gds/{bitcell,array,column}.gds, build/lvs/*.spice
    $PYTHON_EXE layout/plot.py          # docs/layout_bitcell.png, docs/layout_column.png

## Floor plan

- Bitcell, 12.075 um along the wordlines by 3.175 um along the bitlines (38.3 um²). Devices
  stand with their channel along the wordline: the NMOS row (read stack, then the latch's
  pull-downs between the write access devices) over a p-tap on the cell's lower edge, the PMOS
  row (MP10 over MR1, the pull-ups over the pull-downs) under an n-tap on its upper edge.
  Bitlines and RVDD run in met2, wordlines in met3, supplies in met1 along the taps.
- Write access in fingers: each access device (2/0.5) is drawn as four parallel fingers of
  0.5 um, the fewest that keep a finger no wider than the row's other NMOS (0.6 um), so the NMOS
  row stays 0.6 um tall; drawn whole it would make the cell 4.575 um tall. Bitline and storage
  nodes alternate between the fingers. The bitline contacts sit low on the diffusion and are
  joined by an li bar that passes under the storage node's contacts, which sit high and rise in
  li to the q and qb tracks; a poly bar over the endcaps joins the fingers' gates, and one of
  them carries the WWL contact. LVS merges the fingers into the schematic's one device. A
  resize whose access device fits the row is drawn as one finger, as before.
- Array: cells mirrored in pairs about their supply edges, so neighbours share a tap; the
  mirror is across the bitline, so every read stack runs the same way, RBL on the left. A dummy
  row at each end holds the cell's poly, wells and taps but no diffusion, so the end cells see
  the inner cells' surroundings and no device is added.
- Precharge and park sit in a row of the cell's kind under the bottom dummy; the read buffer
  under that, its first stage at the top. Supply straps (met2) run down the column's right side;
  rails, wells and the met3 lines reach the column's edge, so columns abut at a pitch of
  13.275 um (two abutted columns pass both DRC decks).
- Read buffer: devices in slots, NMOS on the left, PMOS on the right, a device and its
  complement in one slot, series pairs on one strip. Each terminal goes by a horizontal stub to
  a vertical met2 track of its net, NMOS stubs in met1 and PMOS stubs in met3, so stubs of one
  slot never cross. 37 devices in 15 slots: 6.09 um by 33.78 um.

## Checks

`signoff run build/dev_layout.toml --only drc,lvs,pex` on a development configuration (kind
analog, kit sky130, cells bitcell, array and column, layout build/gds/{cell}.gds, schematic
build/lvs/{cell}.spice): zero errors in the KLayout deck and in Magic's full rules, and an LVS
match, for all three. The same holds for two trial resizes drawn with `--cells` from the
present cells: pull-ups pfet_01v8_lvt 0.42/0.35 with write access nfet_01v8 0.6/0.5 (one finger,
6.315 by 2.755 um), and write access 1.5/0.5 (three fingers, 10.515 by 3.175 um).
`signoff run signoff/column.toml` passes drc, lvs, pex and faults on the column.

The netlists LVS compares with are the cells' own without their estimated wire capacitors
(ideal elements fail LVS; the drawn wires replace them): build/lvs/bitcell.spice,
build/lvs/array.spice (column without its read buffer and the buffer's four ports) and
build/lvs/column.spice (column, bitcell and readbuf).

## Extracted wiring

Magic's extraction by `signoff extract build/dev_layout.toml bitcell array column`
(capacitance only), all capacitance of the net's wires to every other net, against the
schematic's estimates at cwire = 1:

| Net | Drawn | Schematic estimate |
|---|---|---|
| RBL, one cell | 0.59 fF | 0.4 fF (0.2 fF/um, 2 um pitch) |
| RBL, array (16 cells, dummies, precharge, park) | 10.6 fF | 6.4 fF (CwR) |
| RBL, whole column with the read buffer's input | 12.9 fF | 6.4 fF |
| WBL, WBLB, one cell | 0.92 fF each | 0.4 fF |
| WBL, WBLB, whole column | 15.1, 15.4 fF | 6.4 fF each (CwW, CwWB) |
| RWL, one column | 3.05 fF | 0.6 fF (CwR of wldrv, 48 um over 16 columns) |
| WWL, one column | 4.7 to 5.0 fF | 0.6 fF (CwW of wldrv) |

RBL carries about what the estimate assumes per micrometre (0.19 fF/um); the cell's pitch,
3.175 um against 2 um, makes the difference. The write bitlines carry 0.29 fF/um: each reaches
its two finger contacts through an li bar under the storage node. The wordlines carry five to
eight times their estimate: a column is 13.3 um wide against 3 um assumed, and each cell's
wordline reaches its gates through poly and a via stack. These figures are from the layout
drawn for the present cells (access 2/0.5 in four fingers, pull-ups 0.84/1).
