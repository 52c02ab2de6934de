* mode_change: fast writes of every word, VDDM lowered, low reads, VDDM raised, fast reads

* VDDM moves only while the controller idles in the low mode: rk_mode_bench sets the
* mode at cycle 64 and clears it at cycle 800; VDDM ramps over cycles 87 to 127 and 717
* to 757 (reset ends near 10 ns, cycle N at about 10 ns + N x 5 ns).
.param vddm_fast={vddm_hi} vddm_slow={vddm_lo}
.param high_fraction=0.7 low_fraction=0.3 sq_rail={vddm_lo}
.param t_lower=450n t_lowered=650n t_raise=3.6u t_raised=3.8u
* 920 cycles: the last fast read ends near cycle 888
.param tend=4.6u

* SUPPLIES
vddl vddl 0 {vdd}
vddm vddm 0 PWL(0 {vddm_fast} {t_lower} {vddm_fast} {t_lowered} {vddm_slow}
+ {t_raise} {vddm_slow} {t_raised} {vddm_fast})

* CONTROLLER
.include $ROOT/benches/tb/rk_mode_bench.spice
.model bench d_cosim simulation="$ROOT/build/tb/rk_mode_bench.so" delay=300p

* DRIVERS, MACRO, LOADS
xdrive in_a0 in_a1 in_a2 in_a3 in_wd0 in_wd1 in_wd2 in_wd3 in_wd4 in_wd5 in_wd6 in_wd7
+ in_wd8 in_wd9 in_wd10 in_wd11 in_wd12 in_wd13 in_wd14 in_wd15 in_wen in_wle in_re in_pcb
+ a0 a1 a2 a3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7
+ wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wen wle re pcb vddl 0 rk_drive
xmacro a0 a1 a2 a3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ wen wle re pcb do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 do10 do11 do12 do13 do14 do15
+ vddm vddl 0 rk_macro
xload do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 do10 do11 do12 do13 do14 do15 vddl 0 rk_doload

* SQ1 AND SQ0 OF EVERY COLUMN BACK TO THE CHECKER
ahigh_sq [ xmacro.xcol15.xslice.sq1 xmacro.xcol14.xslice.sq1 xmacro.xcol13.xslice.sq1
+ xmacro.xcol12.xslice.sq1 xmacro.xcol11.xslice.sq1 xmacro.xcol10.xslice.sq1
+ xmacro.xcol9.xslice.sq1 xmacro.xcol8.xslice.sq1 xmacro.xcol7.xslice.sq1
+ xmacro.xcol6.xslice.sq1 xmacro.xcol5.xslice.sq1 xmacro.xcol4.xslice.sq1
+ xmacro.xcol3.xslice.sq1 xmacro.xcol2.xslice.sq1 xmacro.xcol1.xslice.sq1
+ xmacro.xcol0.xslice.sq1 xmacro.xcol15.xslice.sq0 xmacro.xcol14.xslice.sq0
+ xmacro.xcol13.xslice.sq0 xmacro.xcol12.xslice.sq0 xmacro.xcol11.xslice.sq0
+ xmacro.xcol10.xslice.sq0 xmacro.xcol9.xslice.sq0 xmacro.xcol8.xslice.sq0
+ xmacro.xcol7.xslice.sq0 xmacro.xcol6.xslice.sq0 xmacro.xcol5.xslice.sq0
+ xmacro.xcol4.xslice.sq0 xmacro.xcol3.xslice.sq0 xmacro.xcol2.xslice.sq0
+ xmacro.xcol1.xslice.sq0 xmacro.xcol0.xslice.sq0]
+ [high_sq1_15 high_sq1_14 high_sq1_13 high_sq1_12 high_sq1_11 high_sq1_10 high_sq1_9
+ high_sq1_8 high_sq1_7 high_sq1_6 high_sq1_5 high_sq1_4 high_sq1_3 high_sq1_2 high_sq1_1
+ high_sq1_0 high_sq0_15 high_sq0_14 high_sq0_13 high_sq0_12 high_sq0_11 high_sq0_10
+ high_sq0_9 high_sq0_8 high_sq0_7 high_sq0_6 high_sq0_5 high_sq0_4 high_sq0_3 high_sq0_2
+ high_sq0_1 high_sq0_0] above_high_vddm
alow_sq [ xmacro.xcol15.xslice.sq1 xmacro.xcol14.xslice.sq1 xmacro.xcol13.xslice.sq1
+ xmacro.xcol12.xslice.sq1 xmacro.xcol11.xslice.sq1 xmacro.xcol10.xslice.sq1
+ xmacro.xcol9.xslice.sq1 xmacro.xcol8.xslice.sq1 xmacro.xcol7.xslice.sq1
+ xmacro.xcol6.xslice.sq1 xmacro.xcol5.xslice.sq1 xmacro.xcol4.xslice.sq1
+ xmacro.xcol3.xslice.sq1 xmacro.xcol2.xslice.sq1 xmacro.xcol1.xslice.sq1
+ xmacro.xcol0.xslice.sq1 xmacro.xcol15.xslice.sq0 xmacro.xcol14.xslice.sq0
+ xmacro.xcol13.xslice.sq0 xmacro.xcol12.xslice.sq0 xmacro.xcol11.xslice.sq0
+ xmacro.xcol10.xslice.sq0 xmacro.xcol9.xslice.sq0 xmacro.xcol8.xslice.sq0
+ xmacro.xcol7.xslice.sq0 xmacro.xcol6.xslice.sq0 xmacro.xcol5.xslice.sq0
+ xmacro.xcol4.xslice.sq0 xmacro.xcol3.xslice.sq0 xmacro.xcol2.xslice.sq0
+ xmacro.xcol1.xslice.sq0 xmacro.xcol0.xslice.sq0]
+ [low_sq1_15 low_sq1_14 low_sq1_13 low_sq1_12 low_sq1_11 low_sq1_10 low_sq1_9 low_sq1_8
+ low_sq1_7 low_sq1_6 low_sq1_5 low_sq1_4 low_sq1_3 low_sq1_2 low_sq1_1 low_sq1_0 low_sq0_15
+ low_sq0_14 low_sq0_13 low_sq0_12 low_sq0_11 low_sq0_10 low_sq0_9 low_sq0_8 low_sq0_7
+ low_sq0_6 low_sq0_5 low_sq0_4 low_sq0_3 low_sq0_2 low_sq0_1 low_sq0_0] above_low_vddm

.include $ROOT/benches/inc/rk_drive.spice
.include $ROOT/spice/rk_macro.spice
.include $ROOT/spice/rk_column.spice
.include $ROOT/spice/rk_slice.spice
.include $ROOT/spice/rk_quad.spice
.include $ROOT/spice/rk_rowdec.spice

* 1 ns past tend, so that AT={tend} lies inside the run
.save v(error_count) v(v_done)
.tran 1n {tend + 1n} 0 2.5n
.meas tran errors FIND v(error_count) AT={tend}
.meas tran done FIND v(v_done) AT={tend}
.end
