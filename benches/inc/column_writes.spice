* Two back-to-back writes on the column bench's circuit, at the controller's timing: 1 into
* row 0, then 0 into row 10, so that in the second write every DT and DF of the 16 columns
* moves, half of each rising. As rk_ctrl does, WD changes at the first edge of each write
* and WEN stays high from the first write to the end of the last. The measured column and
* the even columns take that data, the odd columns the reverse. Needs .params vddm tmax su
* wl wh.

.param tc=5n t0=5n tr=100p
.param w='su+wl+wh'
.param t_wr2='t0+w*tc' t_done='t0+2*w*tc'
.param t_end='t_done+2*tc'

* SUPPLIES
vddl vddl 0 {vdd}
vddm vddm 0 {vddm}

* STIMULUS
* Row 0, then row 10: A1 and A3 rise with the second write
va0 ia0 0 0
va1 ia1 0 PWL(0 0 {t_wr2} 0 {t_wr2+tr} {vdd})
va2 ia2 0 0
va3 ia3 0 PWL(0 0 {t_wr2} 0 {t_wr2+tr} {vdd})
vwd_one iwd_one 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_wr2} {vdd} {t_wr2+tr} 0)
vwd_zero iwd_zero 0 PWL(0 0 {t_wr2} 0 {t_wr2+tr} {vdd})
vwen iwen 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_done} {vdd} {t_done+tr} 0)
vwle iwle 0 PWL(0 0 {t0+su*tc} 0 {t0+su*tc+tr} {vdd} {t0+(su+wl)*tc} {vdd} {t0+(su+wl)*tc+tr} 0
+ {t_wr2+su*tc} 0 {t_wr2+su*tc+tr} {vdd} {t_wr2+(su+wl)*tc} {vdd} {t_wr2+(su+wl)*tc+tr} 0)
vre ire 0 0
vpcb ipcb 0 0

* DRIVERS, ROWS, COLUMNS
.include $ROOT/benches/inc/column_circuit.spice

.tran 20p {t_end} 0 {tmax}

.include $ROOT/benches/inc/write_lines.spice
