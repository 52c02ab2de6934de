* standby: idle VDDM current of the whole macro at the corner's low-mode VDDM

.param vddm={vddm_lo}

* SUPPLIES
vddl vddl 0 {vdd}
vddm vddm 0 {vddm}

* Idle: every input low, so word lines are low, virtual grounds high and the
* bit lines precharged.
vlow ilow 0 0
xdrive ilow ilow ilow ilow ilow ilow ilow ilow ilow ilow ilow ilow
+ ilow ilow ilow ilow ilow ilow ilow ilow ilow ilow ilow ilow
+ a0 a1 a2 a3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7
+ wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wen wle re pcb vddl 0 rk_drive
xmacro a0 a1 a2 a3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ wen wle re pcb do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 do10 do11 do12 do13 do14 do15
+ vddm vddl 0 rk_macro
xload do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 do10 do11 do12 do13 do14 do15 vddl 0 rk_doload

.include $ROOT/benches/inc/rk_drive.spice
.include $ROOT/spice/rk_macro.spice
.include $ROOT/spice/rk_column.spice
.include $ROOT/spice/rk_slice.spice
.include $ROOT/spice/rk_quad.spice
.include $ROOT/spice/rk_rowdec.spice

* The current is taken from a transient after the array has settled: an operating
* point alone can leave cells or latches metastable. The cells start from the operating
* point, which is quick here, where 512 .ic lines cost minutes; at 1.0 V it leaves every
* cell resolved, and unresolved_cells holds that. A start from a VDDM ramp was not kept:
* its idle current was still falling 3 us later.
.save i(vddm)
.tran 1n 2u 0 20n
.meas tran i_avg AVG i(vddm) FROM=1u TO=2u
.meas tran i_standby_na param='-i_avg*1e9'

* CELLS AT THE WINDOW'S START
.param t_cells=1u
.include $ROOT/benches/inc/unresolved.spice
.end
