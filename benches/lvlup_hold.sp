* lvlup_hold: the read-data latch left idle for 10 us holding 1 and holding 0

.param vddm={vddm_lo}
.param tr=100p

* SUPPLIES
vddl vddl 0 {vdd}
vddm vddm 0 {vddm}

* STIMULUS
* Rails precharged high, then one short pull of QF (latch one sets) and of QT
* (latch zero resets), then idle.
vqhigh qhigh 0 {vddm}
vqpull qpull 0 PWL(0 {vddm} 20n {vddm} {20n+tr} 0 40n 0 {40n+tr} {vddm})

* SENSE AND LATCHES
xsense1 qhigh qpull sq0_1 sq1_1 vddm 0 rk_sense
xlatch1 sq1_1 sq0_1 do1 vddl 0 rk_lvlup
xsense0 qpull qhigh sq0_0 sq1_0 vddm 0 rk_sense
xlatch0 sq1_0 sq0_0 do0 vddl 0 rk_lvlup
xload1 do1 0 0 vddl vddl nc1 sky130_fd_sc_hd__buf_1
xload0 do0 0 0 vddl vddl nc0 sky130_fd_sc_hd__buf_1

.save v(do1) v(do0)
.tran 1n 10.1u 0 20n

.meas tran do1_end FIND v(do1) AT=10.1u
.meas tran do0_end FIND v(do0) AT=10.1u
.meas tran do1_min MIN v(do1) FROM=100n TO=10.1u
.meas tran do0_max MAX v(do0) FROM=100n TO=10.1u
.meas tran drift_pct param='max(vdd - do1_min, do0_max)/vdd*100'
.end
