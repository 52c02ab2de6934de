* column_low: one column with its row decoder, writes and reads both values in the low mode

.param vddm={vddm_lo} tmax=1n
.param su=2 wl=3 wh=1 ra=2 re=25 rl=2 pc=2
.include $ROOT/benches/inc/column.spice
.include $ROOT/benches/inc/rk_loadcol.spice
.include $ROOT/benches/inc/rk_drive.spice
.include $ROOT/spice/rk_column.spice
.include $ROOT/spice/rk_slice.spice
.include $ROOT/spice/rk_quad.spice
.include $ROOT/spice/rk_rowdec.spice
* The leaves: signoff drops these copies where it lists a cell itself.
.include $ROOT/build/xschem/rk_cell.spice
.include $ROOT/build/xschem/rk_pre.spice
.include $ROOT/build/xschem/rk_wdrv.spice
.include $ROOT/build/xschem/rk_sense.spice
.include $ROOT/build/xschem/rk_row_inv.spice
.include $ROOT/build/xschem/rk_row_buffer.spice
.include $ROOT/build/xschem/rk_row_fanout.spice
.include $ROOT/build/xschem/rk_row_nand2.spice
.include $ROOT/build/xschem/rk_row_nor2.spice
.include $ROOT/build/xschem/rk_row_readnor.spice
.include $ROOT/build/xschem/rk_row_wldrv.spice
.include $ROOT/build/xschem/rk_row_vgdrv.spice
.end
