* access_fast: read access in the fast mode, whole array

.param vddm={vddm_hi} tmax=0.5n
.param su=1 wl=1 wh=1 ra=1 re=2 rl=1 pc=1
.include $ROOT/benches/inc/access.spice
.include $ROOT/benches/inc/access_reads.spice
.include $ROOT/benches/inc/rk_drive.spice
.include $ROOT/spice/rk_macro.spice
.include $ROOT/spice/rk_column.spice
.include $ROOT/spice/rk_slice.spice
.include $ROOT/spice/rk_quad.spice
.include $ROOT/spice/rk_rowdec.spice
.end
