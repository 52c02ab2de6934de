* rk_mode_bench through d_cosim: clock, reset, VDDM's level, the controller's lines to
* and from the macro, and the error count. The including deck sets .params vdd
* high_fraction low_fraction sq_rail, names the library in .model bench, bridges SQ1 and
* SQ0 of every column (nets high_sq1_N, low_sq1_N, high_sq0_N, low_sq0_N) and connects
* in_*, do* and vddm.

* CLOCK, RESET, VDDM LEVEL
vclock_control clock_control 0 0
aclock clock_control clk clock_200
.model clock_200 d_osc cntl_array=[-1 1] freq_array=[200Meg 200Meg] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p

* rst_n rises 10 ps after the third rising clock edge
areset_pull one pull_up
.model pull_up d_pullup
areset1 one clk nil_set nil_reset reset1 reset1_n reset_stage
areset2 reset1 clk nil_set nil_reset reset2 reset2_n reset_stage
areset3 reset2 clk nil_set nil_reset rst_n rst_n_n reset_stage
anil_set nil_set pull_down
anil_reset nil_reset pull_down
.model pull_down d_pulldown
.model reset_stage d_dff ic=0 clk_delay=10p set_delay=10p reset_delay=10p
+ rise_delay=1p fall_delay=1p

* VDDM above 1.6 V, in the fast mode's range, in the bit rk_bench takes as mode
avddm_level [vddm] [vddm_fast] vddm_above_low
.model vddm_above_low adc_bridge in_low=1.6 in_high=1.6 rise_delay=1p fall_delay=1p

* BENCH
* in  = {clk, rst_n, vddm_fast, {DO, SQ1, SQ0} above 70% of the rail, the same above 30%}
* out = {A[3:0], WD[15:0], WEN, WLE, RE, PCB, errors[15:0], done}
abench [clk rst_n vddm_fast
+ high_do15 high_do14 high_do13 high_do12 high_do11 high_do10 high_do9 high_do8
+ high_do7 high_do6 high_do5 high_do4 high_do3 high_do2 high_do1 high_do0
+ high_sq1_15 high_sq1_14 high_sq1_13 high_sq1_12 high_sq1_11 high_sq1_10 high_sq1_9 high_sq1_8
+ high_sq1_7 high_sq1_6 high_sq1_5 high_sq1_4 high_sq1_3 high_sq1_2 high_sq1_1 high_sq1_0
+ high_sq0_15 high_sq0_14 high_sq0_13 high_sq0_12 high_sq0_11 high_sq0_10 high_sq0_9 high_sq0_8
+ high_sq0_7 high_sq0_6 high_sq0_5 high_sq0_4 high_sq0_3 high_sq0_2 high_sq0_1 high_sq0_0
+ low_do15 low_do14 low_do13 low_do12 low_do11 low_do10 low_do9 low_do8
+ low_do7 low_do6 low_do5 low_do4 low_do3 low_do2 low_do1 low_do0
+ low_sq1_15 low_sq1_14 low_sq1_13 low_sq1_12 low_sq1_11 low_sq1_10 low_sq1_9 low_sq1_8
+ low_sq1_7 low_sq1_6 low_sq1_5 low_sq1_4 low_sq1_3 low_sq1_2 low_sq1_1 low_sq1_0
+ low_sq0_15 low_sq0_14 low_sq0_13 low_sq0_12 low_sq0_11 low_sq0_10 low_sq0_9 low_sq0_8
+ low_sq0_7 low_sq0_6 low_sq0_5 low_sq0_4 low_sq0_3 low_sq0_2 low_sq0_1 low_sq0_0]
+ [ctrl_a3 ctrl_a2 ctrl_a1 ctrl_a0
+ ctrl_wd15 ctrl_wd14 ctrl_wd13 ctrl_wd12 ctrl_wd11 ctrl_wd10 ctrl_wd9 ctrl_wd8
+ ctrl_wd7 ctrl_wd6 ctrl_wd5 ctrl_wd4 ctrl_wd3 ctrl_wd2 ctrl_wd1 ctrl_wd0
+ ctrl_wen ctrl_wle ctrl_re ctrl_pcb
+ error15 error14 error13 error12 error11 error10 error9 error8
+ error7 error6 error5 error4 error3 error2 error1 error0 done] bench

