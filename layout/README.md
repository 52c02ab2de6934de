# Column slice layout

The slice (rk_slice: rows 0 to 3 of one column with rk_pre, rk_wdrv, rk_sense and
rk_lvlup) is drawn by one Magic script, rk_slice.tcl, which writes
build/layout/rk_slice.gds (`make layout`). Every transistor is a cell of the kit's
device generator. The script places them in bands and wires each band by hand-listed
tracks. `make layout-plot` draws doc/slice_layout.png from the GDS (layout/plot.py).

## Drawing

Each band is a pmos row and an nmos row between two metal1 rails, with the gates of a
pmos and an nmos of the same input in one column. Terminals reach horizontal metal1
tracks through vertical local-interconnect stubs. Metal2 runs along the column only:
the column lines, the risers that join a net's tracks within a band, and one VDDM and
one VSS strap that join the rails.

| band, top to bottom | height (um) | contents |
|---|---|---|
| rk_pre | 6.98 | PCB regenerated on VDDM, precharge pmos on QT and QF (two 1.5 um fingers each, the rail on their shared drain) |
| rows 0 to 3 | 7.28 each | rk_cell, rows 1 and 3 mirrored; the 0.84 um read stacks are as tall as the write nmos, so the nmos row keeps its height |
| rk_wdrv | 8.88 | NOT WD, the two NAND gates, the DT and DF drivers |
| rk_sense | 6.98 | one inverter on each read rail |
| rk_lvlup | 7.50, 1.08 apart | the VDDL latch and the DO driver |

The slice is 10.0 um wide. The cell pitch is 10.0 um along the row and 7.28 um along
the column (72.8 um2 a cell), and the slice is 613.15 um2 (signoff's rk_slice.area_um2
in the clean-clone CI run of commit 1031002, 2026-12-26, with the widened write driver).

At this pitch the array would take about 28,700 um2, an estimate, since only the slice
is drawn:

| part | estimate (um2) |
|---|---|
| 16 slices | 9,810 |
| 48 quads, 4 cells each at the cell pitch | 13,978 |
| row decoder, 817 fingers at the slice's 6.0 um2 a finger (100 fingers) | 4,900 |

## Rules kept

- Cells abut in mirrored pairs that share only VDDM (rows 1 and 2, and the precharge
  with row 0) and VSS (rows 0 and 1, rows 2 and 3). Each row keeps its own VG track and
  its own VG diffusion (the sources of M13 and M15), because every row has its own VG
  driver and an unselected row's VG must stay at VDDM during a read of its neighbour.
- Row lines (WLW, WLR, VG), PCB, WEN and the rails are metal1 across the whole width;
  QT, QF, DT and DF are metal2 along the column, clear of the slice's side edges, so
  slices abut into the array.
- The cross-coupled pair (M1 and M2 against M3 and M4) sits either side of the cell's
  centre line, and the cell is drawn mirror-symmetric about it. The level-up latch is
  symmetric about the slice's centre line, with its set and reset nmos (two fingers
  with a shared drain each) at equal distance.
- The VDDL n-well of rk_lvlup is its own well, 5.1 um from the VDDM well of rk_sense.
- Every port is labelled on metal in the top cell, and so are SQ0 and SQ1, which the
  whole-macro checker probes.
- The quads (rows 4 to 15) are not drawn. Their wire loads in spice/rk_column.spice
  are estimates scaled from this slice's extraction (per cell 3.0 fF on WLW, 2.2 fF on
  WLR, 2.9 fF on VG, and about 0.11 fF/um on each column wire).
