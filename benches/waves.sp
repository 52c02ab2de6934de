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

* The datasheet's transients show the circuit, not the integrator. After each edge of
* DO4, the bit the datasheet plots, the trapezoidal rule rings it up to 168 mV past VDDL
* and 51 mV below 0 V at tt; gear with the truncation error held to trtol 1 settles it
* onto its rail within 3.3 mV. What remains past a rail is the kick before each DO edge,
* where the latch node's fast edge couples through the output inverter's gate-drain
* capacitance: over all 16 bits 45 mV below 0 V and 16 mV above VDDL at tt, and deeper,
* not shallower, at 0.5 ps steps on one latch, so it is the circuit's.
.options method=gear trtol=1

* Column 4 of word 5 (row 5, the second cell of the first quad) holds 0 and is written 1.
* The operating point can leave a cell at 1.8 V metastable, so this one starts from .ic.
.ic v(xmacro.xcol4.xquad1.x1.t)=0 v(xmacro.xcol4.xquad1.x1.f)={vddm}
.save v(xmacro.wlw5) v(xmacro.xcol4.dt) v(xmacro.xcol4.df)
.save v(xmacro.xcol4.xquad1.x1.t) v(xmacro.xcol4.xquad1.x1.f)
.save v(xmacro.xcol4.qt) v(xmacro.xcol4.qf) v(xmacro.xcol4.xslice.sq0) v(xmacro.xcol4.xslice.sq1)
.save v(xmacro.wlr5) v(xmacro.vg5)

* DO PAST ITS RAILS
* How far any DO bit goes above VDDL or below 0 V over the whole run, kicks included.
.meas tran do0_max MAX v(do0)
.meas tran do0_min MIN v(do0)
.meas tran do1_max MAX v(do1)
.meas tran do1_min MIN v(do1)
.meas tran do2_max MAX v(do2)
.meas tran do2_min MIN v(do2)
.meas tran do3_max MAX v(do3)
.meas tran do3_min MIN v(do3)
.meas tran do4_max MAX v(do4)
.meas tran do4_min MIN v(do4)
.meas tran do5_max MAX v(do5)
.meas tran do5_min MIN v(do5)
.meas tran do6_max MAX v(do6)
.meas tran do6_min MIN v(do6)
.meas tran do7_max MAX v(do7)
.meas tran do7_min MIN v(do7)
.meas tran do8_max MAX v(do8)
.meas tran do8_min MIN v(do8)
.meas tran do9_max MAX v(do9)
.meas tran do9_min MIN v(do9)
.meas tran do10_max MAX v(do10)
.meas tran do10_min MIN v(do10)
.meas tran do11_max MAX v(do11)
.meas tran do11_min MIN v(do11)
.meas tran do12_max MAX v(do12)
.meas tran do12_min MIN v(do12)
.meas tran do13_max MAX v(do13)
.meas tran do13_min MIN v(do13)
.meas tran do14_max MAX v(do14)
.meas tran do14_min MIN v(do14)
.meas tran do15_max MAX v(do15)
.meas tran do15_min MIN v(do15)
.meas tran do_over_mv param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(do0_max, do1_max), do2_max), do3_max), do4_max), do5_max), do6_max), do7_max), do8_max), do9_max), do10_max), do11_max), do12_max), do13_max), do14_max), do15_max) - vdd, 0)*1e3'
.meas tran do_under_mv param='max(-min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(do0_min, do1_min), do2_min), do3_min), do4_min), do5_min), do6_min), do7_min), do8_min), do9_min), do10_min), do11_min), do12_min), do13_min), do14_min), do15_min), 0)*1e3'

.control
run
wrdata waves.txt v(xmacro.wlw5) v(xmacro.xcol4.dt) v(xmacro.xcol4.df) v(xmacro.xcol4.xquad1.x1.t) v(xmacro.xcol4.xquad1.x1.f) v(re) v(xmacro.wlr5) v(xmacro.vg5) v(xmacro.xcol4.qt) v(xmacro.xcol4.qf) v(xmacro.xcol4.xslice.sq0) v(xmacro.xcol4.xslice.sq1) v(do4)
rusage
quit
.endc
.end
