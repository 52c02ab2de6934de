* wm: write margin, both directions, WLW ramped slowly at the corner's low-mode VDDM

.param vddm={vddm_lo}
* A slow ramp reads close to the DC flip point; a fast one overstates it.
.param t_ramp=10u

* SUPPLIES AND ROW
vddm vddm 0 {vddm}
vwlw wlw 0 PWL(0 0 100n 0 {100n+t_ramp} {vddm})
vwlr wlr 0 0
vvg vg 0 {vddm}
vq q 0 {vddm}
vhigh high 0 {vddm}

* Cell w1 holds 0 and is written 1; cell w0 holds 1 and is written 0.
xw1 wlw wlr high 0 q q vg vddm 0 rk_cell
xw0 wlw wlr 0 high q q vg vddm 0 rk_cell
.ic v(xw1.t)=0 v(xw1.f)={vddm} v(xw0.t)={vddm} v(xw0.f)=0

.save v(wlw) v(xw1.t) v(xw0.t)
.tran 5n {200n+t_ramp} 0 10n

.meas tran flip1 FIND v(wlw) WHEN v(xw1.t)={vddm/2} RISE=1
.meas tran flip0 FIND v(wlw) WHEN v(xw0.t)={vddm/2} FALL=1
.meas tran wm_mv param='(vddm - max(flip1, flip0))*1000'
.end