* CONTROLLER OUTPUTS TO ANALOG
adrive [ctrl_a3 ctrl_a2 ctrl_a1 ctrl_a0
+ ctrl_wd15 ctrl_wd14 ctrl_wd13 ctrl_wd12 ctrl_wd11 ctrl_wd10 ctrl_wd9 ctrl_wd8
+ ctrl_wd7 ctrl_wd6 ctrl_wd5 ctrl_wd4 ctrl_wd3 ctrl_wd2 ctrl_wd1 ctrl_wd0
+ ctrl_wen ctrl_wle ctrl_re ctrl_pcb]
+ [in_a3 in_a2 in_a1 in_a0 in_wd15 in_wd14 in_wd13 in_wd12 in_wd11 in_wd10 in_wd9 in_wd8
+ in_wd7 in_wd6 in_wd5 in_wd4 in_wd3 in_wd2 in_wd1 in_wd0 in_wen in_wle in_re in_pcb] to_vddl
.model to_vddl dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f
+ t_rise=100p t_fall=100p

* MACRO LINES BACK TO THE BENCH
* Two bridges a line, each with one threshold: the two-state model sees a line
* between 30% and 70% of its rail as high = 0, low = 1
ahigh_do [do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0]
+ [high_do15 high_do14 high_do13 high_do12 high_do11 high_do10 high_do9 high_do8
+ high_do7 high_do6 high_do5 high_do4 high_do3 high_do2 high_do1 high_do0] above_high_vddl
alow_do [do15 do14 do13 do12 do11 do10 do9 do8 do7 do6 do5 do4 do3 do2 do1 do0]
+ [low_do15 low_do14 low_do13 low_do12 low_do11 low_do10 low_do9 low_do8
+ low_do7 low_do6 low_do5 low_do4 low_do3 low_do2 low_do1 low_do0] above_low_vddl
.model above_high_vddl adc_bridge in_low={high_fraction * vdd} in_high={high_fraction * vdd}
+ rise_delay=10p fall_delay=10p
.model above_low_vddl adc_bridge in_low={low_fraction * vdd} in_high={low_fraction * vdd}
+ rise_delay=10p fall_delay=10p
* SQ lines swing with VDDM, which moves in this bench, so their thresholds are fractions
* of the low mode's rail: at 1.8 V a high SQ line is still far above 70% of 1.0 V.
.model above_high_vddm adc_bridge in_low={high_fraction * sq_rail} in_high={high_fraction * sq_rail}
+ rise_delay=10p fall_delay=10p
.model above_low_vddm adc_bridge in_low={low_fraction * sq_rail} in_high={low_fraction * sq_rail}
+ rise_delay=10p fall_delay=10p

* RESULT
* errors and done through 1 V bridges, summed with their weights
aresult [error15 error14 error13 error12 error11 error10 error9 error8
+ error7 error6 error5 error4 error3 error2 error1 error0 done]
+ [v_error15 v_error14 v_error13 v_error12 v_error11 v_error10 v_error9 v_error8
+ v_error7 v_error6 v_error5 v_error4 v_error3 v_error2 v_error1 v_error0 v_done] to_weight
.model to_weight dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f
+ t_rise=100p t_fall=100p
berrors error_count 0 v=32768 * v(v_error15) + 16384 * v(v_error14) + 8192 * v(v_error13)
+ + 4096 * v(v_error12) + 2048 * v(v_error11) + 1024 * v(v_error10) + 512 * v(v_error9)
+ + 256 * v(v_error8) + 128 * v(v_error7) + 64 * v(v_error6) + 32 * v(v_error5)
+ + 16 * v(v_error4) + 8 * v(v_error3) + 4 * v(v_error2) + 2 * v(v_error1) + v(v_error0)

