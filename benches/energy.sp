* energy: VDDM energy of one 16-bit read in the fast mode, precharge restore included

.param vddm={vddm_hi}
.param tc=5n tr=100p t_up=100n t0='t_up+20n'
.param t_rd='t0+3*tc' t_re='t_rd+tc' t_s='t_rd+3*tc' t_pc='t_rd+4*tc' t_end='t_rd+5*tc'

* SUPPLIES
* VDDM ramps up in 100 ns: an operating point at 1.8 V leaves every cell with T and F
* near 0.8 V. unresolved_cells holds that every cell has settled when the window opens.
vddl vddl 0 {vdd}
vddm vddm 0 PWL(0 0 {t_up} {vddm})

* STIMULUS
* WEN and the data AAAA are up through the ramp, so no cell sees DT = DF. They do not
* set the state a cell powers up in: with WLW low, M5 and M6 already supply both
* inverters, so M11 and M12 change little. Word 3 (A1 A0 high) is then written with AAAA
* and read from idle with the fast-mode phases: PCB up, RE for two cycles, RE down, then
* a cycle of precharge. The energy is that of the read alone.
va_one ia_one 0 PWL(0 0 {t0} 0 {t0+tr} {vdd})
vlow ilow 0 0
vwd_one iwd_one 0 PWL(0 {vdd} {t_rd} {vdd} {t_rd+tr} 0)
vwen iwen 0 PWL(0 {vdd} {t_rd} {vdd} {t_rd+tr} 0)
vwle iwle 0 PWL(0 0 {t0+tc} 0 {t0+tc+tr} {vdd} {t0+2*tc} {vdd} {t0+2*tc+tr} 0)
vre ire 0 PWL(0 0 {t_re} 0 {t_re+tr} {vdd} {t_s} {vdd} {t_s+tr} 0)
vpcb ipcb 0 PWL(0 0 {t_rd} 0 {t_rd+tr} {vdd} {t_pc} {vdd} {t_pc+tr} 0)

* DRIVERS, MACRO, LOADS
xdrive ia_one ia_one ilow ilow ilow iwd_one ilow iwd_one ilow iwd_one ilow iwd_one
+ ilow iwd_one ilow iwd_one ilow iwd_one ilow iwd_one iwen iwle ire ipcb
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

.save i(vddm) v(do0) v(do1)
.tran 20p {t_end+5n} 0 0.5n

.meas tran q_read INTEG i(vddm) FROM={t_rd} TO={t_end}
.meas tran e_read_pj param='-q_read*vddm*1e12'
* Word 3 reads AAAA: DO1 high, DO0 low.
.meas tran do0_end FIND v(do0) AT={t_end}
.meas tran do1_end FIND v(do1) AT={t_end}
.meas tran read_errors param='(do0_end > vdd/2 ? 1 : 0) + (do1_end > vdd/2 ? 0 : 1)'

* CELLS AT THE WINDOW'S START
.param t_cells={t_rd}
.include $ROOT/benches/inc/unresolved.spice
.end
