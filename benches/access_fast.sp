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
* The measure interpolates the last DO crossing between time points, but at TMAX 0.5 ns
* alone the DO edges themselves come late (2.6% at tt on the column bench). A breakpoint
* every 100 ps holds the step under 40 ps, since ngspice restarts at a tenth of the spacing
* after each: the whole-array figure within 0.4% at tt and 0.8% at ss_cold, 0 C, of a run
* at 25 ps with TMAX 0.125 ns, for about 15% more analysis (design notes, the access edge
* interpolated between time points). The breakpoints run for 3 ns from RE of reads 2 to
* 4: the slowest locked corner's last edge comes 2.0 ns after RE starts (ss_cold). The
* rest of the run keeps TMAX. Read 1 only sets DO and is not timed.
.param wb=100p wspan=3n
vwin2 win2 0 PULSE(0 1 {t_re2} {wb} {wb} {wb} {4*wb} {ceil(wspan/(4*wb))})
vwin3 win3 0 PULSE(0 1 {t_re3} {wb} {wb} {wb} {4*wb} {ceil(wspan/(4*wb))})
vwin4 win4 0 PULSE(0 1 {t_re4} {wb} {wb} {wb} {4*wb} {ceil(wspan/(4*wb))})
.end
