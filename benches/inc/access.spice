* Access stimulus: write word 5 with 5A5A and word 10 with A5A5, read 10, then read 5.
* The last read toggles every DO bit both ways. Needs .params vddm su wl wh ra re rl pc tmax.

.param tc=5n t0=5n tr=100p
.param w='su+wl+wh' r='ra+re+rl+pc'
.param t_wr2='t0+w*tc' t_rd1='t0+2*w*tc' t_rd2='t0+(2*w+r)*tc' t_end='t0+(2*w+2*r+1)*tc'
.param t_re1='t_rd1+ra*tc' t_re2='t_rd2+ra*tc'
.param t_s1='t_re1+re*tc' t_s2='t_re2+re*tc'

* SUPPLIES
vddl vddl 0 {vdd}
vddm vddm 0 {vddm}

* STIMULUS
* Address 5 (0101) for the first write and the last read, 10 (1010) between.
va_odd ia_odd 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_wr2} {vdd} {t_wr2+tr} 0 {t_rd2} 0 {t_rd2+tr} {vdd})
va_even ia_even 0 PWL(0 0 {t0} 0 {t0+tr} 0 {t_wr2} 0 {t_wr2+tr} {vdd} {t_rd2} {vdd} {t_rd2+tr} 0)
* WD: 5A5A into word 5, A5A5 into word 10
vwd_one iwd_one 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_wr2} {vdd} {t_wr2+tr} 0)
vwd_zero iwd_zero 0 PWL(0 0 {t0} 0 {t0+tr} 0 {t_wr2} 0 {t_wr2+tr} {vdd})
vwen iwen 0 PWL(0 0 {t0} 0 {t0+tr} {vdd} {t_rd1} {vdd} {t_rd1+tr} 0)
vwle iwle 0 PWL(0 0 {t0+su*tc} 0 {t0+su*tc+tr} {vdd} {t0+(su+wl)*tc} {vdd} {t0+(su+wl)*tc+tr} 0
+ {t_wr2+su*tc} 0 {t_wr2+su*tc+tr} {vdd} {t_wr2+(su+wl)*tc} {vdd} {t_wr2+(su+wl)*tc+tr} 0)
vre ire 0 PWL(0 0 {t_re1} 0 {t_re1+tr} {vdd} {t_s1} {vdd} {t_s1+tr} 0
+ {t_re2} 0 {t_re2+tr} {vdd} {t_s2} {vdd} {t_s2+tr} 0)
vpcb ipcb 0 PWL(0 0 {t_rd1} 0 {t_rd1+tr} {vdd} {t_s1+rl*tc} {vdd} {t_s1+rl*tc+tr} 0
+ {t_rd2} 0 {t_rd2+tr} {vdd} {t_s2+rl*tc} {vdd} {t_s2+rl*tc+tr} 0)

* DRIVERS, MACRO, LOADS
xdrive ia_odd ia_even ia_odd ia_even iwd_zero iwd_one iwd_zero iwd_one iwd_one iwd_zero iwd_one iwd_zero
+ iwd_zero iwd_one iwd_zero iwd_one iwd_one iwd_zero iwd_one iwd_zero iwen iwle ire ipcb
+ a0 a1 a2 a3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7
+ wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15 wen wle re pcb vddl 0 rk_drive
xmacro a0 a1 a2 a3 wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ wen wle re pcb do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 do10 do11 do12 do13 do14 do15
+ vddm vddl 0 rk_macro
xload do0 do1 do2 do3 do4 do5 do6 do7 do8 do9 do10 do11 do12 do13 do14 do15 vddl 0 rk_doload

.save v(re) v(do0) v(do1) v(do2) v(do3) v(do4) v(do5) v(do6) v(do7) v(do8) v(do9) v(do10) v(do11) v(do12) v(do13) v(do14) v(do15)
.tran 20p {t_end} 0 {tmax}

