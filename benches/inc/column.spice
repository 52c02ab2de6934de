* Column stimulus: write 1 into row 5 and 0 into row 10, read 10, 5, then 10 again; then
* write 1 into row 0 and 0 into row 3, read 0, then 3. Rows 0 and 3 are cells of the drawn
* slice, 5 and 10 of the quads. DO rises in reads 2 and 4 and falls in reads 3 and 5.
* Needs .params vddm tmax su wl wh ra re rl pc.

.param tc=5n t0=5n tr=100p
.param w='su+wl+wh' r='ra+re+rl+pc'
.param t_wr2='t0+w*tc' t_rd1='t0+2*w*tc' t_rd2='t_rd1+r*tc' t_rd3='t_rd2+r*tc'
.param t_wr3='t_rd3+r*tc' t_wr4='t_wr3+w*tc' t_rd4='t_wr4+w*tc' t_rd5='t_rd4+r*tc'
.param t_end='t_rd5+(r+1)*tc'
.param t_re1='t_rd1+ra*tc' t_re2='t_rd2+ra*tc' t_re3='t_rd3+ra*tc' t_re4='t_rd4+ra*tc' t_re5='t_rd5+ra*tc'
.param t_s1='t_re1+re*tc' t_s2='t_re2+re*tc' t_s3='t_re3+re*tc' t_s4='t_re4+re*tc' t_s5='t_re5+re*tc'
.param high_line='0.7*vddm' low_line='0.3*vddm' high_do='0.7*vdd' low_do='0.3*vdd'

* SUPPLIES
vddl vddl 0 {vdd}
vddm vddm 0 {vddm}

