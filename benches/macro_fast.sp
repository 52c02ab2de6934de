* macro_fast: the whole macro writes and reads the pattern in the fast mode

.param mode=0
.param vddm={vddm_hi}
* 32 writes of 3 cycles and 32 reads of 5
.param cycles=256
.include $ROOT/benches/inc/macro.spice
.end
