* rawbit-keeper: rk_bench through d_cosim against a behavioural stand-in of the macro
* Run as ngspice -b tests/cases/loopback.sp from the folder holding build/tb/rk_bench.so
* (benches/tb/build.sh build/tb). -D mode=1 selects the low mode, -D fault=1 sticks DO[5]
* of the stand-in at 0, -D half=1 stops the run halfway.

.param mode=0 fault=0 half=0
.param vdd=1.8                               $ VDDL, the controller and DO rail
.param vddm={mode == 1 ? 1.0 : 1.8}          $ VDDM, the SQ rail
.param high_fraction=0.7 low_fraction=0.3    $ input thresholds, fraction of the rail
.param cycles={mode == 1 ? 1216 : 256}       $ 32 writes and 32 reads, 5 ns cycles
.param tend={(cycles + 16) * 5n * (half == 1 ? 0.5 : 1)}   $ 16 cycles for reset and the last check

.include benches/tb/rk_bench.spice
.model bench d_cosim simulation="build/tb/rk_bench.so" delay=300p

* SQ1 AND SQ0 BACK TO THE BENCH
ahigh_sq [sq1_15 sq1_14 sq1_13 sq1_12 sq1_11 sq1_10 sq1_9 sq1_8
+ sq1_7 sq1_6 sq1_5 sq1_4 sq1_3 sq1_2 sq1_1 sq1_0
+ sq0_15 sq0_14 sq0_13 sq0_12 sq0_11 sq0_10 sq0_9 sq0_8
+ sq0_7 sq0_6 sq0_5 sq0_4 sq0_3 sq0_2 sq0_1 sq0_0]
+ [high_sq1_15 high_sq1_14 high_sq1_13 high_sq1_12 high_sq1_11 high_sq1_10 high_sq1_9 high_sq1_8
+ high_sq1_7 high_sq1_6 high_sq1_5 high_sq1_4 high_sq1_3 high_sq1_2 high_sq1_1 high_sq1_0
+ high_sq0_15 high_sq0_14 high_sq0_13 high_sq0_12 high_sq0_11 high_sq0_10 high_sq0_9 high_sq0_8
+ high_sq0_7 high_sq0_6 high_sq0_5 high_sq0_4 high_sq0_3 high_sq0_2 high_sq0_1 high_sq0_0]
+ above_high_vddm
alow_sq [sq1_15 sq1_14 sq1_13 sq1_12 sq1_11 sq1_10 sq1_9 sq1_8
+ sq1_7 sq1_6 sq1_5 sq1_4 sq1_3 sq1_2 sq1_1 sq1_0
+ sq0_15 sq0_14 sq0_13 sq0_12 sq0_11 sq0_10 sq0_9 sq0_8
+ sq0_7 sq0_6 sq0_5 sq0_4 sq0_3 sq0_2 sq0_1 sq0_0]
+ [low_sq1_15 low_sq1_14 low_sq1_13 low_sq1_12 low_sq1_11 low_sq1_10 low_sq1_9 low_sq1_8
+ low_sq1_7 low_sq1_6 low_sq1_5 low_sq1_4 low_sq1_3 low_sq1_2 low_sq1_1 low_sq1_0
+ low_sq0_15 low_sq0_14 low_sq0_13 low_sq0_12 low_sq0_11 low_sq0_10 low_sq0_9 low_sq0_8
+ low_sq0_7 low_sq0_6 low_sq0_5 low_sq0_4 low_sq0_3 low_sq0_2 low_sq0_1 low_sq0_0]
+ above_low_vddm

* MACRO STAND-IN
xmacro in_a3 in_a2 in_a1 in_a0 in_wd15 in_wd14 in_wd13 in_wd12 in_wd11 in_wd10 in_wd9 in_wd8
+ in_wd7 in_wd6 in_wd5 in_wd4 in_wd3 in_wd2 in_wd1 in_wd0 in_wen in_wle in_re in_pcb do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0
+ sq1_15 sq1_14 sq1_13 sq1_12 sq1_11 sq1_10 sq1_9 sq1_8 sq1_7 sq1_6 sq1_5 sq1_4 sq1_3 sq1_2 sq1_1 sq1_0
+ sq0_15 sq0_14 sq0_13 sq0_12 sq0_11 sq0_10 sq0_9 sq0_8 sq0_7 sq0_6 sq0_5 sq0_4 sq0_3 sq0_2 sq0_1 sq0_0
+ macro_standin

.model gate d_and rise_delay=10p fall_delay=10p
.model gate_or d_or rise_delay=10p fall_delay=10p