* STIMULUS
* Address by phase: write 5, write 10, read 10, read 5, read 10, write 0, write 3, read 0,
* read 3
va0 ia0 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_wr2} {vdd} {t_wr2+tr} 0 {t_rd2} 0 {t_rd2+tr} {vdd}
+ {t_rd3} {vdd} {t_rd3+tr} 0 {t_wr4} 0 {t_wr4+tr} {vdd} {t_rd4} {vdd} {t_rd4+tr} 0
+ {t_rd5} 0 {t_rd5+tr} {vdd})
va1 ia1 0 PWL(0 0 {t_wr2} 0 {t_wr2+tr} {vdd} {t_rd2} {vdd} {t_rd2+tr} 0 {t_rd3} 0 {t_rd3+tr} {vdd}
+ {t_wr3} {vdd} {t_wr3+tr} 0 {t_wr4} 0 {t_wr4+tr} {vdd} {t_rd4} {vdd} {t_rd4+tr} 0
+ {t_rd5} 0 {t_rd5+tr} {vdd})
va2 ia2 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_wr2} {vdd} {t_wr2+tr} 0 {t_rd2} 0 {t_rd2+tr} {vdd}
+ {t_rd3} {vdd} {t_rd3+tr} 0)
va3 ia3 0 PWL(0 0 {t_wr2} 0 {t_wr2+tr} {vdd} {t_rd2} {vdd} {t_rd2+tr} 0 {t_rd3} 0 {t_rd3+tr} {vdd}
+ {t_wr3} {vdd} {t_wr3+tr} 0)
* WD: the measured column and the even columns take 1 into rows 5 and 0 and 0 into rows
* 10 and 3, the odd columns the reverse
vwd_one iwd_one 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_wr2} {vdd} {t_wr2+tr} 0
+ {t_wr3} 0 {t_wr3+tr} {vdd} {t_wr4} {vdd} {t_wr4+tr} 0)
vwd_zero iwd_zero 0 PWL(0 0 {t_wr2} 0 {t_wr2+tr} {vdd} {t_wr3} {vdd} {t_wr3+tr} 0
+ {t_wr4} 0 {t_wr4+tr} {vdd})
vwen iwen 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_rd1} {vdd} {t_rd1+tr} 0
+ {t_wr3} 0 {t_wr3+tr} {vdd} {t_rd4} {vdd} {t_rd4+tr} 0)
vwle iwle 0 PWL(0 0 {t0+su*tc} 0 {t0+su*tc+tr} {vdd} {t0+(su+wl)*tc} {vdd} {t0+(su+wl)*tc+tr} 0
+ {t_wr2+su*tc} 0 {t_wr2+su*tc+tr} {vdd} {t_wr2+(su+wl)*tc} {vdd} {t_wr2+(su+wl)*tc+tr} 0
+ {t_wr3+su*tc} 0 {t_wr3+su*tc+tr} {vdd} {t_wr3+(su+wl)*tc} {vdd} {t_wr3+(su+wl)*tc+tr} 0
+ {t_wr4+su*tc} 0 {t_wr4+su*tc+tr} {vdd} {t_wr4+(su+wl)*tc} {vdd} {t_wr4+(su+wl)*tc+tr} 0)
vre ire 0 PWL(0 0 {t_re1} 0 {t_re1+tr} {vdd} {t_s1} {vdd} {t_s1+tr} 0
+ {t_re2} 0 {t_re2+tr} {vdd} {t_s2} {vdd} {t_s2+tr} 0
+ {t_re3} 0 {t_re3+tr} {vdd} {t_s3} {vdd} {t_s3+tr} 0
+ {t_re4} 0 {t_re4+tr} {vdd} {t_s4} {vdd} {t_s4+tr} 0
+ {t_re5} 0 {t_re5+tr} {vdd} {t_s5} {vdd} {t_s5+tr} 0)
vpcb ipcb 0 PWL(0 0 {t_rd1} 0 {t_rd1+tr} {vdd} {t_s1+rl*tc} {vdd} {t_s1+rl*tc+tr} 0
+ {t_rd2} 0 {t_rd2+tr} {vdd} {t_s2+rl*tc} {vdd} {t_s2+rl*tc+tr} 0
+ {t_rd3} 0 {t_rd3+tr} {vdd} {t_s3+rl*tc} {vdd} {t_s3+rl*tc+tr} 0
+ {t_rd4} 0 {t_rd4+tr} {vdd} {t_s4+rl*tc} {vdd} {t_s4+rl*tc+tr} 0
+ {t_rd5} 0 {t_rd5+tr} {vdd} {t_s5+rl*tc} {vdd} {t_s5+rl*tc+tr} 0)

* DRIVERS, ROWS, THE MEASURED COLUMN
xdrive ia0 ia1 ia2 ia3 iwd_one iwd_zero iwd_one iwd_zero iwd_one iwd_zero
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

* THE OTHER 15 COLUMNS ON THE ROWS READ
* Rows 0, 3, 5 and 10 carry every column's cells, as in the array; the idle rows carry
* only the measured column's.
xload1 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd1 wen vddm 0 rk_loadcol
xload2 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd2 wen vddm 0 rk_loadcol
xload3 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd3 wen vddm 0 rk_loadcol
xload4 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd4 wen vddm 0 rk_loadcol
xload5 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd5 wen vddm 0 rk_loadcol
xload6 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd6 wen vddm 0 rk_loadcol
xload7 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd7 wen vddm 0 rk_loadcol
xload8 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd8 wen vddm 0 rk_loadcol
xload9 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd9 wen vddm 0 rk_loadcol
xload10 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd10 wen vddm 0 rk_loadcol
xload11 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd11 wen vddm 0 rk_loadcol
xload12 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd12 wen vddm 0 rk_loadcol
xload13 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd13 wen vddm 0 rk_loadcol
xload14 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd14 wen vddm 0 rk_loadcol
xload15 wlw0 wlr0 vg0 wlw3 wlr3 vg3 wlw5 wlr5 vg5 wlw10 wlr10 vg10 pcb wd15 wen vddm 0 rk_loadcol

.save v(re) v(do) v(xcol.xslice.sq1) v(xcol.xslice.sq0)
.tran 20p {t_end} 0 {tmax}
