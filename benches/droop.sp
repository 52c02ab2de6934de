* droop: the rail that should stay high during one low-mode read window, 15 cells opposite

.param vddm={vddm_lo}
.param tc=5n t0=20n tr=100p
.param t_re='t0+2*tc' t_s='t_re+25*tc' t_end='t_s+4*tc'

* SUPPLIES
vddl vddl 0 {vdd}
vddm vddm 0 {vddm}

* STIMULUS
* A read of row 0 with low-mode phases: PCB up, two cycles, then RE for 25 cycles.
vlow ilow 0 0
vre ire 0 PWL(0 0 {t_re} 0 {t_re+tr} {vdd} {t_s} {vdd} {t_s+tr} 0)
vpcb ipcb 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_s+2*tc} {vdd} {t_s+2*tc+tr} 0)
xdrive ilow ilow ilow ilow ilow ilow ilow ilow ilow ilow ilow ilow
+ ilow ilow ilow ilow ilow ilow ilow ilow ilow ilow ire ipcb
+ a0 a1 a2 a3 wd0 wd1 nc2 nc3 nc4 nc5 nc6 nc7
+ nc8 nc9 nc10 nc11 nc12 nc13 nc14 nc15 wen wle re pcb vddl 0 rk_drive

* ROWS AND TWO COLUMNS
* Column a holds 1 in row 0 and 0 in rows 1 to 15, so QT must stay high; column b
* holds the reverse, so QF must stay high.
xrows a0 a1 a2 a3 wle re
+ wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ wlr0 wlr1 wlr2 wlr3 wlr4 wlr5 wlr6 wlr7 wlr8 wlr9 wlr10 wlr11 wlr12 wlr13 wlr14 wlr15
+ vg0 vg1 vg2 vg3 vg4 vg5 vg6 vg7 vg8 vg9 vg10 vg11 vg12 vg13 vg14 vg15 vddm 0 rk_rowdec
xcola wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ wlr0 wlr1 wlr2 wlr3 wlr4 wlr5 wlr6 wlr7 wlr8 wlr9 wlr10 wlr11 wlr12 wlr13 wlr14 wlr15
+ vg0 vg1 vg2 vg3 vg4 vg5 vg6 vg7 vg8 vg9 vg10 vg11 vg12 vg13 vg14 vg15
+ pcb wd0 wen do0 vddm vddl 0 rk_column
xcolb wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ wlr0 wlr1 wlr2 wlr3 wlr4 wlr5 wlr6 wlr7 wlr8 wlr9 wlr10 wlr11 wlr12 wlr13 wlr14 wlr15
+ vg0 vg1 vg2 vg3 vg4 vg5 vg6 vg7 vg8 vg9 vg10 vg11 vg12 vg13 vg14 vg15
+ pcb wd1 wen do1 vddm vddl 0 rk_column
xloada do0 0 0 vddl vddl nca sky130_fd_sc_hd__buf_1
xloadb do1 0 0 vddl vddl ncb sky130_fd_sc_hd__buf_1

.include $ROOT/benches/inc/ic_droop.spice
.include $ROOT/benches/inc/rk_drive.spice
.include $ROOT/spice/rk_column.spice
.include $ROOT/spice/rk_slice.spice
.include $ROOT/spice/rk_quad.spice
.include $ROOT/spice/rk_rowdec.spice

.save v(xcola.qt) v(xcola.qf) v(xcolb.qt) v(xcolb.qf) v(do0) v(do1)
.tran 50p {t_end} 0 1n

* The window is RE high at the periphery, 25 cycles. Droop is the larger of the fall
* below VDDM and the fall from the rail's level as the window opens, which the precharge
* turn-off lifts a little above VDDM.
.meas tran qt_a_min MIN v(xcola.qt) FROM={t_re} TO={t_s}
.meas tran qf_b_min MIN v(xcolb.qf) FROM={t_re} TO={t_s}
.meas tran qt_a_start FIND v(xcola.qt) AT={t_re}
.meas tran qf_b_start FIND v(xcolb.qf) AT={t_re}
.meas tran droop_a_pct param='max(vddm - qt_a_min, qt_a_start - qt_a_min)/vddm*100'
.meas tran droop_b_pct param='max(vddm - qf_b_min, qf_b_start - qf_b_min)/vddm*100'
.meas tran droop_pct param='max(droop_a_pct, droop_b_pct)'
* The other rail of each column must have fallen: the reads happened.
.meas tran qf_a_end FIND v(xcola.qf) AT={t_s}
.meas tran qt_b_end FIND v(xcolb.qt) AT={t_s}
.meas tran read_errors param='(qf_a_end < vddm/2 ? 0 : 1) + (qt_b_end < vddm/2 ? 0 : 1)'
.end
