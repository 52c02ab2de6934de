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
* The edge is timed where DO crosses VDDL/2: each crossed signal is 1 while every DO bit is
* past VDDL/2 towards its word, so its integral over a window is the time left after the
* latest crossing. A read counts only if its word is whole at 0.3 and 0.7 VDDL when the
* window closes and had not crossed when it opened; otherwise, as for a bit that never
* moves, the figure is the whole window, a failing figure rather than a failed measure.
bmid_5a5a mid_5a5a 0 V=u({vdd/2}-v(do0)) + u(v(do1)-{vdd/2}) + u({vdd/2}-v(do2)) + u(v(do3)-{vdd/2})
+ + u(v(do4)-{vdd/2}) + u({vdd/2}-v(do5)) + u(v(do6)-{vdd/2}) + u({vdd/2}-v(do7))
+ + u({vdd/2}-v(do8)) + u(v(do9)-{vdd/2}) + u({vdd/2}-v(do10)) + u(v(do11)-{vdd/2})
+ + u(v(do12)-{vdd/2}) + u({vdd/2}-v(do13)) + u(v(do14)-{vdd/2}) + u({vdd/2}-v(do15))
bmid_a5a5 mid_a5a5 0 V=u(v(do0)-{vdd/2}) + u({vdd/2}-v(do1)) + u(v(do2)-{vdd/2}) + u({vdd/2}-v(do3))
+ + u({vdd/2}-v(do4)) + u(v(do5)-{vdd/2}) + u({vdd/2}-v(do6)) + u(v(do7)-{vdd/2})
+ + u(v(do8)-{vdd/2}) + u({vdd/2}-v(do9)) + u(v(do10)-{vdd/2}) + u({vdd/2}-v(do11))
+ + u({vdd/2}-v(do12)) + u(v(do13)-{vdd/2}) + u({vdd/2}-v(do14)) + u(v(do15)-{vdd/2})
bcrossed_5a5a crossed_5a5a 0 V=u(v(mid_5a5a)-15.5)
bcrossed_a5a5 crossed_a5a5 0 V=u(v(mid_a5a5)-15.5)
.save v(crossed_5a5a) v(crossed_a5a5)
.meas tran t_re_mid2 WHEN v(re)={vdd/2} RISE=2
.meas tran t_re_mid3 WHEN v(re)={vdd/2} RISE=3
.meas tran t_re_mid4 WHEN v(re)={vdd/2} RISE=4
.meas tran open_2 FIND v(crossed_5a5a) AT={t_re2}
.meas tran open_3 FIND v(crossed_a5a5) AT={t_re3}
.meas tran open_4 FIND v(crossed_5a5a) AT={t_re4}
.meas tran left_2 INTEG v(crossed_5a5a) FROM={t_re2} TO={t_s2}
.meas tran left_3 INTEG v(crossed_a5a5) FROM={t_re3} TO={t_s3}
.meas tran left_4 INTEG v(crossed_5a5a) FROM={t_re4} TO={t_s4}
.meas tran access_word5_ns param='(open_2 < 0.5 && word_2 > 15.5 ? t_s2 - t_re_mid2 - left_2 : re*tc)*1e9'
.meas tran access_word3_ns param='(open_3 < 0.5 && word_3 > 15.5 ? t_s3 - t_re_mid3 - left_3 : re*tc)*1e9'
.meas tran access_word0_ns param='(open_4 < 0.5 && word_4 > 15.5 ? t_s4 - t_re_mid4 - left_4 : re*tc)*1e9'
.meas tran t_access_ns param='max(access_word5_ns, max(access_word3_ns, access_word0_ns))'
