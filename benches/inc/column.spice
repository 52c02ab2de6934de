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

* DRIVERS, ROWS, COLUMNS
.include $ROOT/benches/inc/column_circuit.spice

.save v(re) v(do) v(xcol.xslice.sq1) v(xcol.xslice.sq0)
.tran 20p {t_end} 0 {tmax}
.include $ROOT/benches/inc/write_lines.spice
