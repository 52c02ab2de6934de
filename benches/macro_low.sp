* macro_low: the whole macro writes and reads the pattern in the low mode

.param mode=1
.param vddm={vddm_lo}
* 32 writes of 7 cycles and 32 reads of 31
.param cycles=1216
.include $ROOT/benches/inc/macro.spice
.end
