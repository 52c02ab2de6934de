* access_low: read access in the low mode, whole array

.param vddm={vddm_lo} tmax=0.5n
.param su=2 wl=3 wh=1 ra=2 re=25 rl=2 pc=2
.include $ROOT/benches/inc/access.spice
.include $ROOT/benches/inc/access_reads.spice
.include $ROOT/benches/inc/rk_drive.spice
.include $ROOT/spice/rk_macro.spice
.include $ROOT/spice/rk_column.spice
.include $ROOT/spice/rk_slice.spice
.include $ROOT/spice/rk_quad.spice
.include $ROOT/spice/rk_rowdec.spice
.end
