* Column stimulus: write 1 into row 5 and 0 into row 10, read 10, 5, then 10 again.
* DO rises in the second read and falls in the third. Needs .params vddm tmax su wl wh
* ra re rl pc.

.param tc=5n t0=5n tr=100p
.param w='su+wl+wh' r='ra+re+rl+pc'
.param t_wr2='t0+w*tc' t_rd1='t0+2*w*tc' t_rd2='t_rd1+r*tc' t_rd3='t_rd2+r*tc'
.param t_end='t_rd3+(r+1)*tc'
.param t_re1='t_rd1+ra*tc' t_re2='t_rd2+ra*tc' t_re3='t_rd3+ra*tc'
.param t_s1='t_re1+re*tc' t_s2='t_re2+re*tc' t_s3='t_re3+re*tc'
.param high_line='0.7*vddm' low_line='0.3*vddm' high_do='0.7*vdd' low_do='0.3*vdd'

* SUPPLIES
vddl vddl 0 {vdd}
vddm vddm 0 {vddm}

* STIMULUS
* Address 5 (0101) for the first write and the second read, 10 (1010) otherwise.
va_odd ia_odd 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_wr2} {vdd} {t_wr2+tr} 0
+ {t_rd2} 0 {t_rd2+tr} {vdd} {t_rd3} {vdd} {t_rd3+tr} 0)
va_even ia_even 0 PWL(0 0 {t_wr2} 0 {t_wr2+tr} {vdd} {t_rd2} {vdd} {t_rd2+tr} 0
+ {t_rd3} 0 {t_rd3+tr} {vdd})
* WD: the measured column and the even columns take 1 into row 5 and 0 into row 10,
* the odd columns the reverse
vwd_one iwd_one 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_wr2} {vdd} {t_wr2+tr} 0)
vwd_zero iwd_zero 0 PWL(0 0 {t_wr2} 0 {t_wr2+tr} {vdd})
vwen iwen 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_rd1} {vdd} {t_rd1+tr} 0)
vwle iwle 0 PWL(0 0 {t0+su*tc} 0 {t0+su*tc+tr} {vdd} {t0+(su+wl)*tc} {vdd} {t0+(su+wl)*tc+tr} 0
+ {t_wr2+su*tc} 0 {t_wr2+su*tc+tr} {vdd} {t_wr2+(su+wl)*tc} {vdd} {t_wr2+(su+wl)*tc+tr} 0)
vre ire 0 PWL(0 0 {t_re1} 0 {t_re1+tr} {vdd} {t_s1} {vdd} {t_s1+tr} 0
+ {t_re2} 0 {t_re2+tr} {vdd} {t_s2} {vdd} {t_s2+tr} 0
+ {t_re3} 0 {t_re3+tr} {vdd} {t_s3} {vdd} {t_s3+tr} 0)
vpcb ipcb 0 PWL(0 0 {t_rd1} 0 {t_rd1+tr} {vdd} {t_s1+rl*tc} {vdd} {t_s1+rl*tc+tr} 0
+ {t_rd2} 0 {t_rd2+tr} {vdd} {t_s2+rl*tc} {vdd} {t_s2+rl*tc+tr} 0
+ {t_rd3} 0 {t_rd3+tr} {vdd} {t_s3+rl*tc} {vdd} {t_s3+rl*tc+tr} 0)

* DRIVERS, ROWS, THE MEASURED COLUMN
xdrive ia_odd ia_even ia_odd ia_even iwd_one iwd_zero iwd_one iwd_zero iwd_one iwd_zero
+ iwd_one iwd_zero iwd_one iwd_zero iwd_one iwd_zero iwd_one iwd_zero iwd_one iwd_zero
+ iwen iwle ire ipcb
+ a0 a1 a2 a3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7
+ wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wen wle re pcb vddl 0 rk_drive
xrows a0 a1 a2 a3 wle re
+ wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ wlr0 wlr1 wlr2 wlr3 wlr4 wlr5 wlr6 wlr7 wlr8 wlr9 wlr10 wlr11 wlr12 wlr13 wlr14 wlr15
+ vg0 vg1 vg2 vg3 vg4 vg5 vg6 vg7 vg8 vg9 vg10 vg11 vg12 vg13 vg14 vg15 vddm 0 rk_rowdec
xcol wlw0 wlw1 wlw2 wlw3 wlw4 wlw5 wlw6 wlw7 wlw8 wlw9 wlw10 wlw11 wlw12 wlw13 wlw14 wlw15
+ wlr0 wlr1 wlr2 wlr3 wlr4 wlr5 wlr6 wlr7 wlr8 wlr9 wlr10 wlr11 wlr12 wlr13 wlr14 wlr15
+ vg0 vg1 vg2 vg3 vg4 vg5 vg6 vg7 vg8 vg9 vg10 vg11 vg12 vg13 vg14 vg15
+ pcb wd0 wen do vddm vddl 0 rk_column
xdo_load do 0 0 vddl vddl nc_do sky130_fd_sc_hd__buf_1

