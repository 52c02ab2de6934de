* waves: the access bench at the fast mode, with the nodes of the datasheet's transients kept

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

* Column 4 of word 5 (row 5, the second cell of the first quad) holds 0 and is written 1.
* The operating point can leave a cell at 1.8 V metastable, so this one starts from .ic.
.ic v(xmacro.xcol4.xquad1.x1.t)=0 v(xmacro.xcol4.xquad1.x1.f)={vddm}
.save v(xmacro.wlw5) v(xmacro.xcol4.dt) v(xmacro.xcol4.df)
.save v(xmacro.xcol4.xquad1.x1.t) v(xmacro.xcol4.xquad1.x1.f)
.save v(xmacro.xcol4.qt) v(xmacro.xcol4.qf) v(xmacro.xcol4.xslice.sq0) v(xmacro.xcol4.xslice.sq1)
.save v(xmacro.wlr5) v(xmacro.vg5)

.control
run
wrdata waves.txt v(xmacro.wlw5) v(xmacro.xcol4.dt) v(xmacro.xcol4.df) v(xmacro.xcol4.xquad1.x1.t) v(xmacro.xcol4.xquad1.x1.f) v(re) v(xmacro.wlr5) v(xmacro.vg5) v(xmacro.xcol4.qt) v(xmacro.xcol4.qf) v(xmacro.xcol4.xslice.sq0) v(xmacro.xcol4.xslice.sq1) v(do4)
quit
.endc
.end