* 16 x 16 register file: writes WD into word A while WEN and WLE are high; while RE is
* high with the precharge off (PCB high) SQ1 = word, SQ0 = its complement, else both
* low; DO is a set-reset latch on SQ1 and SQ0, like rk_lvlup
.subckt macro_standin a3 a2 a1 a0 wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4
+ wd3 wd2 wd1 wd0 wen wle re pcb do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4
+ do3 do2 do1 do0 sq1_15 sq1_14 sq1_13 sq1_12 sq1_11 sq1_10 sq1_9 sq1_8 sq1_7 sq1_6 sq1_5
+ sq1_4 sq1_3 sq1_2 sq1_1 sq1_0 sq0_15 sq0_14 sq0_13 sq0_12 sq0_11 sq0_10 sq0_9 sq0_8
+ sq0_7 sq0_6 sq0_5 sq0_4 sq0_3 sq0_2 sq0_1 sq0_0
ainputs [a3 a2 a1 a0 wd15 wd14 wd13 wd12 wd11 wd10 wd9 wd8 wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0
+ wen wle re pcb]
+ [m_a3 m_a2 m_a1 m_a0 m_wd15 m_wd14 m_wd13 m_wd12 m_wd11 m_wd10 m_wd9 m_wd8
+ m_wd7 m_wd6 m_wd5 m_wd4 m_wd3 m_wd2 m_wd1 m_wd0 m_wen m_wle m_re m_pcb] gate_input
.model gate_input adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
awrite [m_wen m_wle] m_write gate
aread [m_re m_pcb] m_read gate
aselect [m_write m_read] m_select gate_or
aarray [m_wd0 m_wd1 m_wd2 m_wd3 m_wd4 m_wd5 m_wd6 m_wd7
+ m_wd8 m_wd9 m_wd10 m_wd11 m_wd12 m_wd13 m_wd14 m_wd15]
+ [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15]
+ [m_a0 m_a1 m_a2 m_a3] m_write [m_select] array
* ic=2: every word unknown until written
.model array d_ram select_value=1 ic=2 read_delay=100p
xbit15 q15 m_read m_do15 m_sq1_15 m_sq0_15 standin_bit
xbit14 q14 m_read m_do14 m_sq1_14 m_sq0_14 standin_bit
xbit13 q13 m_read m_do13 m_sq1_13 m_sq0_13 standin_bit
xbit12 q12 m_read m_do12 m_sq1_12 m_sq0_12 standin_bit
xbit11 q11 m_read m_do11 m_sq1_11 m_sq0_11 standin_bit
xbit10 q10 m_read m_do10 m_sq1_10 m_sq0_10 standin_bit
xbit9 q9 m_read m_do9 m_sq1_9 m_sq0_9 standin_bit
xbit8 q8 m_read m_do8 m_sq1_8 m_sq0_8 standin_bit
xbit7 q7 m_read m_do7 m_sq1_7 m_sq0_7 standin_bit
xbit6 q6 m_read m_do6 m_sq1_6 m_sq0_6 standin_bit
xbit5 q5 m_read m_do5_latch m_sq1_5 m_sq0_5 standin_bit
xbit4 q4 m_read m_do4 m_sq1_4 m_sq0_4 standin_bit
xbit3 q3 m_read m_do3 m_sq1_3 m_sq0_3 standin_bit
xbit2 q2 m_read m_do2 m_sq1_2 m_sq0_2 standin_bit
xbit1 q1 m_read m_do1 m_sq1_1 m_sq0_1 standin_bit
xbit0 q0 m_read m_do0 m_sq1_0 m_sq0_0 standin_bit
.if (fault == 1)
astuck m_do5 stuck_low
.model stuck_low d_pulldown
.else
afollow m_do5_latch m_do5 follow
.model follow d_buffer rise_delay=1p fall_delay=1p
.endif
aout_do [m_do15 m_do14 m_do13 m_do12 m_do11 m_do10 m_do9 m_do8
+ m_do7 m_do6 m_do5 m_do4 m_do3 m_do2 m_do1 m_do0]
+ [do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0] to_vddl
aout_sq [m_sq1_15 m_sq1_14 m_sq1_13 m_sq1_12 m_sq1_11 m_sq1_10 m_sq1_9 m_sq1_8
+ m_sq1_7 m_sq1_6 m_sq1_5 m_sq1_4 m_sq1_3 m_sq1_2 m_sq1_1 m_sq1_0
+ m_sq0_15 m_sq0_14 m_sq0_13 m_sq0_12 m_sq0_11 m_sq0_10 m_sq0_9 m_sq0_8
+ m_sq0_7 m_sq0_6 m_sq0_5 m_sq0_4 m_sq0_3 m_sq0_2 m_sq0_1 m_sq0_0]
+ [sq1_15 sq1_14 sq1_13 sq1_12 sq1_11 sq1_10 sq1_9 sq1_8 sq1_7 sq1_6 sq1_5 sq1_4
+ sq1_3 sq1_2 sq1_1 sq1_0 sq0_15 sq0_14 sq0_13 sq0_12 sq0_11 sq0_10 sq0_9 sq0_8
+ sq0_7 sq0_6 sq0_5 sq0_4 sq0_3 sq0_2 sq0_1 sq0_0] to_vddm
.model to_vddm dac_bridge out_low=0 out_high={vddm} out_undef={vddm / 2} input_load=1f
+ t_rise=100p t_fall=100p
.ends

.subckt standin_bit q read do sq1 sq0
asq1 [q read] sq1 gate
asq0 [~q read] sq0 gate
alatch sq1 sq0 enable nil_set nil_reset do do_n latch
aenable enable pull_up
anil_set nil_set pull_down
anil_reset nil_reset pull_down
.model latch d_srlatch ic=0 sr_delay=10p enable_delay=10p set_delay=10p reset_delay=10p
+ rise_delay=1p fall_delay=1p
.ends

.options klu bypass=1 noinit
* 1 ns past tend, so that AT={tend} lies inside the run
.tran 1n {tend + 1n} 0 2.5n
.save v(error_count) v(v_done)
.meas tran errors_at_end FIND v(error_count) AT={tend}
.meas tran done_at_end FIND v(v_done) AT={tend}
.meas tran done_time WHEN v(v_done)=0.5 RISE=1

.control
set num_threads=1
if $?mode
  alterparam mode=$mode
end
if $?fault
  alterparam fault=$fault
end
if $?half
  alterparam half=$half
end
reset
run
rusage time
quit
.endc
.end