* READ DATA AT EACH SAMPLING EDGE
.meas tran d1_0 FIND v(do0) AT={t_s1}
.meas tran d2_0 FIND v(do0) AT={t_s2}
.meas tran d1_1 FIND v(do1) AT={t_s1}
.meas tran d2_1 FIND v(do1) AT={t_s2}
.meas tran d1_2 FIND v(do2) AT={t_s1}
.meas tran d2_2 FIND v(do2) AT={t_s2}
.meas tran d1_3 FIND v(do3) AT={t_s1}
.meas tran d2_3 FIND v(do3) AT={t_s2}
.meas tran d1_4 FIND v(do4) AT={t_s1}
.meas tran d2_4 FIND v(do4) AT={t_s2}
.meas tran d1_5 FIND v(do5) AT={t_s1}
.meas tran d2_5 FIND v(do5) AT={t_s2}
.meas tran d1_6 FIND v(do6) AT={t_s1}
.meas tran d2_6 FIND v(do6) AT={t_s2}
.meas tran d1_7 FIND v(do7) AT={t_s1}
.meas tran d2_7 FIND v(do7) AT={t_s2}
.meas tran d1_8 FIND v(do8) AT={t_s1}
.meas tran d2_8 FIND v(do8) AT={t_s2}
.meas tran d1_9 FIND v(do9) AT={t_s1}
.meas tran d2_9 FIND v(do9) AT={t_s2}
.meas tran d1_10 FIND v(do10) AT={t_s1}
.meas tran d2_10 FIND v(do10) AT={t_s2}
.meas tran d1_11 FIND v(do11) AT={t_s1}
.meas tran d2_11 FIND v(do11) AT={t_s2}
.meas tran d1_12 FIND v(do12) AT={t_s1}
.meas tran d2_12 FIND v(do12) AT={t_s2}
.meas tran d1_13 FIND v(do13) AT={t_s1}
.meas tran d2_13 FIND v(do13) AT={t_s2}
.meas tran d1_14 FIND v(do14) AT={t_s1}
.meas tran d2_14 FIND v(do14) AT={t_s2}
.meas tran d1_15 FIND v(do15) AT={t_s1}
.meas tran d2_15 FIND v(do15) AT={t_s2}
.meas tran e0 param='(d1_0 > vdd/2 ? 0 : 1) + (d2_0 > vdd/2 ? 1 : 0)'
.meas tran e1 param='(d1_1 > vdd/2 ? 1 : 0) + (d2_1 > vdd/2 ? 0 : 1)'
.meas tran e2 param='(d1_2 > vdd/2 ? 0 : 1) + (d2_2 > vdd/2 ? 1 : 0)'
.meas tran e3 param='(d1_3 > vdd/2 ? 1 : 0) + (d2_3 > vdd/2 ? 0 : 1)'
.meas tran e4 param='(d1_4 > vdd/2 ? 1 : 0) + (d2_4 > vdd/2 ? 0 : 1)'
.meas tran e5 param='(d1_5 > vdd/2 ? 0 : 1) + (d2_5 > vdd/2 ? 1 : 0)'
.meas tran e6 param='(d1_6 > vdd/2 ? 1 : 0) + (d2_6 > vdd/2 ? 0 : 1)'
.meas tran e7 param='(d1_7 > vdd/2 ? 0 : 1) + (d2_7 > vdd/2 ? 1 : 0)'
.meas tran e8 param='(d1_8 > vdd/2 ? 0 : 1) + (d2_8 > vdd/2 ? 1 : 0)'
.meas tran e9 param='(d1_9 > vdd/2 ? 1 : 0) + (d2_9 > vdd/2 ? 0 : 1)'
.meas tran e10 param='(d1_10 > vdd/2 ? 0 : 1) + (d2_10 > vdd/2 ? 1 : 0)'
.meas tran e11 param='(d1_11 > vdd/2 ? 1 : 0) + (d2_11 > vdd/2 ? 0 : 1)'
.meas tran e12 param='(d1_12 > vdd/2 ? 1 : 0) + (d2_12 > vdd/2 ? 0 : 1)'
.meas tran e13 param='(d1_13 > vdd/2 ? 0 : 1) + (d2_13 > vdd/2 ? 1 : 0)'
.meas tran e14 param='(d1_14 > vdd/2 ? 1 : 0) + (d2_14 > vdd/2 ? 0 : 1)'
.meas tran e15 param='(d1_15 > vdd/2 ? 0 : 1) + (d2_15 > vdd/2 ? 1 : 0)'
.meas tran read_errors param='e0+e1+e2+e3+e4+e5+e6+e7+e8+e9+e10+e11+e12+e13+e14+e15'

* ACCESS: RE AT THE PERIPHERY TO THE LATEST DO EDGE OF THE LAST READ
* all_done is 1 once every DO bit has crossed to its new value, so its integral over
* the window is the time left after the latest edge. A bit that never moves gives the
* whole window, a failing figure rather than a failed measure. all_done starts at 0,
* since the read before left every bit at its complement.
ball_done all_done 0 V=u({vdd/2}-v(do0))
+ *u(v(do1)-{vdd/2})
+ *u({vdd/2}-v(do2))
+ *u(v(do3)-{vdd/2})
+ *u(v(do4)-{vdd/2})
+ *u({vdd/2}-v(do5))
+ *u(v(do6)-{vdd/2})
+ *u({vdd/2}-v(do7))
+ *u({vdd/2}-v(do8))
+ *u(v(do9)-{vdd/2})
+ *u({vdd/2}-v(do10))
+ *u(v(do11)-{vdd/2})
+ *u(v(do12)-{vdd/2})
+ *u({vdd/2}-v(do13))
+ *u(v(do14)-{vdd/2})
+ *u({vdd/2}-v(do15))
.save v(all_done)
.meas tran t_re_mid WHEN v(re)={vdd/2} RISE=2
.meas tran time_left INTEG v(all_done) FROM={t_re2} TO={t_s2}
.meas tran t_access_ns param='(t_s2 - t_re_mid - time_left)*1e9'
