* Access reads: DO0 to DO15 checked at the end of each of the four reads, and the access
* time of the last three. Needs .params vdd tc re t_re2 to t_re4 and t_s1 to t_s4.

* READ DATA AT EACH SAMPLING EDGE
* As in the column bench, a bit reads 1 only above 0.7 VDDL and 0 only below 0.3 VDDL, so a
* DO stalled between, as in a latch fight, is wrong in both words. full_5a5a and full_a5a5
* count the bits that hold each word. Reads 2 and 4 return 5A5A, reads 1 and 3 A5A5.
.param high_do='0.7*vdd' low_do='0.3*vdd'
bfull_5a5a full_5a5a 0 V=u({low_do}-v(do0)) + u(v(do1)-{high_do}) + u({low_do}-v(do2)) + u(v(do3)-{high_do})
+ + u(v(do4)-{high_do}) + u({low_do}-v(do5)) + u(v(do6)-{high_do}) + u({low_do}-v(do7))
+ + u({low_do}-v(do8)) + u(v(do9)-{high_do}) + u({low_do}-v(do10)) + u(v(do11)-{high_do})
+ + u(v(do12)-{high_do}) + u({low_do}-v(do13)) + u(v(do14)-{high_do}) + u({low_do}-v(do15))
bfull_a5a5 full_a5a5 0 V=u(v(do0)-{high_do}) + u({low_do}-v(do1)) + u(v(do2)-{high_do}) + u({low_do}-v(do3))
+ + u({low_do}-v(do4)) + u(v(do5)-{high_do}) + u({low_do}-v(do6)) + u(v(do7)-{high_do})
+ + u(v(do8)-{high_do}) + u({low_do}-v(do9)) + u(v(do10)-{high_do}) + u({low_do}-v(do11))
+ + u({low_do}-v(do12)) + u(v(do13)-{high_do}) + u({low_do}-v(do14)) + u(v(do15)-{high_do})
.save v(full_5a5a) v(full_a5a5)
.meas tran word_1 FIND v(full_a5a5) AT={t_s1}
.meas tran word_2 FIND v(full_5a5a) AT={t_s2}
.meas tran word_3 FIND v(full_a5a5) AT={t_s3}
.meas tran word_4 FIND v(full_5a5a) AT={t_s4}
.meas tran read_errors param='(16 - word_1) + (16 - word_2) + (16 - word_3) + (16 - word_4)'

* ACCESS: RE AT THE PERIPHERY TO THE LATEST DO EDGE, READS 2 TO 4
* dist_W is the least distance, in volts, by which any DO bit is past VDDL/2 towards word
* W, so it rises through 0 when the last bit crosses; a WHEN measure on lead_W places that
* crossing by interpolating between time points, where the integral of a step had placed
* it only to within the time step (review X1). gate holds lead_W below 0 until RE starts,
* and force lifts it through 0 during one tr after the sampling edge, so that every window
* has a rise to time: a read whose last bit never crosses is timed at the window's end, a
* failing figure rather than a failed measure. A read counts only if its word is whole at
* 0.3 and 0.7 VDDL when the window closes and had not crossed when it opened; otherwise,
* as for a bit that never moves, the figure is the whole window.
vgate gate 0 PWL(0 {-vdd} {t_re2} {-vdd} {t_re2+tr} {vdd} {t_s2+2*tr} {vdd} {t_s2+3*tr} {-vdd}
+ {t_re3} {-vdd} {t_re3+tr} {vdd} {t_s3+2*tr} {vdd} {t_s3+3*tr} {-vdd}
+ {t_re4} {-vdd} {t_re4+tr} {vdd} {t_s4+2*tr} {vdd} {t_s4+3*tr} {-vdd})
vforce force 0 PWL(0 {-vdd} {t_s2} {-vdd} {t_s2+tr} {vdd} {t_s2+2*tr} {-vdd}
+ {t_s3} {-vdd} {t_s3+tr} {vdd} {t_s3+2*tr} {-vdd} {t_s4} {-vdd} {t_s4+tr} {vdd} {t_s4+2*tr} {-vdd})
bdist_5a5a dist_5a5a 0 V=
+ min(min(min(min({vdd/2}-v(do0), v(do1)-{vdd/2}), min({vdd/2}-v(do2), v(do3)-{vdd/2})),
+ min(min(v(do4)-{vdd/2}, {vdd/2}-v(do5)), min(v(do6)-{vdd/2}, {vdd/2}-v(do7)))),
+ min(min(min({vdd/2}-v(do8), v(do9)-{vdd/2}), min({vdd/2}-v(do10), v(do11)-{vdd/2})),
+ min(min(v(do12)-{vdd/2}, {vdd/2}-v(do13)), min(v(do14)-{vdd/2}, {vdd/2}-v(do15)))))
bdist_a5a5 dist_a5a5 0 V=
+ min(min(min(min(v(do0)-{vdd/2}, {vdd/2}-v(do1)), min(v(do2)-{vdd/2}, {vdd/2}-v(do3))),
+ min(min({vdd/2}-v(do4), v(do5)-{vdd/2}), min({vdd/2}-v(do6), v(do7)-{vdd/2}))),
+ min(min(min(v(do8)-{vdd/2}, {vdd/2}-v(do9)), min(v(do10)-{vdd/2}, {vdd/2}-v(do11))),
+ min(min({vdd/2}-v(do12), v(do13)-{vdd/2}), min({vdd/2}-v(do14), v(do15)-{vdd/2}))))
blead_5a5a lead_5a5a 0 V=min(max(v(force), v(dist_5a5a)), v(gate))
blead_a5a5 lead_a5a5 0 V=min(max(v(force), v(dist_a5a5)), v(gate))
.save v(dist_5a5a) v(dist_a5a5) v(lead_5a5a) v(lead_a5a5)
.meas tran t_re_mid2 WHEN v(re)={vdd/2} RISE=2
.meas tran t_re_mid3 WHEN v(re)={vdd/2} RISE=3
.meas tran t_re_mid4 WHEN v(re)={vdd/2} RISE=4
.meas tran open_2 FIND v(dist_5a5a) AT={t_re2}
.meas tran open_3 FIND v(dist_a5a5) AT={t_re3}
.meas tran open_4 FIND v(dist_5a5a) AT={t_re4}
.meas tran edge_2 WHEN v(lead_5a5a)=0 RISE=LAST FROM={t_re2} TO={t_s2+2*tr}
.meas tran edge_3 WHEN v(lead_a5a5)=0 RISE=LAST FROM={t_re3} TO={t_s3+2*tr}
.meas tran edge_4 WHEN v(lead_5a5a)=0 RISE=LAST FROM={t_re4} TO={t_s4+2*tr}
.meas tran access_word5_ns param='(open_2 < 0 && word_2 > 15.5 ? edge_2 - t_re_mid2 : re*tc)*1e9'
.meas tran access_word3_ns param='(open_3 < 0 && word_3 > 15.5 ? edge_3 - t_re_mid3 : re*tc)*1e9'
.meas tran access_word0_ns param='(open_4 < 0 && word_4 > 15.5 ? edge_4 - t_re_mid4 : re*tc)*1e9'
.meas tran t_access_ns param='max(access_word5_ns, max(access_word3_ns, access_word0_ns))'
