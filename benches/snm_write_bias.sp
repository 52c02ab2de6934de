* snm_write_bias: hold butterfly of an unselected cell while its column writes, DT and then DF at VDDM

.param vddm={vddm_lo}
.param r_t=1m r_f=1t
.param dt_level=1 df_level=0

* SUPPLIES AND COLUMN-WRITE BIAS
* WLW and WLR low, VG at VDDM as in hold; the write line at VDDM turns off M12 (DT) or
* M11 (DF), leaving that side's inverter on M6 or M5 alone.
vddm vddm 0 {vddm}
vwlw wlw 0 0
vwlr wlr 0 0
vvg vg 0 {vddm}
vq q 0 {vddm}
vdt dt 0 {dt_level * vddm}
vdf df 0 {df_level * vddm}
xc wlw wlr dt df q q vg vddm 0 rk_cell

* FORCING
* One node is forced through 1 mOhm while the other sees 1 TOhm, then the two swap.
vsweep sweep 0 0
eforce force 0 sweep 0 {vddm}
rt force xc.t {r_t}
rf force xc.f {r_f}

.control
* DT at VDDM
dc vsweep 0 1 0.004
wrdata dt_high_force_t.txt v(xc.t) v(xc.f) v(dt) v(df)
alterparam r_t=1t
alterparam r_f=1m
reset
dc vsweep 0 1 0.004
wrdata dt_high_force_f.txt v(xc.t) v(xc.f) v(dt) v(df)

* DF at VDDM
* The same instance after a reset keeps its mismatch draw, so both polarities are
* one cell's.
alterparam dt_level=0
alterparam df_level=1
alterparam r_t=1m
alterparam r_f=1t
reset
dc vsweep 0 1 0.004
wrdata df_high_force_t.txt v(xc.t) v(xc.f) v(dt) v(df)
alterparam r_t=1t
alterparam r_f=1m
reset
dc vsweep 0 1 0.004
wrdata df_high_force_f.txt v(xc.t) v(xc.f) v(dt) v(df)
* time and memory for the run-cost table, which a .control run does not print itself
rusage
.endc
.end
