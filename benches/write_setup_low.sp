* write_setup_low: one column with its row decoder, back-to-back writes in the low mode

.param vddm={vddm_lo} tmax=0.5n
.param su=3 wl=3 wh=1
.include $ROOT/benches/inc/column_writes.spice
.include $ROOT/benches/inc/rk_loadcol.spice
.include $ROOT/benches/inc/rk_drive.spice
.include $ROOT/spice/rk_column.spice
.include $ROOT/spice/rk_slice.spice
.include $ROOT/spice/rk_quad.spice
.include $ROOT/spice/rk_rowdec.spice
.include $ROOT/benches/inc/leaves.spice
.end
