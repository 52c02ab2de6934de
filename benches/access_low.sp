* access_low: read access in the low mode, whole array

.param vddm={vddm_lo} tmax=0.5n
.param su=3 wl=3 wh=1 ra=2 re=25 rl=2 pc=2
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
* alone the DO edges themselves move. A breakpoint every 250 ps holds the step under
* 100 ps, since ngspice restarts at a tenth of the spacing after each: the whole-array
* figure within 0.2% at tt and at ss_cold of a run at 62.5 ps with TMAX 0.125 ns, for about
* 50% more analysis (design notes, the access edge interpolated between time points). The
* breakpoints run for 20 ns from RE of reads 2 to 4: the slowest locked corner's last edge
* comes 13.7 ns after RE starts (ss_cold). The rest of the run keeps TMAX. Read 1 only sets
* DO and is not timed.
.param wb=250p wspan=20n
vwin2 win2 0 PULSE(0 1 {t_re2} {wb} {wb} {wb} {4*wb} {ceil(wspan/(4*wb))})
vwin3 win3 0 PULSE(0 1 {t_re3} {wb} {wb} {wb} {4*wb} {ceil(wspan/(4*wb))})
vwin4 win4 0 PULSE(0 1 {t_re4} {wb} {wb} {wb} {4*wb} {ceil(wspan/(4*wb))})
.end
