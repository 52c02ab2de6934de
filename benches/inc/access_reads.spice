* Access reads: DO0 to DO15 checked at the end of each of the four reads, and the access
* time of the last three. Needs .params vdd tc re t_re2 to t_re4 and t_s1 to t_s4.

* READ DATA AT EACH SAMPLING EDGE
* agree counts the DO bits that hold 5A5A. Reads 2 and 4 return 5A5A, reads 1 and 3 A5A5.
bagree agree 0 V=u({vdd/2}-v(do0)) + u(v(do1)-{vdd/2}) + u({vdd/2}-v(do2)) + u(v(do3)-{vdd/2})
+ + u(v(do4)-{vdd/2}) + u({vdd/2}-v(do5)) + u(v(do6)-{vdd/2}) + u({vdd/2}-v(do7))
+ + u({vdd/2}-v(do8)) + u(v(do9)-{vdd/2}) + u({vdd/2}-v(do10)) + u(v(do11)-{vdd/2})
+ + u(v(do12)-{vdd/2}) + u({vdd/2}-v(do13)) + u(v(do14)-{vdd/2}) + u({vdd/2}-v(do15))
.save v(agree)
.meas tran agree_1 FIND v(agree) AT={t_s1}
.meas tran agree_2 FIND v(agree) AT={t_s2}
.meas tran agree_3 FIND v(agree) AT={t_s3}
.meas tran agree_4 FIND v(agree) AT={t_s4}
.meas tran read_errors param='agree_1 + (16 - agree_2) + agree_3 + (16 - agree_4)'

* ACCESS: RE AT THE PERIPHERY TO THE LATEST DO EDGE, READS 2 TO 4
* Each done signal is 1 while every DO bit holds its word, so its integral over a window
* is the time left after the latest edge. A bit that never moves, or a word already
* there when the window opens, gives the whole window: a failing figure rather than a
* failed measure.
bdone_5a5a done_5a5a 0 V=u(v(agree)-15.5)
bdone_a5a5 done_a5a5 0 V=u(0.5-v(agree))
.save v(done_5a5a) v(done_a5a5)
.meas tran t_re_mid2 WHEN v(re)={vdd/2} RISE=2
.meas tran t_re_mid3 WHEN v(re)={vdd/2} RISE=3
.meas tran t_re_mid4 WHEN v(re)={vdd/2} RISE=4
.meas tran open_2 FIND v(done_5a5a) AT={t_re2}
.meas tran open_3 FIND v(done_a5a5) AT={t_re3}
.meas tran open_4 FIND v(done_5a5a) AT={t_re4}
.meas tran left_2 INTEG v(done_5a5a) FROM={t_re2} TO={t_s2}
.meas tran left_3 INTEG v(done_a5a5) FROM={t_re3} TO={t_s3}
.meas tran left_4 INTEG v(done_5a5a) FROM={t_re4} TO={t_s4}
.meas tran access_word5_ns param='(open_2 < 0.5 ? t_s2 - t_re_mid2 - left_2 : re*tc)*1e9'
.meas tran access_word3_ns param='(open_3 < 0.5 ? t_s3 - t_re_mid3 - left_3 : re*tc)*1e9'
.meas tran access_word0_ns param='(open_4 < 0.5 ? t_s4 - t_re_mid4 - left_4 : re*tc)*1e9'
.meas tran t_access_ns param='max(access_word5_ns, max(access_word3_ns, access_word0_ns))'
