* Column reads: DO, SQ1 and SQ0 checked at the end of each of the five reads, and the
* access time of the last four. Needs .params vdd tc re t_re2 to t_re5, t_s1 to t_s5,
* high_line low_line high_do low_do.

* READ DATA AND SENSE LINES AT EACH SAMPLING EDGE
* Reads 1, 3 and 5 return 0 (SQ0 high), reads 2 and 4 return 1 (SQ1 high).
.meas tran do_1 FIND v(do) AT={t_s1}
.meas tran do_2 FIND v(do) AT={t_s2}
.meas tran do_3 FIND v(do) AT={t_s3}
.meas tran do_4 FIND v(do) AT={t_s4}
.meas tran do_5 FIND v(do) AT={t_s5}
.meas tran sq1_1 FIND v(xcol.xslice.sq1) AT={t_s1}
.meas tran sq1_2 FIND v(xcol.xslice.sq1) AT={t_s2}
.meas tran sq1_3 FIND v(xcol.xslice.sq1) AT={t_s3}
.meas tran sq1_4 FIND v(xcol.xslice.sq1) AT={t_s4}
.meas tran sq1_5 FIND v(xcol.xslice.sq1) AT={t_s5}
.meas tran sq0_1 FIND v(xcol.xslice.sq0) AT={t_s1}
.meas tran sq0_2 FIND v(xcol.xslice.sq0) AT={t_s2}
.meas tran sq0_3 FIND v(xcol.xslice.sq0) AT={t_s3}
.meas tran sq0_4 FIND v(xcol.xslice.sq0) AT={t_s4}
.meas tran sq0_5 FIND v(xcol.xslice.sq0) AT={t_s5}
.meas tran errors_1 param='(do_1 > low_do ? 1 : 0) + (sq1_1 > low_line ? 1 : 0) + (sq0_1 < high_line ? 1 : 0)'
.meas tran errors_2 param='(do_2 < high_do ? 1 : 0) + (sq1_2 < high_line ? 1 : 0) + (sq0_2 > low_line ? 1 : 0)'
.meas tran errors_3 param='(do_3 > low_do ? 1 : 0) + (sq1_3 > low_line ? 1 : 0) + (sq0_3 < high_line ? 1 : 0)'
.meas tran errors_4 param='(do_4 < high_do ? 1 : 0) + (sq1_4 < high_line ? 1 : 0) + (sq0_4 > low_line ? 1 : 0)'
.meas tran errors_5 param='(do_5 > low_do ? 1 : 0) + (sq1_5 > low_line ? 1 : 0) + (sq0_5 < high_line ? 1 : 0)'
.meas tran read_errors param='errors_1 + errors_2 + errors_3 + errors_4 + errors_5'

* ACCESS, RE AT THE PERIPHERY TO DO, BOTH DIRECTIONS IN A QUAD ROW AND A DRAWN ROW
* lead_rise and lead_fall are how far DO is past VDDL/2 towards a 1 and towards a 0, and a
* WHEN measure places the last crossing of each read by interpolating between time points
* (review X1). gate holds both below 0 until RE starts, and force lifts them through 0
* during one tr after the sampling edge, so that every window has a rise to time: a DO that
* never crosses is timed at the window's end, a failing figure rather than a failed
* measure. A read counts only if DO is past 0.7 VDDL (a 1) or below 0.3 VDDL (a 0) when the
* window closes, as its data is judged above; DO already at the new value when the window
* opens, stalled short of it, or never reaching it, gives the whole window.
vgate gate 0 PWL(0 {-vdd} {t_re2} {-vdd} {t_re2+tr} {vdd} {t_s2+2*tr} {vdd} {t_s2+3*tr} {-vdd}
+ {t_re3} {-vdd} {t_re3+tr} {vdd} {t_s3+2*tr} {vdd} {t_s3+3*tr} {-vdd}
+ {t_re4} {-vdd} {t_re4+tr} {vdd} {t_s4+2*tr} {vdd} {t_s4+3*tr} {-vdd}
+ {t_re5} {-vdd} {t_re5+tr} {vdd} {t_s5+2*tr} {vdd} {t_s5+3*tr} {-vdd})
vforce force 0 PWL(0 {-vdd} {t_s2} {-vdd} {t_s2+tr} {vdd} {t_s2+2*tr} {-vdd}
+ {t_s3} {-vdd} {t_s3+tr} {vdd} {t_s3+2*tr} {-vdd} {t_s4} {-vdd} {t_s4+tr} {vdd} {t_s4+2*tr} {-vdd}
+ {t_s5} {-vdd} {t_s5+tr} {vdd} {t_s5+2*tr} {-vdd})
blead_rise lead_rise 0 V=min(max(v(force), v(do)-{vdd/2}), v(gate))
blead_fall lead_fall 0 V=min(max(v(force), {vdd/2}-v(do)), v(gate))
.save v(lead_rise) v(lead_fall)
.meas tran t_re_mid2 WHEN v(re)={vdd/2} RISE=2
.meas tran t_re_mid3 WHEN v(re)={vdd/2} RISE=3
.meas tran t_re_mid4 WHEN v(re)={vdd/2} RISE=4
.meas tran t_re_mid5 WHEN v(re)={vdd/2} RISE=5
.meas tran do_open2 FIND v(do) AT={t_re2}
.meas tran do_open3 FIND v(do) AT={t_re3}
.meas tran do_open4 FIND v(do) AT={t_re4}
.meas tran do_open5 FIND v(do) AT={t_re5}
.meas tran edge_rise WHEN v(lead_rise)=0 RISE=LAST FROM={t_re2} TO={t_s2+2*tr}
.meas tran edge_fall WHEN v(lead_fall)=0 RISE=LAST FROM={t_re3} TO={t_s3+2*tr}
.meas tran edge_rise_row0 WHEN v(lead_rise)=0 RISE=LAST FROM={t_re4} TO={t_s4+2*tr}
.meas tran edge_fall_row3 WHEN v(lead_fall)=0 RISE=LAST FROM={t_re5} TO={t_s5+2*tr}
.meas tran access_rise_ns param='(do_open2 < vdd/2 && do_2 > high_do ? edge_rise - t_re_mid2 : re*tc)*1e9'
.meas tran access_fall_ns param='(do_open3 > vdd/2 && do_3 < low_do ? edge_fall - t_re_mid3 : re*tc)*1e9'
.meas tran access_rise_row0_ns param='(do_open4 < vdd/2 && do_4 > high_do ? edge_rise_row0 - t_re_mid4 : re*tc)*1e9'
.meas tran access_fall_row3_ns param='(do_open5 > vdd/2 && do_5 < low_do ? edge_fall_row3 - t_re_mid5 : re*tc)*1e9'
.meas tran t_access_ns param='max(max(access_rise_ns, access_fall_ns), max(access_rise_row0_ns, access_fall_row3_ns))'
