# Column slice layout

The slice (rk_slice: four cells of one column with rk_pre, rk_wdrv, rk_sense and
rk_lvlup) is to be drawn here by one short Magic script. It is not drawn yet.

Rules the drawing must keep:
- Cells abut in mirrored pairs that share only VDDM and VSS. Each row keeps its own VG
  diffusion and track, because every row has its own VG driver and an unselected row's
  VG must stay at VDDM during a read of its neighbour.
- The VDDL n-well of rk_lvlup stays apart from the VDDM n-well.
- Every port is labelled on metal, and so are SQ0 and SQ1, which the whole-macro
  checker probes.
- The wire loads estimated in spice/rk_column.spice (5.0 um by 7.0 um a cell, one VG
  line a row) are replaced for the slice's share by its extracted netlist.
