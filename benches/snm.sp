* snm: hold butterfly at the corner's low-mode VDDM, each storage node forced in turn

.param vddm={vddm_lo}
.param r_t=1m r_f=1t

* SUPPLIES AND HOLD BIAS
vddm vddm 0 {vddm}
vwlw wlw 0 0
vwlr wlr 0 0
vvg vg 0 {vddm}
vq q 0 {vddm}
vdt dt 0 0
vdf df 0 0
xc wlw wlr dt df q q vg vddm 0 rk_cell

* FORCING
* One node is forced through 1 mOhm while the other sees 1 TOhm, then the two swap.
vsweep sweep 0 0
eforce force 0 sweep 0 {vddm}
rt force xc.t {r_t}
rf force xc.f {r_f}

.control
dc vsweep 0 1 0.004
wrdata snm_force_t.txt v(xc.t) v(xc.f)
alterparam r_t=1t
alterparam r_f=1m
reset
dc vsweep 0 1 0.004
wrdata snm_force_f.txt v(xc.t) v(xc.f)
* time and memory for the run-cost table, which a .control run does not print itself
rusage
.endc
.end
