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
kit's combined models, which signoff and every bench here load, it is 2.64 at fs, 0 C
and 2.33 at fs, 70 C without mismatch, 7.1 at sf, 0 C, and 2.66 for the lowest of 30
samples at fs, 0 C (`signoff sim signoff/rawbit.toml lvlup_ratio --corner fs_hot,sf_cold`,
schematic), so the sizes stay. Two hazards were seen on the way. The kit's older library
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
