* column_low: one column with its row decoder, writes and reads both values in the low mode

.param vddm={vddm_lo} tmax=1n
.param su=3 wl=3 wh=1 ra=2 re=25 rl=2 pc=2
.include $ROOT/benches/inc/column.spice
.include $ROOT/benches/inc/column_reads.spice
.include $ROOT/benches/inc/rk_loadcol.spice
.include $ROOT/benches/inc/rk_drive.spice
.include $ROOT/spice/rk_column.spice
.include $ROOT/spice/rk_slice.spice
.include $ROOT/spice/rk_quad.spice
.include $ROOT/spice/rk_rowdec.spice
.include $ROOT/benches/inc/leaves.spice
.end
