# Design notes

Failures met on the way, newest last: what failed, where, the cause and the fix.

## Bench: d_cosim vector wider than 32 bits
The first bench top had one 51-bit input vector. Its bit 50 (the clock) arrived on bit
18 in a 51-bit echo model. The d_cosim shim that `ngspice vlnggen` builds moves port
bits with a 32-bit shift, so bits 32 and up wrap onto bits 0 and up. The bench now
splits each direction into ports of 17 to 32 bits, declared in the order the deck wires
them, and the build script fails if Verilator lists them in another order (it puts
ports narrower than 17 bits first).

## Bench: unknown inputs never reach the two-state model
Verilator is two-state and the shim drops an unknown input, so a read rail or DO stuck
at mid-rail would have kept its last value in the checker. Every DO, SQ1 and SQ0 line
now enters twice, through one bridge at 70% of its rail and one at 30%, and the checker
counts high = 0 with low = 1 as an error.

## Bench: ngspice options and the second run
`ngspice -b -n vlnggen` passes Verilator's options only after `--`, and exits 0 when
Verilator fails, so the build script checks for the library itself. A deck with a
`.control` block that calls `run` runs its `.tran` a second time in batch mode unless
the block ends with `quit`.

## rk_sense: long-channel PMOS too slow at 0.95 V
A sense PMOS at L = 0.3 um, meant to lower the trip point, has a threshold above 1 V at
0 C on the corner with the slow PMOS, and SQ took 27 ns to rise at VDDM 0.95 V. The PMOS
is back at L = 0.15 um (W 1.26) against an NMOS of W 2.0. The trip point at 0.95 V now
spreads from 43% (0 C) to 58% (fs, 70 C) of VDDM, above the 35 to 50% aimed at but far
below the 90% that the droop limit leaves.

## rk_lvlup: reset too slow with a 1 um latch PMOS
Latch PMOS of L = 1.0 um made the set and reset NMOS win easily at VDDM 0.95 V with VDDL
1.98 V, but the reset took 1.55 ns at ss, 1.62 V, against 0.7 ns in the fast-mode
budget. The latch PMOS are now 0.42/0.35 um and the set and reset NMOS 3.2 um (two
fingers): the NMOS still carry 2.2 times the PMOS current at fs, 70 C (7 times at sf,
0 C), and the reset takes 0.66 ns at ss, 1.62 V.

## rk_pre: precharge too slow in the low mode at 1 um
Precharge PMOS of W = 1.0 um took 14 ns to refill 30 fF to 90% at 0.95 V with the slow
PMOS at 0 C, longer than the low mode's 10 ns precharge phase. They are 2.0 um now
(7.8 ns).

## Cell margins: one DC sweep for many cells
A DC sweep of WLW over several bistable cells in one deck gave wrong flip points: when
one cell flips, ngspice falls back to gmin stepping and the other cells lose their
state. The write-margin bench ramps WLW slowly in a transient instead, and the SNM bench
sweeps one cell.

## Kit corners: which device is fast
In the kit's model files the corner named sf has the fast NMOS and slow PMOS (NMOS vth0
27 mV lower, PMOS threshold 37 mV higher in magnitude), and fs the slow NMOS. Ratios of
NMOS against PMOS were therefore checked at both, and the write margin and SNM are
lowest at fs.

## rk_lvlup: set NMOS against the latch PMOS at fs, 0 C
The latch is sized so that its SQ-driven NMOS, with 0.95 V on its gate, carries twice
the current of the latch PMOS at VDDL 1.98 V. The locked corners run fs only at 70 C,
and fs has the kit's slowest NMOS with its fast PMOS, so the ratio was measured at fs,
0 C as well, with both devices' drains held at VDDL/2 (benches/lvlup_ratio.sp). With the
kit's combined models, which signoff and every bench here load, it is 3.00 at fs, 0 C
and 3.31 at fs, 70 C without mismatch, 7.48 at sf, 0 C, and 2.62 for the lowest of 30
samples at fs, 0 C (the one-latch bench of "Bench: the latch ratio from four latches",
schematic), so the sizes stay. This note first gave 2.64 and 2.33 at fs without mismatch;
the four-latch deck of the same tree (commit b043ef8, `--samples 0`, fs_hot, VDDL 1.98 V,
VDDM 0.95 V) gives 3.31 too, so those two figures came from no run of this circuit that
can be found, and are replaced (review X4). Two hazards were seen on the way. The kit's older library
(libs.tech/ngspice/sky130.lib.spice, section fs) gives only 1.27 for the same devices at
fs, 0 C. In both model sets a finger of 2.52 um or wider falls in a bin where the NMOS at
0.95 V carries less than a tenth of the current of a 2.2 um finger, so the set NMOS must not
be widened past 2.5 um a finger. The rows lvlup_ratio and lvlup_ratio_fs_cold now hold
the 2x at every corner.

## rk_rowdec: WLR late at 0.95 V
In the first cut WLR reached 90% 10.06 ns after RE at ss, 0 C, VDDM 0.95 V, past the
10 ns row-driver budget: the read NOR's series PMOS (4 um) raised read_select slowly.
The read NOR's PMOS are 8 um now, the read_bar inverter 8/16 and the line driver's PMOS
6 um (7.26 ns).

## rk_rowdec: WLW fall slow behind a small inverter
WLW fell in 6.2 ns at 0.95 V once a small inverter drove the widened write-enable
fan-out. WLE now goes through its own two-stage buffer, rk_row_buffer.

## rk_rowdec: WLR too close behind VG
With line-driver PMOS of 3 um WLR rose 0.176 ns after VG at tt, near the 0.2 ns that
keeps the two moving together. At 6 um the gap is 0.101 ns.

## Bench: .if in a deck breaks the kit's parameters
The whole-macro deck chose the mode bit with `.if (mode == 1)`. Under signoff ngspice
then stopped with undefined kit parameters (crdlp1 and the like). The mode bit now comes
from a level source through an adc_bridge.

## Bench: 512 .ic lines made the operating point slow
The standby and energy benches first started the array from an .ic line for each
storage node. The operating point then took 194 s against 4 s without them, and a read
of 50 ns took 330 s in all. The cells now start from the operating point (the energy
bench writes its word before reading it); only the droop bench, with two columns, keeps
.ic lines.

## Bench: a negative droop
The first droop bench measured the fall below VDDM, which came out at -1.7% at tt: the
precharge turning off lifts the rail about 19 mV above VDDM. signoff fails a figure
that meets its limit only by being negative, so the droop is now the larger of the fall
below VDDM and the fall from the rail's level when the window opens.

## Bench: an access measure that voided the run
The first access measure took each DO bit's crossing with TRIG/TARG. A bit that never
moves made the measure fail and voided the run, which a planted fault must not do. The
access time now comes from the integral of a signal that is 1 once every bit has
crossed, so a bit that never moves gives the whole window as the figure.

## Simulation: Gear integration
method=gear removed the ringing that trapezoidal integration shows on DO after a read,
but made the fast access bench four times slower (284 s against 70 s) and moved its
figure by 7%. The benches keep the default trapezoidal method. The ringing goes on for
several periods in a circuit with no inductance, so we take it as numerical.

## Simulation: where a whole-macro run spends its time
A whole-macro run is the controller through d_cosim around 28,986 equations: each kit
FET brings three body nodes (rbodymod=1) and two source and drain nodes (nrd, nrs), and
the deck is 888,019 lines. At tt in the fast mode (trapezoidal rule, trtol cut to 1 by
the XSPICE devices, before the row decoder had wire loads) it took 1,094.6 s of analysis
for 14,090 time points, of which 3,483 were rejected, with 4.0 Newton iterations a point.
Device evaluation took 763 s (70%), factoring 137 s, solving 27 s and the truncation
error 44 s. The points sit in the first nanosecond after each clock edge of an active
cycle (40 to 65 a 5 ns cycle), while a quiet cycle takes two: the clock events do not
force steps, and after each dac_bridge edge the step starts again near 1 ps. So the
cost is the number of points that the DO, SQ and bit-line edges need, times the device
evaluations of every point.

Each setting below was run at tt against the same deck with the old settings, and
judged as the comparison asks: every read's DO and SQ values at its sample point equal,
each DO edge within 2% of that read's access time, and no more overshoot on DO.

| mode | settings | analysis | points | values | DO edges, mean and worst shift | DO past its rail |
|---|---|---|---|---|---|---|
| fast | trap, trtol 1 (as run) | 1,094.6 s | 10,409 accepted | | | 17 mV |
| fast | trap, xtrtol 7 | 544 s | | not kept | up to 136 ps, 11% | 157 mV |
| fast | trap, xtrtol 3 | 663 s | | not kept | up to 4.0% | 155 mV |
| fast | trap, xtrtol 2 | 818 s | | not kept | up to 2.9% | 132 mV |
| fast | trap, xtrtol 7, xmu 0.4 | 502 s | | not kept | up to 7.3% | 87 mV |
| fast | gear, xtrtol 7 | 703 s | | not kept | -18 ps, 37 ps (4.1%) | 29 mV |
| fast | gear, trtol 1 | 1,377 s | | not kept | -5 ps, 1.27% | |
| low | trap, trtol 1 (as run) | 1,340.5 s | 16,189 (12,322 accepted) | | | 98.5 mV |
| low | gear, xtrtol 7 | 940.9 s | 10,743 (8,542 accepted) | equal | -272 ps, 680 ps (12.0%) | 17.8 mV |

