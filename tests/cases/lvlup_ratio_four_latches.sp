* lvlup_ratio as it stood before X3: "NMOS plus PMOS" and "PMOS alone" from separate latches

.param vddm={vddm_lo}

* SUPPLIES
vddl vddl 0 {vdd}
vsq sq 0 {vddm}

* LATCHES
* Each latch node is held where the two devices meet halfway, VDDL/2, with the opposite
* node at 0 so that the PMOS on it is fully on. The current with SQ high less the
* current with SQ low is the NMOS's; the current with SQ low is the PMOS's.
xset_on sq 0 do1 vddl 0 rk_lvlup
xset_off 0 0 do2 vddl 0 rk_lvlup
xreset_on 0 sq do3 vddl 0 rk_lvlup
xreset_off 0 0 do4 vddl 0 rk_lvlup
vset_on_n xset_on.latch_n 0 {vdd/2}
vset_on xset_on.latch 0 0
vset_off_n xset_off.latch_n 0 {vdd/2}
vset_off xset_off.latch 0 0
vreset_on xreset_on.latch 0 {vdd/2}
vreset_on_n xreset_on.latch_n 0 0
vreset_off xreset_off.latch 0 {vdd/2}
vreset_off_n xreset_off.latch_n 0 0

vstep step 0 0
.dc vstep 0 1 1

.meas dc set_on FIND i(vset_on_n) AT=0
.meas dc set_off FIND i(vset_off_n) AT=0
.meas dc reset_on FIND i(vreset_on) AT=0
.meas dc reset_off FIND i(vreset_off) AT=0
.meas dc set_ratio param='abs(set_on - set_off)/abs(set_off)'
.meas dc reset_ratio param='abs(reset_on - reset_off)/abs(reset_off)'
.meas dc ratio param='min(set_ratio, reset_ratio)'
.end
