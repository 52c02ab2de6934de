* column_fast: one column with its row decoder, writes and reads both values in the fast mode

.param vddm={vddm_hi} tmax=0.5n
.param su=1 wl=1 wh=1 ra=1 re=2 rl=1 pc=1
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
