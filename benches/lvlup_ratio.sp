* lvlup_ratio: set and reset NMOS of the read-data latch against the latch PMOS they overcome

.param vddm={vddm_lo}

* SUPPLIES
vddl vddl 0 {vdd}
vsq sq 0 0

* LATCHES
* One latch for each side. Its node is held where the two devices meet halfway, VDDL/2,
* with the opposite node at 0 so that the PMOS on it is fully on. The sweep takes SQ to 0
* and then to VDDM on the same instance, so both points carry the same mismatch draw:
* with SQ at 0 the source takes the PMOS's current alone, with SQ at VDDM the PMOS's less
* the NMOS's, and the difference is the NMOS's.
xset sq 0 do1 vddl 0 rk_lvlup
xreset 0 sq do2 vddl 0 rk_lvlup
vset_n xset.latch_n 0 {vdd/2}
vset xset.latch 0 0
vreset xreset.latch 0 {vdd/2}
vreset_n xreset.latch_n 0 0

* FIND AT reads no value at a sweep's last point, so a third point at twice VDDM closes the
* interval; nothing is read there.
.dc vsq 0 {2*vddm} {vddm}

.meas dc set_off FIND i(vset_n) AT=0
.meas dc set_on FIND i(vset_n) AT={vddm}
.meas dc reset_off FIND i(vreset) AT=0
.meas dc reset_on FIND i(vreset) AT={vddm}
.meas dc set_ratio param='abs(set_on - set_off)/abs(set_off)'
.meas dc reset_ratio param='abs(reset_on - reset_off)/abs(reset_off)'
.meas dc ratio param='min(set_ratio, reset_ratio)'
.end