The fast-mode runs were made on the circuit before the row decoder's wire loads, and
their folders, with the values at the sample points, were lost with the machine that ran
them; the figures above are from the record of each run. The low-mode pair ran on
commit a993bf0's circuit. Gear integration removes the
ringing on DO that the trapezoidal rule shows (98.5 mV over VDDL in the low mode, the
0.1 V of the datasheet's read transient), but only at trtol 1, where it is slower than
the trapezoidal rule. Every setting cheap enough to matter moves the DO edges by 4 to
12% of the access time, because with a looser truncation-error bound the solver steps
over the read-data edges. The whole-macro decks therefore keep their settings, and
signoff's [spice] options, which reach every bench, are unchanged, so the access and
model figures do not move. CI stays above its 30 minutes (signoff/pending, ci-time).

## Bench: cells metastable after the operating point at 1.8 V
Without .ic lines, the operating point at VDDM 1.8 V leaves some cells with T and F at
about 0.82 V. The first datasheet transient showed such a cell settling when DT rose,
before its word line did, which is no write at all. Every bench that reads a word
writes it first, so no figure rested on such a cell; the transient bench now starts
the cell it shows from .ic. At 1.0 V the two cells read back from the operating point
had settled to T low, and the standby figure (10.4 nA) leaves no room for the crowbar
current of a metastable cell.

## rk_cell: write margin 221 mV at fs_hot
The lowest of 30 mismatch samples at fs_hot (slow NMOS, fast PMOS, 70 C, VDDM 0.95 V)
was 221 mV against the specification's 200 mV, too little room for a 256-cell array.
The write discharge NMOS (M7 to M10, two in series on each side) fought a fast supply
PMOS with minimum widths. They are 0.84 um now, twice minimum: the lowest sample is
320 mV at fs_hot, 379 mV at ss_cold, and hold SNM is unchanged (212 mV at fs_hot), since
the discharge stacks are off in hold. A longer cut PMOS (M5, M6 at L = 0.3 um) alone
gave 274 mV at fs_hot but left ss_cold at 235 mV, so it was not kept. Runs:
`signoff sim signoff/rawbit.toml wm --corner C` and `snm`, schematic, 30 samples.

## rk_slice layout: first DRC run
The first drawing of the slice gave 224 errors in Magic's full rules, of four kinds.
A lone metal1 pad on the first track of a channel, made 0.32 um tall for its minimum
area, came 0.11 um from the rail, so the first track now sits 0.30 um below the rail's
edge. The tap contacts under the rails lacked 0.08 um of local interconnect beyond the
contact (li.5), now drawn. A via1 at the end of a 0.26 um track had no metal1 overlap in
either direction, so each via1 now gets its own 0.26 um by 0.32 um metal1 pad. The gate
pads joining the two fingers of the level-up latch's set and reset nmos left a poly
notch (poly.2), now closed by a bridge as tall as the pads. After these, Magic and the
kit's KLayout deck report no error, and LVS matches 96 devices and 23 ports.

## rk_slice: access time after extraction
With the extracted slice in the array, read access at ss_cold, 0 C, fast mode is
2.01 ns (1.48 ns on the schematic) and 18.0 ns in the low mode (17.7 ns). The drawn
cell is 10.0 um by 7.28 um, larger than the 7.0 um by 5.0 um that the wire estimates
assumed: the slice's QT carries 6.7 fF of wiring against the 3.2 fF estimate, and each
row line 2.1 to 3.1 fF a cell against 1.1 fF. The estimates of rows 4 to 15 in
rk_column are now scaled from the extraction: 3.0 fF a cell on WLW, 2.2 fF on WLR and
2.9 fF on VG, and about 0.11 fF/um on each column wire.
Runs: `signoff sim signoff/rawbit.toml access_fast --corner ss_cold --at temp=0` and
`access_low --corner ss_cold`, extracted slice.

## Bench: every cell unresolved at the energy bench's operating point
At VDDM 1.8 V, tt, the operating point left all 256 cells with |T - F| under half of
VDDM. The energy bench resolved them only through its own write phase, when WEN rose 20
ns in, and into states that the data on DT and DF did not set (on the schematic every
unwritten cell held 0). No cell was still unresolved when the window opened, so the
figure carried no crowbar current, but it rested on that write phase. VDDM now ramps
from 0 to 1.8 V in 100 ns with WEN and the data up, and the energy and standby benches
print unresolved_cells, the cells with |T - F| under half of VDDM as the window opens,
held to zero by two rows. The energy moved from 3.95 to 4.01 pJ with the schematic slice
and from 5.21 to 5.31 pJ with the drawn one. A ramp with every data bit at 0, which
leaves the unwritten cells holding 0 as before, gave 3.99 pJ on the schematic: about
0.04 pJ comes with the start from a ramp and 0.03 pJ with the state of the 240 unwritten
cells. We have not traced which nodes carry it. Runs: `signoff sim signoff/rawbit.toml
energy --corner tt`, schematic and extracted slice.

## Bench: the write drivers do not set a cell's power-up state
DT and DF held apart through the VDDM ramp were meant to give one inverter of every cell
the stronger supply through M11 or M12. With WLW low, M5 and M6 already supply both
inverters, so SF and ST differed by under 1 mV in row 4 of columns 0 and 1 while those
cells decided (45 to 60 ns into the 100 ns ramp at tt). With the schematic slice every
cell took its column's data. With the drawn slice rows 4 to 15 powered up holding 1 and
rows 0 to 2 holding 0, in every column and whatever the data. A 10 ns ramp, with the
first address change 10 ns after it, left states that changed from row to row, and at
1.0 V the same start gave other states with TMAX 20 ns than with 2 ns. The ramp
therefore resolves every cell but does not choose its state, and unresolved_cells is
what holds the benches to resolved cells.

## Bench: standby from a VDDM ramp still settling
Started from a 500 ns VDDM ramp to 1.0 V, the standby bench's idle current was still
falling 3 us later: 14.6 nA over 1.5 to 2 us and 13.5 nA over 2 to 3 us, against 10.5 nA
from the operating point. The standby bench keeps its start from the operating point,
which at 1.0 V leaves all 256 cells resolved, and its unresolved_cells row holds that.

## rk_row_*: row drivers drawn as one wide finger
The row leaves had devices up to 24 um wide as one finger, with junction areas and a
finger width that no drawn row has. Every device wider than 2 um is now split into
fingers of at most 2 um (the VG pull-down 12 of 2 um, the read fan-out 8 and 4, the line
drivers' PMOS 3), with the same total width. In the kit's models the fingered devices
differ in more than junction area. The VG pull-down carries 1.53 mA at 61 mV at tt (1.59
mA as one finger), a 16 um PMOS leaks 281 pA at 1.0 V against 161 pA as one finger, and
standby rose from 10.45 to 13.84 nA. With the drawn slice, read access at ss_cold, 0 C
went from 2.13 to 2.01 ns in the fast mode and from 19.8 to 18.0 ns in the low mode, and
the read energy from 5.31 to 5.25 pJ; with the schematic slice the fast access went from
1.50 to 1.55 ns. The VG driver fault, now one finger of 0.42 um, still gives 6.59 ns
against the 5 ns limit. Runs: `signoff sim signoff/rawbit.toml access_fast --corner
ss_cold --at temp=0`, `access_low --corner ss_cold`, `standby --corner tt` and `energy
--corner tt`.

## Bench: VDDM level bit inverted in the mode-change bench
The first mode-change bench took an adc_bridge on VDDM at 1.6 V as "VDDM low", but the
bridge gives 1 above its threshold. Against the behavioural stand-in of the macro the
checker then counted every read as made at the other mode's VDDM (512 errors) and the
order of mode and VDDM as broken. The bit is now vddm_fast (VDDM in the fast range) and
rk_mode_bench inverts it. The stand-in (tests/cases/mode_loopback.sp) then gives 0 errors,
16 with VDDM lowered before the mode is set, 272 with VDDM never raised, and 32 with one
DO bit stuck low.

## Column: low-mode access spread under mismatch at ss_cold
With VDDM 0.95 V and VDDL 1.98 V at ss_cold, the column bench's 30 mismatch samples
read in 15.7 to 52.5 ns (mean 25.6, sigma 8.8), against 18.8 ns without mismatch; at
sf_cold they spread only from 11.8 to 15.1 ns. Every sample meets the 100 ns limit and
reads correctly. The slowest sample (16, reading 0) spends 21.4 ns discharging QT to
half of VDDM (6.5 ns without mismatch), 20.3 ns more until SQ0 trips, and 5.9 ns in the
level-up latch, so the spread comes from the cell's minimum read stack at low overdrive
and the low sense trip point, not from the latch. A log-normal fit of the 30 samples
reaches 100 ns near 4.5 sigma, which the model's failure estimate must confirm or
refute; a wider read stack or a higher sense trip point would narrow it. Runs: `signoff
sim signoff/rawbit.toml column_low --corner ss_cold --at vdd=1.98 --at vddm_lo=0.95`,
extracted slice, and sample 16 rerun with its deck and more saved nodes.

## Benches: a coarse TMAX moved the low-mode access figure
To shorten CI, the low-mode access and column decks were run with TMAX 2.5 ns. The read
access comes from the integral of a step (all DO bits settled) over the window, and
with 2.5 ns steps that integral moved by about a step: read_access_low at ss_cold went
from 18.9 ns to 17.9 ns and the skew row from 18.8 ns to 19.0 ns between two runs of
the same circuit. Both decks are back at their earlier TMAX (0.5 ns for the whole
array, 1 ns for the column); CI stays within its time because the column rows run in
the slice's configuration beside the main one.

## Model: low-mode read yield at ss_cold and 0.95 V
The model bench fits, at each corner, the spread of ln(I) of the read stack from 20
mismatch samples a supply, and counts a bit as failing to read when its stack current
cannot take the bit line from VDDM to the sense trip in the low-mode read window (125 ns
less the row, sense and latch delays). At ss_cold and VDDM 0.95 V this gives about
3.6e-4 a bit, so an array yield near 0.91, and 0.965 V as the lowest VDDM for a yield of
0.999. At fs_hot it is 1.2e-6 a bit (array yield 0.9997 at 0.95 V), and at tt, ff_hot
and sf_cold below 1e-27 a bit at the low-mode supply. The cause is the minimum read stack near its threshold: sigma of ln(I) is about
0.75 at ss_cold 0.95 V, against a nominal current some 13 times what the window needs.
This is a model estimate, from a Gaussian tail at about 3.4 sigma of 20 samples, with
the sense trip taken at its nominal value; no transistor run has failed there. A wider
read stack or a higher sense trip point would move it, as the column mismatch note above
says. Runs: `signoff sim signoff/rawbit.toml model --corner ss_cold` (failure figures
recomputed from its model.json with the log-normal read tails).

## Model: a Gaussian on the read current gave a false read-failure tail
The first fit took the read stack's current as Gaussian, with the mean and sigma of its
20 mismatch samples. At ss_cold and VDDM 0.95 V the samples' sigma is about half the
mean, so the Gaussian put 4% of its weight below the 0.16 uA that the low-mode window
needs, and even some below zero current: log10 of the bit's read failure came out at
-1.4, an array yield near zero. A threshold mismatch moves a near-threshold current by a
factor, not by a sum, so the model now takes both read tails (the selected stack too
slow, the opposite stacks' leakage too strong) on ln(I). The same samples then give
about 3.6e-4 a bit at ss_cold 0.95 V (the note above) and below 1e-13 at tt. Test:
tests/test_model.py works both tails from the fitted laws and shows a Gaussian on I
failing more often.

## Benches: read-data edges resolved by one or two time points
Comparing the one-column bench with the whole array at tt, we found that the solver
crosses the sense and read-data edges in steps as long as the deck's TMAX: in the
low-mode column run (TMAX 1 ns) there were two time points in the 2 ns over which SQ and
DO switch, so DO's crossing, and with it the access figure, came from a straight line
between points about 1 ns apart. The same decks rerun with TMAX 50 ps (copies of the
signoff runs, extracted slice in the schematic array, after the row decoder's wire
loads) gave:

| bench, TMAX | t_access at its TMAX | at 50 ps | analysis time, its TMAX and 50 ps |
|---|---|---|---|
| access_fast, 0.5 ns | 1.330 ns | 1.241 ns | 87 s, 212 s |
| access_low, 0.5 ns | 5.780 ns | 5.570 ns | 136 s, 840 s |
| column_fast, 0.5 ns | 1.359 ns | 1.269 ns | 31 s, 89 s |
| column_low, 1 ns | 5.474 ns | 5.723 ns | 39 s, 360 s |

Single reads moved more: before the row decoder had wire loads, the column bench's low-mode
read of row 3 gave 4.57 ns at 1 ns and 5.57 ns at 50 ps. So a figure at the decks'
TMAX can be off by several percent at tt, and a change in the circuit below that size
cannot be seen in it. The decks keep their TMAX for now. A finer TMAX costs 2.4 to 9 times
the analysis time; time points forced only over each read window would cost less.

## Model: the one-column bench as its transistor reference
The model bench compares its access with its own whole-array reads, two runs of 4.1 GB a
corner. The column bench (1.7 GB a run) was tried as a cheaper reference, with the same
reads of a drawn and a quad row. At tt and TMAX 50 ps its slowest read is 2.3% later than
the whole array's in the fast mode (1.269 against 1.241 ns) and 2.7% in the low mode
(5.723 against 5.570 ns); the read of row 3 alone, the same row in both, differs by 2.0%
and 3.9%. At ss_cold, at the decks' TMAX, the column bench gave 2.29 ns against 1.97 ns
fast and 19.76 ns against 18.89 ns low. The model bench keeps its whole-array reads.

## Model: agreement after the reads of the drawn rows
When the access benches began reading words 0 and 3, in the drawn rows, besides 5 and
10, and the row decoder got its wire loads, the model's fast-mode error at tt rose from
8.1% to 14.0% against the 15% that its locked row allows. The transistor reference, the
slowest of the model bench's whole-array reads, moved from 1.297 to 1.394 ns, while the
model, whose row and sense terms are fitted to block runs that the reads do not change,
moved from 1.192 to 1.200 ns; at ss_cold the reference moved from 1.803 to 1.981 ns and
the model stayed at 1.94 ns, so the error there fell from 7.6% to 2.3%. The row is met,
but with 1 point to spare; we have not traced which of the two changes, the drawn rows or
the decoder's wire loads, moved the reference more. The model is rewritten in the terms
of its circuit after the read path's redesign, and the agreement is its row there. Runs:
the clean-clone CI runs of commit 7d40c4a (2026-12-23) and e3bda79 (2026-12-24),
model bench, extracted slice in a schematic array.

## rk_cell: the low-mode read tail on the minimum read stack
At ss_cold and at fs, 0 C, with VDDM 0.95 V, the read stacks M13 to M16 (0.42/0.15 um)
ran near threshold, and the column's 30 mismatch samples at ss_cold read in 18.2 to
52.7 ns (mean 29.7; ln(t) sigma 0.28, a log-normal fit reaching 100 ns at 4.5 sigma).
The four are 0.84 um now, one finger each: the cell's nmos row already holds the 0.84 um
write nmos, so the row keeps its height and the slice its 10.0 um width, where two
0.42 um fingers would need about 0.44 um more row for each device. The kit's threshold
mismatch goes as (0.245/W + 0.965)/sqrt(W L), so it falls to 0.57 of the minimum's at
0.84 um, and the same narrow-width factor shrinks the corner's own threshold shift. The
same 30 samples now read in 12.8 to 15.5 ns (mean 14.4; ln(t) sigma 0.046), with no
read error. Without mismatch, column benches with the extracted slice, before and after:

| bench | conditions | 0.42 um | 0.84 um |
|---|---|---|---|
| column_low | ss_cold, VDDM 0.95, VDDL 1.98 | 19.04 ns | 13.81 ns |
| column_low | fs at 0 C, VDDM 0.95, VDDL 1.98 | 17.33 ns | 8.14 ns |
| column_low | sf_cold, VDDM 0.95, VDDL 1.98 | 12.18 ns | 12.35 ns |
| column_low | tt | 5.47 ns | 4.63 ns |
| column_fast | tt | 1.36 ns | 1.17 ns |
| column_fast | ss_cold | 2.29 ns | 1.81 ns |
| column_fast | ff_hot, VDDM 1.98, VDDL 1.62 | 1.08 ns | 1.04 ns |

Rerun at a tenth of the decks' TMAX: 19.50 to 13.91 ns (low, ss_cold), 2.09 to 1.81 ns
(fast, ss_cold), 12.96 to 13.08 ns (low, sf_cold, where the slow sense PMOS and the latch
set the time). slice_rw reads without error at tt and ss_cold. Write margin (lowest of 30)
moved from 319.5 to 318.5 mV at fs_hot and 379.0 to 376.0 mV at ss_cold; hold SNM
(212.5 and 327.5 mV) and hold SNM under the write bias (212.4 and 327.5 mV) did not move.
The read rail is heavier: 27.0 to 32.0 fF at tt, 1.8 V (+18.5%), a plain cell's share
0.32 to 0.62 fF, measured by a slow ramp of the rail (scratch deck, bypass off), so the
column benches' other 15 columns, each with 12 absent cells on its rails, carry 34 fF a
rail instead of 31 (benches/inc/rk_loadcol.spice). Runs:
`signoff sim signoff/slice.toml column_low --corner ss_cold --samples 0 --at vdd=1.98
--at vddm_lo=0.95` and the others as in the table, wm, snm and snm_write_bias at fs_hot
and ss_cold, 30 samples; run folders runs/cell/before_* (commit a8a8c7c), runs/cell/after_*
(wm, snm, snm_write_bias, slice_rw) and runs/cell/final_* (column benches with the 34 fF
rails), read stacks and precharge as below.

## rk_pre: precharge past its phase at sf_cold with the heavier rail
With the 0.84 um stacks and the 2.0 um precharge pmos kept, the discharged rail took
10.1 to 10.3 ns from PCB falling to 99% of VDDM at sf_cold, 0.95 V (9.1 ns before),
past the 10 ns low-mode phase, and stood at 98.4% of VDDM as the next read opened;
ss_cold took 7.8 ns (7.0 before). Cause: the 18.5% heavier rail on the slow PMOS. Fix:
each precharge pmos is two fingers with their shared drain on the rail, which keeps the
rail's junction at 0.435 um2 against 0.58 um2 for one 2.0 um finger. Tried on netlists
edited in a scratch copy of the sf_cold deck: 2 x 1.26 um 8.2 ns, 2 x 1.5 um 7.4 ns,
2 x 2.0 um 6.4 ns. 2 x 1.5 um is drawn: 7.2 to 7.4 ns at sf_cold, 5.8 ns at ss_cold
(10 ns phases), 0.54 ns in the fast mode at ss_cold (5 ns phase), the rail within 0.1%
of VDDM as each next read opens. The band is 0.5 um shorter (6.98 um), its tallest
device now 1.5 um. The precharge gate (6 um) reaches 90% of VDDM 0.36 ns after PCB rises
at ss_cold, 1.62 V (0.32 ns before) and 2.5 ns at sf_cold, 0.95 V (2.0 ns), inside the
5 and 10 ns before RE, so M3 and M4 stay. The sense is unchanged: its DC trip (rk_sense
alone) is 42% of VDDM at sf_cold to 59% at fs_hot in the low mode, 41 to 50% in the fast
mode; the rail that stays high droops at most 1.72% in the column bench (ss_cold,
0.95 V; 1.33% before), 1.66% at ff_hot, 1.05 V (1.62%), far above the trip. Runs: the
column_low and column_fast runs above with measures added in scratch copies; run folders
runs/cell/scratch/pm_*.

## Read energy of the wider read path (estimate)
The whole-array energy bench was not run. From the column's netlists at tt, 1.8 V (slow
ramps, bypass off): the read rail 27.0 to 32.0 fF, so 16 x C_BL x 1.8^2 goes from 1.40
to 1.66 pJ (+0.26 pJ); WLR 2.68 to 3.27 fF and VG 4.36 to 5.77 fF a cell (+0.03 and
+0.07 pJ for a row of 16); the precharge chain 53.0 to 60.3 fJ a PCB cycle and column
(+0.12 pJ, within about 2 fJ between time steps). In all about +0.48 pJ, so the 5.10 to
5.25 pJ measured before would become about 5.6 to 5.7 pJ against 6 pJ. Run folders
runs/cell/scratch/c_before_tt and c_after_tt.

## Bench: bypass=1 and integrated source currents
Scratch decks that ramp a rail over 200 ns and integrate its source's current gave, under
the project's options (klu bypass=1), currents that jumped by up to 50 nA between time
points about a 6 nA mean, and capacitances that moved by 30% when the time step went
from 0.2 ns to 50 ps. With bypass=0 the two steps agree within 0.1%. The energy and
standby benches integrate i(vddm) under bypass=1; how much this moves them was not
checked.

## Bench: cell tails, the deck's own seed ignored
The cell-tail decks include signoff's header, which sets `.option seed`, and first set
their own seed after it. ngspice keeps the first `.option seed` of a deck and warns of
the others ("Multiple 'option seed=val|random' found!"): one minimum NMOS drew the same
threshold offset at seeds 5 and 6, so every deck of a run would have held the same
cells. The deck's seed now comes before the header's include. Each run checks it: the
same device at another seed must draw another offset, and its offset at the largest
scale over that at the smallest must equal the scales' ratio (scale_check, 1.0000 in
every run). Runs: single-device decks at fs_hot, schematic.

## Bench: cell tails, butterflies by DC sweep
A DC sweep of the forcing source took 39 Newton iterations a point with 10 cells (45,021
for 1,146 points, 7.7 s) and 16 with one; without ngbehavior=hs, 2.7. Under hs ngspice
solves a full operating point at every step of a DC sweep. The butterflies are now
transients: the forcing node ramps from 0 to VDDM, 3 to 4 iterations a point. A ramp of
2 us lagged the DC lobes by 8 to 22 mV, 20 us by 1 to 2 mV, 200 us by 0.3 mV at most;
the bench ramps over 1 ms in 80 steps. Runs: 10-cell hold decks at fs_hot, scale 1,
schematic.

## Bench: cell tails, vanished lobes that read microvolts
With a cell failing when its smaller lobe is at or below zero, hold at fs_hot showed no
failure up to scale 10 (0 of 80), while 45 of those 80 cells had lost a lobe: where the
two curves meet at a rail's corner they differ by up to 2 uV of solver tolerance, a
lobe of microvolts. The smallest lobe that remained was 11 mV, so a lobe under 1 mV now
counts as vanished. At scale 16 a cell with both pull-downs off held both nodes high
whatever the other did; its curves meet only at the corner and rawbit.snm stopped on
"the two curves do not overlap". Well-formed curves of that shape now give a cell with
no lobe, a failure. Runs: hold decks of 80 and 100 cells at fs_hot, schematic.

## Bench: cell tails, a write node below ground
The write bench first failed a run whose node left the rails by more than 0.3 V, as a
check on the data. In the long sweep at sf_cold, scale 9, one cell's T swung from 1.0 V
to -0.395 V about 60 ns after the start, before any WLW ramp, and eight others went 0.1
to 0.18 V outside the rails at the start and at the DT and WLW edges; ngspice reported
no error. Such excursions are physical at these scales, so the check now allows a volt
beyond either rail, which the kit's junctions keep a node far inside. Run: `signoff sim
signoff/slice.toml write_tail_full --corner sf_cold --at vddm_lo=0.95`, schematic.

## Bench: cell tails from few scales
The margins spread less than one device's threshold: at scale 1, fs_hot, the write
margin was 347 mV with a 16 mV standard deviation (80 cells) and hold SNM 266 mV with
27 mV, so failures need scales of 4 to 20. The scaled-sigma fit of three parameters
scatters widely over a narrow range of scales: on the same counts of 200 cells at each
of scales 5 to 10 (hold, tt and sf_cold), fits to four of the six scales gave 9 to 16
sigma at tt and 1.7 to 22 at sf_cold, and three of the 30 fits no probability at all. On binomial
counts drawn from tails c Q(r/s) near the measured ones, 200 cells a scale, scales 5 to
8 put 5 to 95% of the fits between 3 and 19 sigma and one run in four below 5, scales
4, 6, 10, 16 between 7 and 12.5 with one in 300 below 5. The bench keeps scales 4, 6,
10, 16 for hold (200 cells each) and 6, 9, 13, 20 for write (150 cells each, a write
deck costing a third more a cell). Two samples at each corner gave:

| corner | write sigma | hold sigma | hold, column-write bias |
|---|---|---|---|
| tt | 15.46, 15.39 | 13.40, 11.65 | 13.36, 12.10 |
| ss_cold | 13.21, 16.01 | 12.47, 9.91 | 12.61, 10.27 |
| ff_hot | 21.82, 14.53 | 14.29, 11.30 | 13.88, 12.22 |
| sf_cold | 13.03, 14.46 | 11.66, 10.34 | 10.98, 10.29 |
| fs_hot | 19.86, 21.90 | 9.79, 8.60 | 10.00, 8.35 |

The two samples of one corner differ by up to 7 sigma (write, ff_hot) and 2.6 (hold,
ss_cold): a CI run tells the tail to within a few sigma, not better. The long sweep,
five times the cells and one smaller scale, gave lower figures where it ran: write at
sf_cold 10.18 sigma (25, 44, 140, 312 and 500 failures of 750 at scales 5, 6, 9, 13,
20) against 13.03 and 14.46 in CI, hold at fs_hot 8.31 and under the column-write bias
8.37 (6, 43, 185, 436 and 691 of 1,000 at scales 3, 4, 6, 10, 16) against 8.60 to 10.00.
The smaller scale pulls the extrapolation down, so the CI figures may stand high by a
few sigma. Runs: `signoff sim signoff/slice.toml write_tail` and `hold_tail`, every
corner, VDDM 0.95 V, samples 1 and 2; `write_tail_full` at sf_cold and `hold_tail_full`
at fs_hot, seed 1000; schematic cell, 2026-12-24. The long sweeps at every corner
followed (Failure tails: the long sweeps at every corner, below).

## Bench: a deck's own seed after signoff's header drew nothing new
ngspice keeps the first `.option seed` it reads and only warns of the others ("Multiple
'option seed=val|random' found!"). Two one-device decks that set seeds 7 and 8 after
signoff's header (which sets its own) both drew the header seed's threshold shift,
-40.0 mV (ss corner's +62.2 mV included); with the seed line before the header they
drew +132.6 and +44.7 mV. The read-tail decks put their seed first and the scale
(`.param mismatch_factor`) after the header; each run checks that a second seed draws
another offset and that the offset scales with mismatch_factor (ratio 1.0000 at every
corner run).

## Bench: write drivers at the scaled spread
In the first read-tail runs (ss_cold, low mode, scale 3) 17 of 32 cells were not
written 0 before the second read, 16 of them in one row: that row's rk_wdrv, with
0.42 um devices at VDDM 0.95 V, had failed at three times the kit's spread. The write
only sets the cells up for the read of the other stack, and its drivers serve a whole
column or row, so the bench's write driver and WLW driver now keep the kit's nominal
devices: each sits in a wrapper subcircuit with mismatch_factor=0, which ngspice passes
down to the kit devices inside (their threshold shift read 0 in a deck at scale 3 while
the cells' read devices read -149 to +462 mV). The cells' own write stacks keep their
draws, and the bench prints how many cells were left unwritten (two at most below the
largest scale of each table, up to 8 of 96 at the largest).

## Read tail: low-mode read failures from single read-stack devices
rawbit.readtail (rows of 16 cells on the real row read path, precharge, sense and
level-up latch per bit, both stacks read, 512 bits a run at four scaled spreads) gives
for one bit, two samples each: low mode, VDDM 0.95 V, 2.1 and 3.0 sigma at ss_cold, 1.9
and 2.4 at fs 0 C, 3.5 and 5.3 at tt, 5.7 and 7.5 at sf_cold; fast mode, VDDM 1.62 V,
9.2 and 12.6 at ss_cold, 9.5 and 11.6 at fs 0 C. Nearly every failing bit has DO missing
at the end of the 125 ns window, not merely late. In a tt deck at scale 3 the five failing
bits of a row each had one read-stack device (M13 to M16, 0.42/0.15 um) shifted by +316 to
+462 mV, and no reading bit had one beyond +181 mV: about 5.3 of the device's own sigma
(57 mV), four such devices a bit. The model bench puts tt below 1e-13 a bit; this bench's
transistors fail at about 1e-7 there. Between samples and scale tables the CI figure moves
by up to 1.8 sigma (512 bits, the fit's extrapolation from 5 to 10% failing down to scale
1). The long sweep, `make tails` (2,048 bits a corner, base seed 1, commit 1c56e94), gives
2.55 sigma at ss_cold, 2.00 at fs 0 C, 4.23 at tt and 6.49 at sf_cold in the low mode,
10.5 at ss_cold and 9.7 at fs 0 C in the fast mode, 13 to 15 CPU-minutes a run. Runs: `signoff sim signoff/slice.toml
read_tail_low --corner C --at temp=T --samples 2 -j 1`, schematic leaves, extracted slice
(bit-line load) and kit buffers.

## Read tail: the 0.84 um stacks, measured
With M13 to M16 at 0.84 um and the precharge at two 1.5 um fingers (commit 129b5a3),
the scale table of the read tail (chosen on the minimum stacks) showed no failing bit up
to a scale of 2.7 at ss_cold and fs at 0 C, so no fit could be made. From those runs
(at a scale of 3.4 to 4, up to 7 of 96 bits failed, the slowest arrivals 69 to 109 ns) the
table was chosen again: lowest scales 3.6 to 5, where some 2 to 5% of bits fail. The read
tails of one bit, two samples of 512 bits each (single runs of commit b55ee8e, schematic
leaves with the extracted slice's bit line; their run folders have since been removed):

| mode, corner | 0.42 um stacks | 0.84 um stacks |
|---|---|---|
| low, ss_cold | 2.1, 3.0 | 11.1, 14.3 |
| low, fs at 0 C | 1.9, 2.4 | 7.4, 12.3 |
| low, tt | 3.5, 5.3 | 14.2, 16.1 |
| low, sf_cold | 5.7, 7.5 | 9.0, 9.9 |

Above a scale of about 4 most failing bits are cells that were not written 0 before the
second read, or that lost their 1 (the cell's own write and hold tails at 0.95 V, 8 to 15
sigma in the write and hold tail benches), which the bench counts as failed bits. So where
the read path sits farther out than the cell, the figure is the bit's tail in this bench,
a lower bound on the read path's own. The read rows moved from the slice configuration
to the main one, where their 1.1 GB runs fill the four slots once the whole-array runs end.

## Read energy of the wider read path (measured)
The whole-array energy bench at tt on commit 641d73a gave 5.57 pJ against the estimate of
5.6 to 5.7 pJ (5.10 pJ before); with the same deck and
bypass off (signoff's [spice] options without bypass=1, a scratch copy of the
configuration) 5.64 pJ on commit 129b5a3 (both run folders since removed). The
bypass option moves the figure by 1.3%, inside the 6 pJ limit either way; the CI keeps
bypass=1.

## Bench: the RE buffer at the scaled spread
With the fast mode's scales raised for the 0.84 um stacks (8.5 to 17), one ss_cold run
stopped with "RE never rose in read 1": at scale 17 the kit buffer that drives RE held
its output at 1.42 V against a 1.62 V rail and 0 V input. Its draw is not the read path's
tail: the buffer stands for the controller's drive of RE and PCB, which every bit
shares. Fix: the RE and PCB buffers sit in a wrapper with mismatch_factor=0, as the
write drivers already did; the row's read NORs, VG and WLR drivers keep their draws.
The run folders of both, before and after, have since been removed.

## Failure tails: the long sweeps at every corner
`make tails` on the tree of commit f8e6702 (16 runs, five at a time, 51 minutes of wall
time beside the crossings and the mode change; doc/tails.md) ran every sweep without a
failed run, with every figure as on the same sources under commit 7b4d1f7 (six at a
time, about 37 minutes; Record: commits lost at a machine shutdown).
Equivalent sigma, long sweep against the lower of the clean-clone CI's two samples of
the same commit:

| tail | tt | ss_cold | ff_hot | sf_cold | fs_hot | fs at 0 C |
|---|---|---|---|---|---|---|
| read, low mode | 16.80 / 14.15 | 12.03 / 11.11 | - | 10.71 / 9.02 | - | 11.11 / 7.40 |
| read, fast mode | - | 21.37 / 11.88 | - | - | - | 19.44 / 12.51 |
| write | 15.86 / 15.32 | 16.48 / 12.88 | 14.36 / 14.53 | 10.26 / 13.23 | 17.81 / 19.99 | - |
| hold | 12.48 / 11.32 | 10.13 / 10.00 | 12.78 / 11.43 | 11.20 / 10.34 | 8.32 / 8.60 | - |
| hold, column-write bias | 12.78 / 11.71 | 10.18 / 10.32 | 12.85 / 12.32 | 11.03 / 10.24 | 8.39 / 8.35 | - |

Every tail holds 5 sigma. In the long sweeps the lowest is the hold tail at fs_hot, 8.3
sigma (8.35 to 8.60 in CI), where 6 of 1,000 cells already fail at scale 3, the sweep's
lowest; in CI the lowest is one read sample at fs, 0 C. The read tail at fs, 0 C,
whose CI sample 2 gave 7.40, reads 11.11 over 2,048 bits, and the write tail at sf_cold
reads lower in the long sweep (10.26) than in CI (13.23 and 14.55): the long
sweep adds a smaller scale, which pulls the fit down. In the fast mode, at the
lowest scale of its table, 8.5 (ss_cold), 55 of 768 bits failed, 2 slow, 15 wrong
and 38 with no data in the window, while 8 cells had lost their 1 and 6 were not
written 0, so part of the count is the cell's own hold and write at that spread.
Runs: build/tails of a clone of commit f8e6702, schematic leaves (read: extracted
slice's bit line and kit buffers), seeds fixed by the rows.

## Model: read access as C V / I terms, first cut
Read access is now t_row + t_on + C_BL (VDDM - V_trip) / I_read + t_sense + t_lvlup in
rawbit/model.py, each term C V / I of a named driver, C from the netlist's loads and I
fitted at the corner as k (V - V_T)^a to that block's delays (rawbit/modelbench.py).
t_on is the charge that the read stack loses while WLR ramps, k_on t_edge (1/2 - F),
with t_edge from the measured WLR and VG edges and F the stack's mean share of its full
current over the ramp, measured in the static deck. The block decks also run at VDDM
1.3 V, which no fit sees. Runs: `signoff sim signoff/slice.toml model_fit` at tt and
ss_cold on model-terms (extracted slice). Against the chain of its own blocks the model
is within -1.3 to +2.6% at tt and -2.2 to +3.9% at ss_cold at the fitted supplies, and
+2.5% and +4.5% at 1.3 V. The failures met on the way are below.

## Model: the level-up latch without the slice's wires
The first latch deck drove the xschem rk_sense and rk_lvlup, and C_LATCH was the gate
oxide on LATCH_N (4.4 fF). At tt, VDDM 1.8 V, the deck's latch took 0.30 ns against the
read path's 0.46 ns in the extracted slice. Cause: the drawn slice carries about 3.8 fF
of extracted wire on LATCH_N (to VSS, VDDL, LATCH, SQ0 and DO), as much again as the
gates. Fix: the latch deck reads the configuration's own rk_slice, and C_LATCH and C_SQ
add the slice's extracted wire on their nets (8.1 and 6.4 fF).

## Model: the latch deck's linear bit line
The slice's latch deck first took its bit line down as a linear ramp, at the mean rate of
the read path's bit line. At ss_cold, VDDM 0.95 V, its latch took 1.6 ns against the
read path's 2.17 ns. Cause: the trip there is 0.22 V, where the read stack is in its
linear region and the bit line slows, so the sense output rises slowly and the set NMOS
(threshold near 0.8 V at ss_cold) turns on late; a ramp reaches the trip too fast.
Fix: a plain cell with a VG driver reads each slice onto the rest of the bit line, as in
the read path; the deck then gives 2.13 ns.

## Model: one law for both directions of the latch
The first latch law was a net current, set NMOS against latch PMOS, fitted to the slower
of the two directions. The slower direction is the reset, and it gets faster at the
higher VDDL (tt, 0.95 V: 0.74 ns at 1.62 V, 0.64 ns at 1.98 V), while the set gets
slower (0.39, 0.40 ns): the fit drove the PMOS's share to zero. Cause: after the fight
on LATCH, the reset waits for the latch PMOS alone to charge LATCH_N. Fix: the deck
keeps both directions; reset less set gives the PMOS's current C VDDL / 2 / (t_reset -
t_set) at each point, a line in VDDL, and the set's law is fitted with k_fight, the
share of that current that the set direction sees. A full fight (k_fight 1) then missed
the set at ss_cold, 0.95 V, by 22%: the set is 7% slower at VDDL 1.98 than at 1.62 V,
where C VDDL / 2 grows by 22%, so the set direction gains from VDDL (the DO inverter's
PMOS) more than the fight costs it. k_fight came out -0.2 at tt and -0.1 at ss_cold.

## Model: one current law for the row path
On the CI's block points (38dbf00), one law k (V - V_T)^a for RE to the later of WLR and
VG missed the row delay by up to 9.8% at sf_cold, with errors of both signs. Cause: the
row path is two drivers, the read NOR behind the fanout and the WLR driver behind the
row inverter, with their own thresholds, and RE's edge comes from a buffer on VDDL.
Fix: the chain measures RSEL, and t_row is t_select (t_RE, then C_SEL, the VG driver's
and row inverter's gates) plus t_driver (C_WLR, 16 cells' WLR gates and the row wire).
Without t_RE, t_select missed the 1.3 V check by 13.3% at ss_cold; with it, 4.9%. t_RE
is one fitted constant a corner (0.155 ns at tt, 0.178 ns at ss_cold), not yet measured
on its own.

## Model: the turn-on from the read current's threshold
The first t_on took the stack's threshold and exponent from the fitted I_read law
(0.80 V and 1.58 at ss_cold), a ramp giving t_edge (1/2 - (1 - V_T / VDDM) / (a + 1)).
It followed the chain's turn-on at 0.95 to 1.1 V (k_on 1.12) but gave 0.181 against
0.105 ns at the 1.3 V check and 0.085 against 0.053 ns at 1.62 V. The static deck now
measures F, the stack's share of its current over a WLR ramp with the bit line at VDDM
(F = b (1 - v_on / VDDM); tt: b 0.45, v_on 0.66 V; ss_cold: 0.44, 0.70 V). This did not
remove the excess (0.177 against 0.105 ns at 1.3 V, ss_cold) and k_on rose to 1.31:
the cause is not the stack's law but the edge, which is not a ramp (a slow start behind
the row inverter and a slow tail), so 10 to 90% over 0.8 overstates it at the higher
supplies. Open; t_on is 2 to 7% of the access.

## Model: the chain's edges at TMAX 0.5 ns
The CI's block points show latch delays that jump between supplies (ff_hot: 0.719,
0.720, 0.447 ns at 0.95, 1.02, 1.1 V): at TMAX 0.5 ns the sense and DO edges are crossed
in one or two steps, as in the access benches (above). Fix: the chain and latch decks
run at TMAX 50 ps. The chain, run to a fixed 150 ns, then took 260 s at ss_cold and the
bench ran past its 6 minutes; it now ends 10 ns after 8 times the slowest point's static
bit-line time (44 ns at ss_cold): the bench took 213 s at ss_cold and 130 s at tt, at
3.1 GB (2.6 GB before: the seventh supply and the latch deck). With the VG driver fault
(vg_driver_minimum_model) that stop came to 833 ns at ss_cold, some 17,000 steps at
50 ps, and the run was stopped by hand; TMAX is now a thousandth of the run when that is
longer than 50 ps (833 ps there), and the fault's bench took 178 s at ss_cold and gave
a predicted fast access of 8.30 ns against the row's 5 ns (7.69 ns from the former
model; a copy of model-terms with the fault's patch, not the fault check itself).

## Model: agreement with the whole array, first cut
Model: `signoff sim signoff/slice.toml model_fit` on model-terms (5bb2968 and after, the
same decks), extracted slice, one corner at a time. Transistors: the whole-array reads
of the model bench in the clean-clone CI of 38dbf00 (its model/*/model.json), and for
the skew rows the access bench's skew rows in the same run (spec/values.csv). Signed
errors, in percent of the transistors' figure; the last column is the model against its
own chain of blocks at VDDM 1.3 V, which no fit saw.

| corner | mode | VDDM / VDDL | model | transistors | error | at 1.3 V |
|---|---|---|---|---|---|---|
| tt | fast | 1.8 / 1.8 | 1.116 ns | 1.158 ns | -3.6% | +2.5% |
| tt | low | 1.0 / 1.8 | 4.512 ns | 4.924 ns | -8.4% | +2.5% |
| ss_cold | fast | 1.62 / 1.62 | 1.794 ns | 1.631 ns | +10.0% | +4.5% |
| ss_cold | low | 0.95 / 1.62 | 13.27 ns | 13.43 ns | -1.2% | +4.5% |
| ff_hot | fast | 1.98 / 1.98 | 0.814 ns | 0.800 ns | +1.8% | +2.9% |
| ff_hot | low | 1.05 / 1.98 | 2.290 ns | 2.532 ns | -9.6% | +2.9% |
| fs_hot | fast | 1.62 / 1.62 | 1.377 ns | 1.293 ns | +6.4% | +2.0% |
| fs_hot | low | 0.95 / 1.62 | 5.605 ns | 5.855 ns | -4.3% | +2.0% |
| sf_cold | fast | 1.62 / 1.62 | 1.597 ns | 1.595 ns | +0.1% | +4.2% |
| sf_cold | low | 0.95 / 1.62 | 12.38 ns | 12.11 ns | +2.2% | +4.2% |
| ss_cold, skew | low | 0.95 / 1.98 | 12.97 ns | 13.16 ns | -1.5% | |
| sf_cold, skew | low | 0.95 / 1.98 | 12.20 ns | 12.41 ns | -1.7% | |
| ff_hot, skew | fast | 1.98 / 1.62 | 0.954 ns | 1.033 ns | -7.6% | |
| fs_hot, skew | fast | 1.98 / 1.62 | 1.143 ns | 1.167 ns | -2.1% | |

All are within the locked 15%; six of the ten are within the 5% aimed at, against three
before (the former model: 1.2 to 9.7% fast, 7.6 to 14.9% low, every low-mode error
negative). The low mode's errors now have both signs, but tt and ff_hot, both at VDDM
not among the fitted points, are 8 to 10% low, and ss_cold fast 10% high. The model is
within 4.5% of its own chain at every fitted VDDM and at 1.3 V, so the gap is between
the block decks and the whole array (ss_cold, 1.62 V: chain 1.726 ns, array 1.631 ns;
tt, 1.02 V: chain 4.15 ns, while the array reads 4.92 ns at 1.0 V). The array's slowest
read is word 5, a quad row, at every corner but ff_hot, so the drawn rows do not
explain it; the chain now carries read_bar's 20 fF, and its RE buffer, DO load, wire
estimates and temperature are the array's. One candidate is the array decks' TMAX of
0.5 ns, which read 3.6% (low) and 6.7% (fast) slow against 50 ps in an earlier run
(Benches: read-data edges resolved by one or two time points); this is not checked on
the present circuit, which needs whole-array runs. Open.

## Model bench: device sizes in lower case
The first `signoff sim signoff/rawbit.toml model` at tt on model-terms stopped after its
block decks: "model: device XM1: no W or L". Cause: the load estimate read gate sizes
with a pattern for W= and L=, which the unit test's netlist used, while signoff's
schematic netlists write l= and w=, as xschem does. Fix: sizes are read in either case
(rawbit/modelbench.py, gate_ff), with a test on a netlist in lower case.

## Model: agreement with the resolved whole array
Runs: `signoff sim signoff/rawbit.toml model --corner C` on model-terms (75d2c4c with
the size parser of Model bench: device sizes in lower case), one tree copy a corner,
extracted slice. The transistor figures are the bench's own whole-array reads, now timed
by the interpolated measure with breakpoints over each read window (Benches: the access
edge interpolated between time points). Signed errors in percent of the transistors'
figure; the last column is the model against its own chain at VDDM 1.3 V, which no fit
sees.

| corner | mode | VDDM / VDDL | model | transistors | error | at 1.3 V |
|---|---|---|---|---|---|---|
| tt | fast | 1.8 / 1.8 | 1.116 ns | 1.114 ns | +0.2% | +2.5% |
| tt | low | 1.0 / 1.8 | 4.512 ns | 4.633 ns | -2.6% | +2.5% |
| ss_cold | fast | 1.62 / 1.62 | 1.794 ns | 1.734 ns | +3.5% | +4.5% |
| ss_cold | low | 0.95 / 1.62 | 13.27 ns | 13.39 ns | -0.9% | +4.5% |
| ff_hot | fast | 1.98 / 1.98 | 0.814 ns | 0.816 ns | -0.3% | +2.9% |
| ff_hot | low | 1.05 / 1.98 | 2.290 ns | 2.329 ns | -1.7% | +2.9% |
| fs_hot | fast | 1.62 / 1.62 | 1.377 ns | 1.360 ns | +1.3% | +2.0% |
| fs_hot | low | 0.95 / 1.62 | 5.605 ns | 5.815 ns | -3.6% | +2.0% |
| sf_cold | fast | 1.62 / 1.62 | 1.597 ns | 1.547 ns | +3.2% | +4.2% |
| sf_cold | low | 0.95 / 1.62 | 12.38 ns | 12.47 ns | -0.7% | +4.2% |

All ten are within 5% (largest +3.5%, ss_cold fast), and the model is within 4.5% of its
chain at 1.3 V at every corner. The model's figures are those of the first cut; what
moved is the reference: the whole array at TMAX 0.5 ns read 3.7% (tt fast) to 8.3% (tt
low) slow, which was most of the gap that the first cut left open. Both signs remain in
each mode. The skew rows' supply pairs are not among the model bench's reads, so they
are not in this table.

## Yield: corners that the tail runs do not share
The first yield from the measured tails (`make yield`, doc/yield.md from doc/tails.md of
f8e6702) gives the array's yield at three corners only: tt, ss_cold and sf_cold at
low-mode VDDM 0.95 V. Cause: `make tails` reads at fs with 0 C (the kit's slowest NMOS)
but writes and holds at fs_hot, and holds at ff_hot where it does not read; and the fast
mode has a read tail at 1.62 V but no write or hold tail there. A bit needs all four
tails at one corner, temperature and VDDM, so those rows give only the measured sum as a
floor (fs_hot's hold, 4.3e-17 a cell, is the largest figure of the record and has no read
beside it). Fix, for the low mode: `make tails-fill` (75d2c4c, TAIL_JOBS=3, recorded in
doc/tails-fill.md) ran the four missing low-mode tails, the read at ff_hot and fs_hot
(70 C) and the write and both holds at fs with 0 C, and `make yield` reads both records,
refusing a tail that both hold. The low mode at VDDM 0.95 V now has a yield at all six
conditions; the worst is fs_hot at 70 C, 1 - 1.7e-14, set by the idle hold (8.32
sigma), and fs at 0 C is 1 - 3.6e-15, set by the hold under the column-write bias (8.51
sigma). The read scales at ff and fs at 70 C were taken from the nearest measured
corners with no first runs: fs at 70 C counted 0 of 768 at its lowest scale, 3.6, and
8 of 512 at 4.5, so the fit rests on its three upper scales there. Open: the fast mode
has no write or hold tail at its VDDM, so it has no yield; those runs need scales of
their own at 1.62 V and wait for the tail benches' VDDM steps.

## Datasheet: the CI's model files hold the former model's laws
`make datasheet RUN=/work/rk-ci/build/signoff` on model-terms (45f8b33) stopped at
rawbit/spec/model/ff_hot/model.json: unknown law 't0+k*(V-vt)^a'. Cause: the model bench
of the CI of 38dbf00 wrote the former model's laws, which the C V / I model does not
read. Fix: the generator refuses such a file with its reason; the datasheet is written
again from a CI run of this branch's model bench (or MODEL= a folder of its model.json).

## Bench: the latch ratio from four latches
benches/lvlup_ratio.sp took "NMOS plus PMOS" and "PMOS alone" from separate rk_lvlup
instances. Without mismatch the instances are equal and the figure was each latch's ratio,
but in the 30-sample rows every instance has its own draw, so the figure was
(I_N,a + I_P,a - I_P,b) / I_P,b, no latch's ratio (review X3). The bench now has one latch
a side and sweeps SQ from 0 to VDDM on it in one .dc, so both points carry the same draw;
the sweep has a third point at 2 VDDM because ngspice's FIND AT reads nothing at a sweep's
last point. tests/test_lvlup_ratio.py runs the bench on a stand-in latch whose NMOS and
PMOS scale with one per-instance draw, so each latch's ratio is exactly 3 (set) and 2.5
(reset) whatever the draw; the bench returns them within 1e-4 at three seeds, and the old
four-latch deck (tests/cases/lvlup_ratio_four_latches.sp) misses them by more than 1%. On
the way: ngspice draws agauss again at each use of a .param inside a subcircuit, so the
stand-in takes its draw once, as a node voltage. Figures, schematic latch, VDDL 1.98 V,
VDDM 0.95 V (`signoff sim signoff/rawbit.toml lvlup_ratio`, and `--samples 0` with the
rows' supplies for the nominal):

| corner | nominal | lowest of 30 | greatest of 30 |
|---|---|---|---|
| tt | 4.90 | 4.31 | 5.45 |
| ss_cold | 4.03 | 3.48 | 4.56 |
| ff_hot | 5.58 | 4.99 | 6.11 |
| sf_cold | 7.48 | 6.50 | 8.33 |
| fs_hot | 3.31 | 2.94 | 3.67 |
| fs, 0 C | 3.00 | 2.62 | 3.39 |

The rows hold the 2x with 0.62 to spare at fs, 0 C. The same tree's four-latch deck gives
3.31 at fs_hot without mismatch as well, so without mismatch both decks agree; the earlier
2.33 and 2.64 of "rk_lvlup: set NMOS against the latch PMOS at fs, 0 C" were replaced there,
and the schematic's notes beside the set and reset NMOS now give 3.0x at fs, 0 C.

## Bench: a read stalled at mid-rail counted as correct
The access decks (benches/inc/access_reads.spice) judged each DO bit's value at VDDL/2,
so a DO that stops between the rails, as in a latch fight, read as correct with a small
access figure (review X7); the column bench already judged at 0.3 and 0.7 of VDDL. A bit
now reads 1 only above 0.7 VDDL and 0 only below 0.3 VDDL, so a bit between is wrong in
both words, and read_errors counts it. The access time is still taken where DO crosses
VDDL/2, but a read's figure counts only if its whole word is past 0.3 and 0.7 VDDL when
the window closes (and had not crossed VDDL/2 when it opened); otherwise it is the whole window, a
failing figure. rawbit/readtail.py judge_read likewise times the crossing at VDDL/2 and
calls a read wrong unless DO is past 0.7 (or below 0.3) VDDL at the window's end, and the
column bench (benches/inc/column_reads.spice), which already judged DO at 0.3 and 0.7,
now also voids a read's access figure to the whole window when its DO value is wrong.
Tests:
tests/test_read_measures.py (a bit stalled at 0.55 and 0.45 VDDL in read 3 gives one
error and the whole window; 0.75 reads, 0.25 does not; a column DO stalled at 0.55 or
0.45 VDDL in any of reads 2 to 5 likewise) and tests/test_readtail.py (DO
stalled at 0.55 or 0.45 VDDL is wrong or missing); the stalled cases fail on the old decks
and the old judge_read. At tt every figure is as before, since no read stalls:

| bench, condition | t_access_ns before | after | read_errors before, after |
|---|---|---|---|
| access_fast, tt 70 C | 1.15592 | 1.15592 | 0, 0 |
| access_fast, tt 0 C | | 1.12355 | , 0 |
| access_fast, tt, VDDL 1.62 V, VDDM 1.98 V | | 1.26487 | , 0 |
| access_low, tt | 4.92359 | 4.92359 | 0, 0 |
| access_low, tt, VDDL 1.98 V, VDDM 0.95 V | | 6.26477 | , 0 |
| access_low, tt 0 C, VDDL 1.98 V, VDDM 0.95 V | | 7.83620 | , 0 |
| column_fast, tt | 1.166 (datasheet, CI of 38dbf00) | 1.1661 | 0, 0 |

The before figures are runs of the same commit's decks; the access time is worked out as
before, so it changes only where a read fails.

## Tests: fixtures that could not fail
The mismatch fixture of tests/test_modelbench.py wrote the same read currents at every
sweep point, so a parser that read the first point (T at 0, the stacks swapped) still
passed; the negative tests of tests/test_read_measures.py passed whenever the deck failed
for any reason (review X5). The fixture's currents now move along the sweep, with the
known figures only at its last point (T at VDDM) and neither them nor the stacks swapped
at its first, and the test asserts the last point; a parse_mismatch patched to read the
first point, either way round, fails it. Each negative test now asserts its own error:
the floating DO4's "check node do4", the failed fourth RE crossing (t_re_mid4) with reads
2 and 3 still measured, and "no such vector as v(xcol.xslice.sq1)" and "...sq0" with DO
still measured.

## Simulation: the waves bench on gear
The datasheet's read transient (doc/read_tt.png) came from the waves bench on the
trapezoidal rule, which rings DO after each edge (review X2). Rerun at tt on this tree, DO4
(the bit plotted) went up to 168 mV past VDDL and 51 mV below 0 V after its edges, 105 s of
analysis. Gear at the default trtol of 7 left 31 mV after the rising edges (108 s); gear
at trtol 1 settles DO4 onto its new rail within 3.3 mV (191 s of analysis, 210 s elapsed,
4.14 GB), and the bench now runs with `.options method=gear trtol=1`. What remains past a
rail is a kick before each DO edge: the latch node's fast edge couples through the output
inverter's gate-drain capacitance before the inverter switches, 45 mV below 0 V and 16 mV
above VDDL over all 16 bits in the whole run. It is the circuit's, not the integrator's:
one schematic latch with a buf_1 and 5 fF on DO gives -20 mV at 20 ps steps and -51 mV
(+24 mV) at 0.5 ps steps, under both gear and the trapezoidal rule. So the review's bound of
10 mV past a rail holds after every edge but not for the kick before it, which a finer step
only deepens. The bench prints the whole run's do_over_mv and do_under_mv, kicks included.
Gear also moves the read's timing: the waves bench's own access figure is 1.111 ns on gear
against 1.158 ns on the trapezoidal rule (4%); the bench times nothing.

## Benches: access figures resolved in time
The access benches time each read by integrating a step that rises when the last DO bit
crosses VDDL/2, so a figure is placed only to within the time step at that crossing: the
trapezoid puts the edge at the middle of the interval that holds it. With TMAX 0.5 ns and
trtol 7 that interval was TMAX itself (100 ps at TMAX 0.1 ns, 25 ps at 25 ps; the
truncation-error control never shortened it), so figures were off by up to a quarter
nanosecond either way (review X1). Reruns of the signoff decks of commit b043ef8
(extracted slice in the schematic array), each against a run at four times finer
resolution, ngspice on one thread:

| bench, corner | TMAX 0.5 ns (as in CI) | breakpoints chosen | 4x finer |
|---|---|---|---|
| access_fast, tt 70 C | 1.1559 (+4.8%), 87 s | 1.0978 (-0.5%), 141 s | 1.1035, 573 s |
| access_fast, ss_cold 0 C | 1.6311 (-6.8%), 88 s | 1.7442 (-0.4%), 187 s | 1.7504, 550 s |
| access_low, tt | 4.9236 (+5.9%), 158 s | 4.6514 (+0.03%), 307 s | 4.6502, 476 s |
| access_low, ss_cold | 13.4304 (-1.1%), 138 s | 13.3963 (-1.35%), 377 s | 13.5791, 759 s |

Figures in ns, error against the last column, then analysis time. Each timed read gets a
PULSE source with a pulse count, a breakpoint every 40 ps (fast) or 100 ps (low) from RE's
start over 3 ns (fast) or 20 ns (low); the rest of the run keeps TMAX 0.5 ns. After each
breakpoint ngspice restarts at a tenth of the spacing, so a spacing b costs about 4.7
points and keeps steps under 0.4 b. The 4x-finer runs had 10 and 25 ps (fast also TMAX
0.125 ns outside). Tried at fast tt and not kept: 50 ps breakpoints, 1.0916 ns (-1.1%);
trtol 1, what the whole-macro runs get from their XSPICE devices, 1.1209 ns (+1.6%) at
1.7 times the time; TMAX 0.1 ns, 1.0505 ns (-4.8%); TMAX 25 ps, 1.1011 ns (-0.2%) at 5.6
times. At ss_cold in the low mode the figure does not settle: 13.396, 13.443 and 13.579 ns
at 100, 50 and 25 ps, with the interpolated DO crossings moving as much, so the edges
themselves move, not only their timing; that case is open (a 12.5 ps run, about 30
minutes, or a gear reference at a fine step, is next).

Cost: about +46 s a fast run and +124 s a low run; with the model bench's two whole-array
reads a corner, which copy these decks, about 40 CPU-minutes and 10 minutes of CI's wall
time (some 87 minutes on a clean clone here, and past 100 on the slower machine that took
98 minutes for an earlier clean-clone CI). The breakpoints are therefore not yet in the access
decks: they go in with the model's rewrite, whose agreement they move (tt low 4.92 to
4.65 ns, ss_cold fast 1.63 to 1.74 ns) and whose own block decks run at TMAX 50 ps, in one
step that pays for them. The access rows' figures in the README and datasheet are still at
TMAX 0.5 ns, within 7% of the resolved figures and far inside the 5 and 100 ns limits.

The column benches keep their TMAX (0.5 ns fast, 1 ns low) in any case: their 152 runs
would cost about their 90 CPU-minutes again. At their slowest samples in the clean-clone
CI of 38dbf00 a rerun at TMAX/4 read 15.38 against 15.54 ns (column_low, ss_cold, sample
25, +1.1%), 1.18 against 1.28 ns (column_fast, fs_hot, sample 14, +8.5%) and 1.02 against
1.07 ns (ff_hot, sample 22, +4.7%); the rows' reasons say so. The root cause is the
measure: timing the last crossing by integrating a step limits it to half a time step
whatever the setting; a WHEN measure on each bit, which interpolates between points, was
not tried, and belongs to the same step as the breakpoints. Run
folders /work/runs/resolution/var, base_* and conf_*.

## Benches: the access edge interpolated between time points
The section above traced part of the access error to the measure: the integral of a step
at the last DO crossing places that crossing only to within the time step around it. The
access and column decks now time each read with a WHEN measure on a lead signal, the least
distance by which any DO bit is past VDDL/2 towards the word (one bit in the column), which
interpolates the crossing between time points; a gate and a force source give every window
a rise, so a read that never completes is still timed at the window's end and judged by
its word. A known-answer test puts 1 ns DO ramps with no breakpoint on them between time
points at TMAX 0.5 ns: the new measure reads each edge within 1 ps, the former one read
all four 123 ps late (tests/test_read_measures.py, the column edge test, run on both).

Measured on the column bench (extracted slice in a schematic column, no mismatch), ngspice
on one thread, run folders /work/runs/res2/col and coll, on the sources of commit 95fa599
with the measures above; figures in ns, the slowest of the four timed reads, each against
the finest run of its kind:

| column_fast, tt | step integral | WHEN | iterations |
|---|---|---|---|
| TMAX 0.5 ns (as in CI) | 1.1661 (+2.7%) | 1.1616 (+2.6%) | 4,765 |
| TMAX 0.125 ns | 1.1919 (+5.0%) | 1.1528 (+1.8%) | |
| TMAX 31.25 ps | 1.1461 (+0.9%) | 1.1324 (-0.02%) | |
| TMAX 7.8125 ps (reference) | 1.1356 | 1.1326 | |
| breakpoints 40 ps over 3 ns | 1.1371 | 1.1342 (+0.14%) | 8,490 |
| breakpoints 100 ps over 3 ns | 1.1337 | 1.1292 (-0.30%) | 6,130 |
| breakpoints 200 ps over 3 ns | 1.1374 | 1.1425 (+0.87%) | 5,392 |

So at TMAX 0.5 ns the edges themselves are late by 2.6%, not only their timing: the
interpolated measure alone does not resolve the figure, and the breakpoints stay. With it,
100 ps breakpoints hold every read of this run within 0.8% of the reference (40 ps: 0.5%;
200 ps: 1.5% on one read) at 29% more iterations than TMAX 0.5 ns alone, where 40 ps cost
78%.

On the whole array, the access decks of the clean-clone CI of commit 95fa599 (extracted
slice in a schematic array) with this measure and breakpoints over each timed window,
each against a run at four times finer breakpoints with TMAX a quarter of the deck's
outside them, four runs at a time, run folder /work/runs/res2/arr:

| bench, corner | TMAX 0.5 ns, step integral (CI) | chosen setting, WHEN | 4x finer, WHEN |
|---|---|---|---|
| access_fast, tt 70 C | 1.1559, 91 s | 100 ps: 1.0992 (-0.37%), 107 s | 1.1033, 229 s |
| access_fast, ss_cold 0 C | 1.6311, 100 s | 100 ps: 1.7343 (-0.78%), 110 s | 1.7479, 226 s |
| access_low, tt | 4.9236, 142 s | 250 ps: 4.6333 (-0.17%), 207 s | 4.6413, 639 s |
| access_low, ss_cold | 13.4304, 124 s | 250 ps: 13.3928 (-0.21%), 195 s | 13.4215, 608 s |

Figures in ns, error against the last column, then analysis time (four runs at once, so
times compare only within a column's conditions). Every word of every run is within 0.8%
of its reference as well (largest: word 5 at fast ss_cold, -0.78%). Against the former
setting, 40 ps fast and 100 ps low with the step integral, at +46 s and +124 s a run,
this costs about +13 s a fast run and +68 s a low run: with the model bench's two
whole-array reads at each of five corners, about 20 CPU-minutes for CI against 40. So
the access decks take 100 ps over 3 ns fast and 250 ps over 20 ns low; the access rows'
figures and the model's references move with them (fast tt 1.156 to 1.099 ns, fast
ss_cold 1.631 to 1.734 ns, low tt 4.924 to 4.633 ns). The decks as committed were not
yet run by signoff: the runs above are CI's run.sp with the committed measure and
breakpoints written in (run folder's mk.py). The model bench's own whole-array reads, on
the committed decks through `signoff sim` at all five corners, gave the same figures to
the fourth digit for the three runs above at the same conditions (fast ss_cold, low tt,
low ss_cold; the fast tt run above is the access row's at 70 C, the model bench's at
27 C) (Model: agreement with the resolved whole array).

The low mode at ss_cold still does not settle. column_low at ss_cold, WHEN measure:

| setting | figure | iterations |
|---|---|---|
| TMAX 1 ns (as in CI) | 13.857 | |
| breakpoints 250 ps over 20 ns, TMAX 1 ns outside | 14.081 | 9,855 |
| breakpoints 100 ps, TMAX 1 ns outside | 14.098 | 15,885 |
| breakpoints 62.5 ps, TMAX 0.25 ns outside | 14.119 | 28,297 |
| breakpoints 25 ps, TMAX 0.25 ns outside | 14.291 | 52,007 |

From 100 to 25 ps the figure moves by 1.4%, against 0.12% from 250 to 100 ps. In the 100 ps
run of the falling read, SQ0 crosses VDDM/2 11.83 ns after RE and DO crosses VDDL/2 2.27 ns
later: the level-up latch, pulled by an SQ that swings to 0.95 V against a 1.8 V cross-pair,
takes a fifth of the figure, and a regenerating latch started from a small imbalance is the
part of the read most sensitive to the integration error. Which of the two moves between
100 and 25 ps was not measured: the 25 ps probe run was stopped when CI's runs were killed
beside it (main's design notes, Record: a clean-clone CI killed by runs beside it).

The whole array does the same. access_low at ss_cold with the WHEN measure read 13.393,
13.422 and 13.578 ns at breakpoints of 250, 62.5 and 25 ps (the last two with TMAX
0.125 ns outside; 195, 608 and 963 s): within 0.21% from 250 to 62.5 ps, then 1.16% more
at 25 ps, so the chosen setting is -1.36% from the finest run. A breakpoint makes ngspice
restart at first order, whose damping may slow a regenerating latch more the denser the
breakpoints are, so the finest breakpoints need not be the best reference.

References by TMAX alone, no breakpoints, the same deck (run folder
/work/runs/res2/arr, l_ss_tmax50 and l_ss_tmax25, beside three to five other runs):

| setting | access_low, ss_cold | analysis |
|---|---|---|
| breakpoints 250 ps over 20 ns (chosen) | 13.393 ns | 195 s |
| breakpoints 62.5 ps, TMAX 0.125 ns outside | 13.422 ns | 608 s |
| breakpoints 25 ps, TMAX 0.125 ns outside | 13.578 ns | 963 s |
| TMAX 50 ps everywhere | 13.393 ns | 983 s |
| TMAX 25 ps everywhere | 13.401 ns | 1,966 s |

The chosen setting is within 0.06% of TMAX 25 ps, twenty times finer than the deck's step
and ten times finer than its breakpoints; the 25 ps breakpoints are the one run that
stands apart (+1.3%), so the dense breakpoints themselves, not the latch's regeneration,
moved that figure. The case is closed: every access figure at tt and ss_cold in both modes
is within 0.8% of its rerun at four times finer breakpoints, and low ss_cold within 0.06%
of TMAX 25 ps.

The column rows keep their TMAX (0.5 ns fast, 1 ns low; resolving their 152 runs costs
about their 90 CPU-minutes again). With the interpolated measure their slowest samples of
the clean-clone CI of 95fa599, rerun on model-terms at the deck's TMAX and at a quarter of
it (run folder /work/runs/colres, CI's sample headers with the worktree's bench, no
breakpoints):

| sample | deck's TMAX | TMAX / 4 | error | former measure (CI) |
|---|---|---|---|---|
| column_fast, fs_hot, sample 14 | 1.1935 ns, 30 s | 1.1897 ns, 52 s | +0.32% | 1.2819 ns |
| column_fast, ff_hot, sample 22 | 1.0341 ns, 30 s | 1.0233 ns, 48 s | +1.06% | 1.0660 ns |
| column_low, ss_cold, sample 25 | 15.551 ns, 37 s | 15.366 ns, 81 s | +1.21% | 15.544 ns |

So the column rows read at most 1.2% slow at their slowest samples, against 8.5% with the
former measure; their reasons give these bounds.

## Benches: the fast mode's slowest read moved to 0 C
In the clean-clone CI of 3e736ba, the first with the access reads resolved in time, the
fast mode's slowest whole-array read is ss at 0 C, 1.734 ns, against 1.635 ns at 70 C;
at TMAX 0.5 ns the same runs read 1.631 and 1.673 ns, so the step had made the hot read
look the slower. The locked row read_access_fast gives "above about 1.2 V the slow
corner is slowest hot" as the reason for running both temperatures; that reason comes
from the unresolved reads and no longer holds at 1.62 V, but the row runs 0 and 70 C at
every corner, so its figure is the slowest either way. The locked file is not edited;
the planted fault's row access_fast_slowest, which runs ss at 0 C alone, now gives the
resolved figures as its reason.

## Write driver: data still moving as WLW rose in the low mode
In the low mode at sf_cold the write data was not settled on DT and DF when the written
row's WLW rose in back-to-back writes, so a write was no longer free of contention. No
bench timed the data lines against WLW. The write_setup rows now do: every DT and DF of
the 16 columns, in two back-to-back writes at the controller's timing, from the line's
last entry within 10% of VDDM of its rail to WLW leaving 10% of VDDM, at least 0 ns
(rawbit.writesetup; the measured column is the extracted slice, the other 15 are
schematic leaves). On the former driver (`signoff sim` of write_setup_low at each corner,
tree of 2026-12-26 with the former rk_wdrv):

| corner | nominal (ns) | least of 30 samples at VDDL 1.62 and 1.98 V (ns) |
|---|---|---|
| tt | 7.58 | |
| ff_hot | 8.83 | |
| fs_hot | 7.88 | |
| sf_cold | -4.44 | -11.75, all 60 below 0 |
| ss_cold | 1.54 | -17.44, 50 of 60 below 0 |

The fast mode kept 4.20 ns or more at every corner.

Cause. A probe of one column at sf_cold in the second write: NOT_DF fell 2.0 ns after WD
changed at the pin, then DF took 5.5 ns to reach half of VDDM and 14.2 ns to reach 90%,
while WLW left 10% 12.5 ns after WD. The output PMOS M13 (1.26 um) was sized for the fast
mode and charges the 60 fF column line near its threshold at sf, 0 C and 0.95 V, and the
minimum pull-ups ahead of the output inverters took 3 ns to lift their gates for a
falling line. Mismatch of these narrow PMOS spread a rising line's margin by 2.6 ns (one
sigma over 960 lines), and a falling line's reached -8.6 ns.

Attempt 1: every pull-up (M1, M3, M4, M9, M10) 1.26 um, output PMOS 3.78 um. sf_cold met,
5.65 ns nominal and 3.83 ns the least of 60 samples, but ss_cold still gave -17.44 ns in
8 of 60: in the first write of an odd column, DF rose 30 ns late because the NAND's
minimum NMOS stack hardly conducted (STACK_F sat at 0.76 V with WEN low in that sample,
the same draw that gave the former driver its -17.44 ns).

Attempt 2: the NAND stacks M5, M6, M11 and M12 at 1.26 um and the WD inverter's M2 at 0.84
um as well. Every write_setup row met (least of 60 samples 3.55 ns at sf_cold, 5.81 ns at
ss_cold), but the read energy at tt rose from 5.57 to 6.13 pJ, past the specification's
6 pJ (whole-array energy bench in the clean-clone CI of f57a65f, stopped before its end).
The energy bench reads right after a write, as rk_ctrl does back to back, so WEN falls
as the read opens and every driver charges its output inverter's gate node. Runs of the
energy bench at tt split the cost: the wider NMOS stacks and M2 5.72 pJ, the wider PMOS
alone 5.93 pJ, the output PMOS at 2.52 instead of 3.78 um 6.11 pJ.

Attempt 3, kept: the driver widened only where a write needs it, and the low mode's
write set-up stretched from two to three cycles, which the specification lets the
controller do. M3 and M9, which only turn the driver off, stay minimum; M1, M4 and M10
are 0.84 um, the output PMOS 2.52 um, the NAND stacks 1.26 um and M2 0.84 um. Read
energy 5.86 pJ and standby 17.2 nA at tt. Write set-up, low mode: 13.85 ns nominal at
tt, 14.37 at ff_hot, 12.97 at fs_hot, 8.12 at sf_cold and 10.73 at ss_cold; the least of
30 samples at VDDL 1.62 V 5.14 ns at sf_cold and 8.64 ns at ss_cold. With the former two
cycles, one 5 ns cycle less, these sizes would leave about 0.1 ns at sf_cold (an
estimate, not run). Fast mode: 4.58 ns or more nominal. The original PMOS with the wider
NMOS stacks and four cycles of set-up still gave -7.58 ns at sf_cold over 30 samples, so
the PMOS had to grow. The controller bench's phase table follows the RTL (three cycles),
and the column, access and slice benches take the same phases. The drawn slice grew from
596.35 to 613.15 um2 (rk_slice.area_um2), in the write driver's band. The clean-clone CI
of 1031002 (2026-12-26) gave the same figures, and over 30 samples 5.06 ns at sf_cold
with VDDL 1.98 V, 9.53 ns at fs, 0 C, and 4.71 ns in the fast mode, with no read error
in the column benches.

## Record: a clean-clone CI killed by runs beside it
The clean-clone CI of 95fa599 started at 12:16 on 2026-12-25 was lost at a machine restart;
its rerun, started at 13:33, failed with `ngspice: exit code -9` on six rows (macro_fast and
macro_low at tt, one access_low run): the kernel killed whole-array runs when four column
runs of a study of the access measure (on the branch of the model's rewrite) went beside
CI's four whole-array runs and its two column runs. A column run holds 1.74 GB (resident
size of column_fast ff_hot runs in that CI, as the README's cost table gives), not the
0.35 GB that the notes on this machine give for a column with its row decoder, so four
of them are 7 GB. The CI was restarted at 14:17 with nothing beside it and ended exit 0
in 4,964 s.

## Record: commits lost at a machine shutdown
The read-path work was committed on 2026-12-24 as a series of commits, the last ac83e0d.
The machine was shut down while that work's hand-in was checked, and none of the commits
reached the history. The tree came back as uncommitted changes on a36b925 and was
committed again on 2026-12-25, unchanged, as 714c1f9 (cell, precharge, layout, fault
patch), 8e43e44 (tail benches, rows, tests) and f8e6702 (documents). Commits named in
the notes above that are not in the history are a8a8c7c (the minimum read stack's
before runs), 1c56e94 (the first long sweep), 129b5a3, b55ee8e and 641d73a (the 0.84 um
stacks and the energy runs), and 7b4d1f7 (the tree whose sources f8e6702 holds, as far
as the recovered files show). The clean-clone CI, `make tails`, `make crossings` and
`make mode-change` were run again on f8e6702, and the README, the datasheet,
doc/tails.md and doc/crossings.md now name those runs. The clean-clone CI gave every
figure of both configurations as it had on 7b4d1f7, in 5,401 s against 5,045 s.

The same happened a second time. The tree above was committed again on 2026-12-25 as
714c1f9, 8e43e44 and f8e6702, with 1feb3dc (documents from f8e6702's clean-clone CI, and
this record) after them, and the machine was again shut down while the hand-in was
checked: the session had stopped about an hour before its end, less than the 86 to 90
minutes that the hand-in's own CI run needs. The tree of 1feb3dc came back as
uncommitted changes on a36b925 and was committed once more, unchanged, as 6a7d329 (cell,
precharge, layout, fault patch), e1fd20d (tail benches, rows, tests) and the commit that
holds this paragraph (documents). Where the README, the datasheet, doc/tails.md,
doc/crossings.md and the notes above name runs of f8e6702, those runs were made on the
files that 6a7d329 and e1fd20d hold, as far as the recovered tree shows: it is the tree
of 1feb3dc, which after f8e6702 had changed documents only. A clean-clone CI of the documents commit, 38dbf00, was run
again before the hand-in: exit 0 in 4,621 s, both configurations SIGNOFF PASS with every
figure as on f8e6702 (the datasheet regenerated from it differs only in the run it
names); the README and the datasheet name it.
