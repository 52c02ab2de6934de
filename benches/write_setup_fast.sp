* write_setup_fast: one column with its row decoder, back-to-back writes in the fast mode

.param vddm={vddm_hi} tmax=0.1n
.param su=1 wl=1 wh=1
.include $ROOT/benches/inc/column_writes.spice
.include $ROOT/benches/inc/rk_loadcol.spice
.include $ROOT/benches/inc/rk_drive.spice
.include $ROOT/spice/rk_column.spice
.include $ROOT/spice/rk_slice.spice
.include $ROOT/spice/rk_quad.spice
.include $ROOT/spice/rk_rowdec.spice
.include $ROOT/benches/inc/leaves.spice
.end
