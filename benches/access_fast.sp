* access_fast: read access in the fast mode, whole array

.param vddm={vddm_hi} tmax=0.5n
.param su=1 wl=1 wh=1 ra=1 re=2 rl=1 pc=1
.include $ROOT/benches/inc/access.spice
.include $ROOT/benches/inc/access_reads.spice
.include $ROOT/benches/inc/rk_drive.spice
.include $ROOT/spice/rk_macro.spice
.include $ROOT/spice/rk_column.spice
.include $ROOT/spice/rk_slice.spice
.include $ROOT/spice/rk_quad.spice
.include $ROOT/spice/rk_rowdec.spice

* TIME POINTS OVER THE READ WINDOWS
* The figure integrates a step at the last DO edge, so it is placed only to within the time
* step there; at TMAX 0.5 ns alone that step was 0.5 ns, 7% of the figure at ss_cold. A
* breakpoint every 40 ps holds the step under 16 ps, since ngspice restarts at a tenth of
* the spacing after each: the figure within 8 ps, 0.7% of 1.1 ns. The breakpoints run for
* 3 ns from RE of reads 2 to 4: the slowest locked corner's last edge comes 2.0 ns after
* RE starts (ss_cold). A read slower than that is placed to within TMAX/2. The rest of the
* run keeps TMAX. Read 1 only sets DO and is not timed.
.param wb=40p wspan=3n
vwin2 win2 0 PULSE(0 1 {t_re2} {wb} {wb} {wb} {4*wb} {ceil(wspan/(4*wb))})
vwin3 win3 0 PULSE(0 1 {t_re3} {wb} {wb} {wb} {4*wb} {ceil(wspan/(4*wb))})
vwin4 win4 0 PULSE(0 1 {t_re4} {wb} {wb} {wb} {4*wb} {ceil(wspan/(4*wb))})
.end
