# Drawn column

layout/column.py draws one column of cells/column.spice with gdstk under the kit's logic rules
(sky130A): the bitcell, the 16-cell array with a dummy row at each end, the precharge and park
devices, and the read buffer under them. It reads every W and L from the cells' SPICE, so a
resize is drawn by running it again (`--cells FOLDER` draws from another copy of the cells).
layout/plot.py renders the pictures below with KLayout.

    python3 layout/column.py            # build/gds/{bitcell,array,column}.gds, build/lvs/*.spice
    $PYTHON_EXE layout/plot.py          # docs/layout_bitcell.png, docs/layout_column.png

![The bitcell](layout_bitcell.png)

## Floor plan

- The read stack stands in its own column on the cell's left, with its channel along the
  bitline. Its W therefore runs along the wordline and sets the cell's width, and its three
  lengths set the column's height. From the top edge down it is RBL, MR1, node a, MR3, node b,
  MR2 and the VSS contacts over the p-tap. RBL's drain lies on the cell's VDD edge, where the
  mirrored neighbour shares it: 16 cells have 8 RBL contacts, each with half a drain.
- MR1 and MR3 take RWL from a poly bar left of the column, which carries the wordline's one
  contact. MR3's gate runs on to the right, narrows to 0.15 um and becomes MP10's gate; MP10
  stands with its channel along the bitline between the read column and the latch, with node a
  over its gate and RVDD under it. MR2 takes q by a contact right of the column.
- The latch keeps two rows: the pull-downs over the p-tap, and the access devices with the
  pull-ups in one PMOS strip (WBL, MAQ, q, MPQ, VDD, MPQB, qb, MAQB, WBLB) under the n-tap. MP10,
  the access devices and the pull-ups share one n-well on VDD. Two poly-contact tracks between
  the rows carry the cross-coupling; the access gates' WWLB contacts sit on the upper one.
- Bitlines (RBL, RVDD, WBL, WBLB) run in met2, the wordlines (RWL, WWLB) in met3, VSS in met1
  along the bottom edge and VDD in met1 along the top edge over the latch only. RBL's met2 line
  lies over the middle of the read column: its nearest met2 neighbours are RWL's via pad, 1.3 um
  away, and RVDD's line, 1.7 um away (centre to centre).
- Array: cells mirrored in pairs about their supply edges. A dummy row at each end holds the
  cell's poly, well, implants, taps, rails and bitlines, but no diffusion or contact, so the end
  cells see the inner cells' surroundings and no device is added. The VSS and VDD straps (met2)
  run over the latches, either side of their supply contacts, so the column needs no strap
  area and its pitch is the cell's width. Rails, n-wells and met3 lines meet the next column's
  (two abutted columns pass both DRC decks).
- Precharge and park sit in a row under the bottom dummy, both under RBL's line: park left of
  RBL's contact in the NMOS row, precharge right of it in the PMOS row, their gate contacts on
  either side of RBL's li column. The read buffer is as before (devices in slots, NMOS left,
  PMOS right, met2 tracks between): 37 devices in 15 slots, 6 tracks, 6.25 by 33.78 um. RBL's
  and RVDD's tracks are the free ones nearest their lines, and PRE_N's goes up between RVDD's
  line and the VSS strap.

| | Present cell (read stack 2/0.8) |
|---|---|
| Bitcell | 7.26 um along the wordline by 3.715 um along the bitline, 27.0 um² |
| Pitch along the bitline | 3.715 um (the read column; the latch needs 3.575) |
| Column pitch (wordline length a column) | 7.26 um |
| Column | 7.26 by 103.9 um: 16 cells, 2 dummies, precharge and park row (2.755 um), read buffer |