* THE OTHER 15 COLUMNS ON ROWS 5 AND 10
* Rows 5 and 10 carry every column's cells, as in the array; the idle rows carry only
* the measured column's.
xload1 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd1 wen vddm 0 rk_loadcol
xload2 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd2 wen vddm 0 rk_loadcol
xload3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd3 wen vddm 0 rk_loadcol
xload4 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd4 wen vddm 0 rk_loadcol
xload5 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd5 wen vddm 0 rk_loadcol
xload6 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd6 wen vddm 0 rk_loadcol
xload7 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd7 wen vddm 0 rk_loadcol
xload8 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd8 wen vddm 0 rk_loadcol
xload9 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd9 wen vddm 0 rk_loadcol
xload10 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd10 wen vddm 0 rk_loadcol
xload11 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd11 wen vddm 0 rk_loadcol
xload12 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd12 wen vddm 0 rk_loadcol
xload13 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd13 wen vddm 0 rk_loadcol
xload14 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd14 wen vddm 0 rk_loadcol
xload15 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd15 wen vddm 0 rk_loadcol

.save v(re) v(do) v(xcol.xslice.sq1) v(xcol.xslice.sq0)
.tran 20p {t_end} 0 {tmax}

* READ DATA AND SENSE LINES AT EACH SAMPLING EDGE
* Reads 1 and 3 return 0 (SQ0 high), read 2 returns 1 (SQ1 high).
.meas tran do_1 FIND v(do) AT={t_s1}
.meas tran do_2 FIND v(do) AT={t_s2}
.meas tran do_3 FIND v(do) AT={t_s3}
.meas tran sq1_1 FIND v(xcol.xslice.sq1) AT={t_s1}
.meas tran sq1_2 FIND v(xcol.xslice.sq1) AT={t_s2}
.meas tran sq1_3 FIND v(xcol.xslice.sq1) AT={t_s3}
.meas tran sq0_1 FIND v(xcol.xslice.sq0) AT={t_s1}
.meas tran sq0_2 FIND v(xcol.xslice.sq0) AT={t_s2}
.meas tran sq0_3 FIND v(xcol.xslice.sq0) AT={t_s3}
.meas tran errors_1 param='(do_1 > low_do ? 1 : 0) + (sq1_1 > low_line ? 1 : 0) + (sq0_1 < high_line ? 1 : 0)'
.meas tran errors_2 param='(do_2 < high_do ? 1 : 0) + (sq1_2 < high_line ? 1 : 0) + (sq0_2 > low_line ? 1 : 0)'
.meas tran errors_3 param='(do_3 > low_do ? 1 : 0) + (sq1_3 > low_line ? 1 : 0) + (sq0_3 < high_line ? 1 : 0)'
.meas tran read_errors param='errors_1 + errors_2 + errors_3'

* ACCESS, RE AT THE PERIPHERY TO DO, BOTH DIRECTIONS
* Each done signal is 1 once DO has crossed to the new value, so its integral over the
* window is the time left after the edge. DO already at the new value when the window
* opens, or never reaching it, gives the whole window.
bdone_rise done_rise 0 V=u(v(do)-{vdd/2})
bdone_fall done_fall 0 V=u({vdd/2}-v(do))
.save v(done_rise) v(done_fall)
.meas tran t_re_mid2 WHEN v(re)={vdd/2} RISE=2
.meas tran t_re_mid3 WHEN v(re)={vdd/2} RISE=3
.meas tran do_open2 FIND v(do) AT={t_re2}
.meas tran do_open3 FIND v(do) AT={t_re3}
.meas tran left_rise INTEG v(done_rise) FROM={t_re2} TO={t_s2}
.meas tran left_fall INTEG v(done_fall) FROM={t_re3} TO={t_s3}
.meas tran access_rise_ns param='(do_open2 < vdd/2 ? t_s2 - t_re_mid2 - left_rise : re*tc)*1e9'
.meas tran access_fall_ns param='(do_open3 > vdd/2 ? t_s3 - t_re_mid3 - left_fall : re*tc)*1e9'
.meas tran t_access_ns param='max(access_rise_ns, access_fall_ns)'
