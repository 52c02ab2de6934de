* Access stimulus: write word 5 with 5A5A and word 10 with A5A5, read 10, then 5; then
* write word 3 with A5A5 and word 0 with 5A5A, read 3, then 0. Words 3 and 0 are rows of
* the drawn slice, 5 and 10 rows of the quads. Each read after the first toggles every DO
* bit both ways. Needs .params vddm su wl wh ra re rl pc tmax.

.param tc=5n t0=5n tr=100p
.param w='su+wl+wh' r='ra+re+rl+pc'
.param t_wr2='t0+w*tc' t_rd1='t0+2*w*tc' t_rd2='t_rd1+r*tc'
.param t_wr3='t_rd2+r*tc' t_wr4='t_wr3+w*tc' t_rd3='t_wr4+w*tc' t_rd4='t_rd3+r*tc'
.param t_end='t_rd4+(r+1)*tc'
.param t_re1='t_rd1+ra*tc' t_re2='t_rd2+ra*tc' t_re3='t_rd3+ra*tc' t_re4='t_rd4+ra*tc'
.param t_s1='t_re1+re*tc' t_s2='t_re2+re*tc' t_s3='t_re3+re*tc' t_s4='t_re4+re*tc'

* SUPPLIES
vddl vddl 0 {vdd}
vddm vddm 0 {vddm}

* STIMULUS
* Address by phase: write 5, write 10, read 10, read 5, write 3, write 0, read 3, read 0
va0 ia0 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_wr2} {vdd} {t_wr2+tr} 0 {t_rd2} 0 {t_rd2+tr} {vdd}
+ {t_wr4} {vdd} {t_wr4+tr} 0 {t_rd3} 0 {t_rd3+tr} {vdd} {t_rd4} {vdd} {t_rd4+tr} 0)
va1 ia1 0 PWL(0 0 {t_wr2} 0 {t_wr2+tr} {vdd} {t_rd2} {vdd} {t_rd2+tr} 0 {t_wr3} 0 {t_wr3+tr} {vdd}
+ {t_wr4} {vdd} {t_wr4+tr} 0 {t_rd3} 0 {t_rd3+tr} {vdd} {t_rd4} {vdd} {t_rd4+tr} 0)
va2 ia2 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_wr2} {vdd} {t_wr2+tr} 0 {t_rd2} 0 {t_rd2+tr} {vdd}
+ {t_wr3} {vdd} {t_wr3+tr} 0)
va3 ia3 0 PWL(0 0 {t_wr2} 0 {t_wr2+tr} {vdd} {t_rd2} {vdd} {t_rd2+tr} 0)
* WD: 5A5A into words 5 and 0, A5A5 into words 10 and 3
vwd_one iwd_one 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_wr2} {vdd} {t_wr2+tr} 0 {t_wr4} 0 {t_wr4+tr} {vdd})
vwd_zero iwd_zero 0 PWL(0 0 {t_wr2} 0 {t_wr2+tr} {vdd} {t_wr4} {vdd} {t_wr4+tr} 0)
vwen iwen 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_rd1} {vdd} {t_rd1+tr} 0
+ {t_wr3} 0 {t_wr3+tr} {vdd} {t_rd3} {vdd} {t_rd3+tr} 0)
vwle iwle 0 PWL(0 0 {t0+su*tc} 0 {t0+su*tc+tr} {vdd} {t0+(su+wl)*tc} {vdd} {t0+(su+wl)*tc+tr} 0
+ {t_wr2+su*tc} 0 {t_wr2+su*tc+tr} {vdd} {t_wr2+(su+wl)*tc} {vdd} {t_wr2+(su+wl)*tc+tr} 0
+ {t_wr3+su*tc} 0 {t_wr3+su*tc+tr} {vdd} {t_wr3+(su+wl)*tc} {vdd} {t_wr3+(su+wl)*tc+tr} 0
+ {t_wr4+su*tc} 0 {t_wr4+su*tc+tr} {vdd} {t_wr4+(su+wl)*tc} {vdd} {t_wr4+(su+wl)*tc+tr} 0)
vre ire 0 PWL(0 0 {t_re1} 0 {t_re1+tr} {vdd} {t_s1} {vdd} {t_s1+tr} 0
+ {t_re2} 0 {t_re2+tr} {vdd} {t_s2} {vdd} {t_s2+tr} 0
+ {t_re3} 0 {t_re3+tr} {vdd} {t_s3} {vdd} {t_s3+tr} 0
+ {t_re4} 0 {t_re4+tr} {vdd} {t_s4} {vdd} {t_s4+tr} 0)
vpcb ipcb 0 PWL(0 0 {t_rd1} 0 {t_rd1+tr} {vdd} {t_s1+rl*tc} {vdd} {t_s1+rl*tc+tr} 0
+ {t_rd2} 0 {t_rd2+tr} {vdd} {t_s2+rl*tc} {vdd} {t_s2+rl*tc+tr} 0
+ {t_rd3} 0 {t_rd3+tr} {vdd} {t_s3+rl*tc} {vdd} {t_s3+rl*tc+tr} 0
+ {t_rd4} 0 {t_rd4+tr} {vdd} {t_s4+rl*tc} {vdd} {t_s4+rl*tc+tr} 0)

* DRIVERS, MACRO, LOADS
xdrive ia0 ia1 ia2 ia3 iwd_zero iwd_one iwd_zero iwd_one iwd_one iwd_zero iwd_one iwd_zero
+ iwd_zero iwd_one iwd_zero iwd_one iwd_one iwd_zero iwd_one iwd_zero iwen iwle ire ipcb
+ a0 a1 a2 a3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7
+ wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wen wle re pcb vddl 0 rk_drive
xmacro a0 a1 a2 a3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ wen wle re pcb do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 do10 do11 do12 do13 do14 do15
+ vddm vddl 0 rk_macro
xload do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 do10 do11 do12 do13 do14 do15 vddl 0 rk_doload

.save v(re) v(do0) v(do1) v(do2) v(do3) v(do4) v(do5) v(do6) v(do7) v(do8) v(do9) v(do10) v(do11) v(do12) v(do13) v(do14) v(do15)
.tran 20p {t_end} 0 {tmax}