The height is the taller of the latch (3.575 um at its present sizes) and the read column,
1.315 um plus the three read lengths. The width is the read devices' W plus 5.26 um at the
latch's present sizes. Fingers
would not shorten this cell, since the read devices' W does not lie along the bitline; turned
the other way, as in the former drawing, 2 um devices would make the cell about 4.6 um tall,
and 1 um fingers about 3.6 um tall and 4 um wider (the rules' arithmetic, not drawn).

## Checks

On the present cells, `python3 layout/column.py` and then
`signoff run signoff/column.toml --only drc,lvs,pex`: no violation in the KLayout deck nor in
Magic's full rules, LVS matching 199 devices and 44 ports, and the capacitance-only extraction
(196.4 fF of wiring, build/signoff/column/netlists/column.spice).

The same generator output was checked in a development configuration of kind analog listing
bitcell, array and column (layout build/gds, schematic build/lvs): `signoff run CONFIG --only
drc,lvs` clean for all three (10, 162 and 199 devices). Two columns placed side by side at the
column pitch pass DRC in both decks.

Resizes of the read stack drawn with `--cells` from copies of the cells, each clean in DRC and
LVS for bitcell, array and column. The first two were drawn with the present 1/0.5 pull-downs;
the others with the former 0.5/0.5 pull-downs, whose latch was 3.075 um tall:

| Read stack | Bitcell (um) | Read buffer |
|---|---|---|
| 3/0.5 | 8.26 by 3.575 | 8 tracks, 7.17 um wide |
| 1.2/0.5 | 6.46 by 3.575 | 5 tracks, 5.79 um wide |
| 2/0.35, 4/0.25, 0.84/0.15 | 7.26, 9.26, 6.13 by 3.075 | 6, 10, 5 tracks |
| 1.2/0.8 | 6.46 by 3.715 | 5 tracks |

A read stack 0.42 um wide is refused: the read buffer is then wider than the column. A
netlist whose read stack or latch is wired otherwise than drawn is refused too.

The planted fault (tests/faults/missing_contact.patch) leaves out the contact of the read
stack's node a; applied to a copy of the project, `python3 layout/column.py` and
`signoff run signoff/column.toml --only lvs` fail, with node a of all 16 cells cut from its
MP10. The column's read bench (colread) was not run on this drawing.

The netlists LVS compares with are the cells' own without their estimated wire capacitors
(ideal elements fail LVS; the drawn wires replace them): build/lvs/bitcell.spice,
build/lvs/array.spice (column without its read buffer and the buffer's four ports) and
build/lvs/column.spice (column, bitcell and readbuf).

## Extracted wiring

Magic's extraction by `signoff extract CONFIG bitcell array column` with the development
configuration (capacitance only; the column's figures equal those of the pex report above). Each
figure is all capacitance of the net's wires to every other net; device junctions and gates are
in the device models, not here. Drawn for the read stack 2/0.8; the whole column's RBL, RWL and
WWLB figures are the sums of the pex report's capacitors on each net after the pull-downs went
to 1/0.5.

| Net | Extracted | Schematic estimate |
|---|---|---|
| RBL, one cell | 0.58 fF | 0.4 fF (0.2 fF/um, 2 um pitch) |
| RBL, array (16 cells, dummies, precharge, park) | 9.5 fF | 6.4 fF (CwR of the column) |
| RBL, whole column with the read buffer's input | 11.3 fF | 6.4 fF |
| WBL, WBLB, one cell | 0.71, 0.56 fF | 0.4 fF |
| WBL, WBLB, whole column | 12.5, 9.9 fF | 6.4 fF each (CwW, CwWB) |
| RWL, one column | 2.3 fF | 2.3 fF (the dummy row's and the write bench's stand-in, taken from here) |
| WWLB, one column | 2.2 fF | 2.2 fF (the same) |

RBL carries 0.16 fF/um, 0.58 fF a cell at the 3.715 um pitch, about what the off ports and
replicas assume (0.58 fF a cell). Of the whole column's 11.3 fF, 4.0 fF is to VSS (the rails it
crosses and the read stacks' source straps under it) and 2.1 fF to RVDD, 1.9 fF of it in the
array. WBL carries 2.6 fF more than WBLB: RVDD's line runs 0.6 um from it and takes 4.4 fF.
The wordlines carry two fifths to two thirds of the former drawing's 3.05 and 4.8 fF: a column is
7.26 um wide against 13.3 um there, and RWL meets each cell at one via stack, WWLB at two. The
dummy row, the write bench and benches/unit_wldrv.sp now carry these figures.
