# rawbit-keeper

rawbit-keeper is a 16-word by 16-bit SRAM macro on SKY130, built on the contention-free
16T cell of Kim et al. ("A 250mV Sub-threshold Asynchronous 8051 Microcontroller with a
Novel 16T SRAM Cell for Improved Reliability", GLSVLSI 2013, sections 3.1 to 3.4). While
WLW is high the cell's supply PMOS are cut and its nodes are discharged through series
NMOS, so a write never fights the loop. Each storage node has its own decoupled read
stack to a row virtual ground VG, held at VDDM when idle and pulled low only on a read.

The array and its periphery run on VDDM: 1.62 to 1.98 V in the fast mode, 0.95 to 1.05 V
in the low mode, in which the link controller of an optical transceiver keeps reading
and writing while its link idles. One pin picks the mode. The phase controller rk_ctrl
(SystemVerilog, sky130_fd_sc_hd, 200 MHz) sits on the logic rail VDDL (1.62 to 1.98 V)
and drives the periphery directly; only the read data is shifted up, by a latch on VDDL.

```
 host --req/we/addr/wdata--> rk_ctrl (VDDL, 200 MHz)
                               | A[3:0] WEN WLE RE PCB WD[15:0]      ^ DO[15:0]
                               v  (VDDL levels)                      | (VDDL)
 +------------------------------- rk_macro (VDDM) --------------------------------+
 | rk_rowdec: 2+2 NAND predecode, NOR row select, per row WLW, WLR and VG drivers  |
 |       | WLW[r] WLR[r] VG[r]                                                     |
 |       v                                                                         |
 |  16 x rk_column = rk_slice (4 rk_cell, rk_pre, rk_wdrv, rk_sense, rk_lvlup)     |
 |                   + 3 x rk_quad (4 rk_cell each), on QT QF DT DF               |
 +---------------------------------------------------------------------------------+
```

## Blocks

| block | file | what it is |
|---|---|---|
| rk_cell | xschem/rk_cell.sch | the 16T cell, minimum devices but the write discharge NMOS and the read stacks (twice minimum) |
| rk_pre | xschem/rk_pre.sch | PCB regenerated on VDDM, one precharge PMOS (two fingers) a read rail |
| rk_wdrv | xschem/rk_wdrv.sch | dual-rail write driver: DT = WEN and WD, DF = WEN and not WD |
| rk_sense | xschem/rk_sense.sch | a static inverter on each read rail: SQ1 = not QF, SQ0 = not QT |
| rk_lvlup | xschem/rk_lvlup.sch | static set/reset latch on VDDL, the read data DO |
| rk_row_* | xschem/rk_row_*.sch | decoder gates, word-line drivers, VG driver, in fingers of at most 2 um |
| rk_slice | spice/rk_slice.spice, layout/rk_slice.tcl | rows 0 to 3 of a column with its periphery, drawn in Magic and extracted |
| rk_quad, rk_column, rk_rowdec, rk_macro | spice/ | the levels above, with wire estimates scaled from the drawn slice |
| rk_ctrl | rtl/rk_ctrl.sv | phase controller, phase lengths per mode as parameters |
| rk_bench, rk_mode_bench | benches/tb/ | pattern sequencer and checker around rk_ctrl, for d_cosim; the second through a change of mode |
| rk_ctrl_tb, rk_macro_model, rk_ctrl_reset_tb | benches/tb/ | the controller's self-checking bench around a behavioural macro, and its reset test, in Icarus (benches/tb/ctrl.sh) |
| flow | flow/ | rk_ctrl through the kit's stock ORFS flow, sky130hd, 200 MHz, slow and fast corners, 5% derate |
| model | rawbit/model.py, rawbit/modelbench.py | read access and bit-failure model, fitted per corner from block simulations |
| tails | rawbit/readtail.py, rawbit/celltail.py, rawbit/sss.py | read, write and hold failure tails on transistors by scaled-sigma sampling |

## Ports of rk_macro

| port | rail | direction | meaning |
|---|---|---|---|
| A0 to A3 | VDDL levels | in | word address |
| WD0 to WD15 | VDDL levels | in | write data |
| WEN | VDDL levels | in | write data onto DT/DF |
| WLE | VDDL levels | in | write word line of the addressed row |
| RE | VDDL levels | in | read word line and virtual ground of the addressed row |
| PCB | VDDL levels | in | low: read rails precharged |
| DO0 to DO15 | VDDL | out | read data, held between reads |
| VDDM, VDDL, VSS | | supply | array and periphery, read-data latch, ground |

The datasheet's Pins section gives the drive and load behind the figures.

## Phases (5 ns cycles)

| phase | fast | low |
|---|---|---|
| A and WD valid, WEN up, before WLE rises | 1 | 3 |
| WLE high | 1 | 3 |
| WEN held after WLE falls | 1 | 1 |
| A valid, PCB high, before RE rises | 1 | 2 |
| RE high, DO sampled at its end | 2 | 25 |
| RE low, PCB still high | 1 | 2 |
| PCB low before the next access | 1 | 2 |

## Results

The figures below come from the clean-clone CI run of commit 1031002 on 2026-12-26
(`.ci/run` with an empty HOME, 5,904 s): `signoff run signoff/rawbit.toml` ended
SIGNOFF PASS (41 of 41 items, faults 3 of 3) and `signoff run signoff/slice.toml`
SIGNOFF PASS (DRC, LVS and extraction of the drawn slice, 24 of 24 rows, faults 2 of 2).
Corners: tt 27 C, ss_cold 0 C, ff_hot 70 C, sf_cold 0 C, fs_hot 70 C, with VDDL 1.62 to
1.98 V and VDDM at each mode's end of range; the rows of the latch's worst supply pair
run fs at 0 C as well, since the kit's slowest NMOS is its fs process. The cell margins
and the column rows take the lowest of 30 fixed-seed mismatch samples at every corner
they name. doc/datasheet.md
gives every figure's minimum, typical and maximum from the same run.

The whole-array benches simulate every column's slice from its extracted netlist
(C only), the kit's buffers from their extracted layouts, and the other twelve rows and
the row decoder from their schematics: "extracted slice in a schematic array" below.
signoff labels such a figure "met on the schematic", as it documents for a bench that
holds schematic cells, and the rows that must hold the drawn slice name it
(`cell = "rk_slice"`). Every access figure is the slowest of the bench's reads, which
take a word in the drawn rows (0 and 3) and one in the schematic rows (5 and 10), each
with every bit toggling in both directions.

| row | limit | worst | where | source |
|---|---|---|---|---|
| Bit errors, fast mode, whole macro, every corner | 0 | 0 | all five corners | extracted slice in a schematic array |
| Bit errors, low mode, whole macro, every corner | 0 | 0 | all five corners | extracted slice in a schematic array |
| Bit errors, low mode at VDDM 0.8 V, tt (stretch) | 0 | 0 | tt | extracted slice in a schematic array |
| Read access, fast mode | 5 ns | 1.74 ns | ss_cold at 0 C | extracted slice in a schematic array |
| Read access, low mode | 100 ns | 13.4 ns | ss_cold | extracted slice in a schematic array |
| Write margin at 0.95 V | at least 200 mV | 319 mV | fs_hot, sample 19 | schematic |
| Hold SNM at 0.95 V | at least 150 mV | 212 mV | fs_hot, sample 7 | schematic |
| Bit-line droop, low mode, one read window | 10% of VDDM | 1.78% | ff_hot | extracted slice in two schematic columns |
| Standby current, VDDM 1.0 V | 100 nA | 17.2 nA | tt | extracted slice in a schematic array |
| Read energy, 16 bits, VDDM 1.8 V | 6 pJ | 5.86 pJ | tt | extracted slice in a schematic array |
| Model read access against transistors, fast mode | 15% | 3.41% | ss_cold | model against the bench's own whole-array read |
| Model read access against transistors, low mode | 15% | 3.58% | fs_hot | model against the bench's own whole-array read |
| Controller bench, both modes (4,144 accesses, 2,053 reads checked) | 0 failures | 0 | tt | RTL simulation, Icarus |
| Controller outputs unknown after reset | 0 | 0 | tt | RTL simulation, Icarus |
| Routed controller: DRC, antenna, open nets | 0 | 0 | | ORFS sky130hd |
| Setup / hold slack, slow corner, 5% derate | 0 ns | 0.314 / 0.246 ns | ss_100C_1v60 | ORFS sky130hd, routed |
| Setup / hold slack, fast corner, 5% derate | 0 ns | 2.869 / 0.142 ns | ff_n40C_1v95 | ORFS sky130hd, routed |
| Read access, low mode, VDDM 0.95 V with VDDL 1.98 V | 100 ns | 13.2 ns | ss_cold | project row, extracted slice in a schematic array |
| The same at fs, 0 C | 100 ns | 8.59 ns | fs_hot at 0 C | project row, extracted slice in a schematic array |
| Read access, fast mode, VDDM 1.98 V with VDDL 1.62 V | 5 ns | 1.15 ns | fs_hot | project row, extracted slice in a schematic array |
| Read access, one column, low mode, 0.95 V with VDDL 1.98 V, 30 samples | 100 ns | 15.9 ns | ss_cold, sample 2 | project row, extracted slice and kit buffers in a schematic column |
| The same at fs, 0 C | 100 ns | 11.1 ns | fs_hot at 0 C, sample 25 | project row, extracted slice and kit buffers in a schematic column |
| Read access, one column, fast mode, 1.98 V with VDDL 1.62 V, 30 samples | 5 ns | 1.23 ns | fs_hot, sample 4 | project row, extracted slice and kit buffers in a schematic column |
| Read data of those reads, whole array and one column, every sample | 0 | 0 | every corner they name | project rows, as above |
| Read access predicted by the model fit, fast / low | 5 / 100 ns | 1.79 / 13.3 ns | ss_cold | project rows, model (slice configuration) |
| Hold SNM while the column writes (DT or DF at VDDM), 30 samples | at least 150 mV | 212 mV | fs_hot, sample 7 | project row, schematic |
| Level-up latch: set NMOS against latch PMOS current, VDDM 0.95 V, VDDL 1.98 V, 30 samples | at least 2x | 2.94x / 2.62x | fs_hot / fs at 0 C, sample 15 | project rows, schematic |
| Unresolved cells as the energy and standby windows open | 0 | 0 | tt | project rows |
| Read-data latch idle 10 us, drift of DO | 10% of VDDL | 0.012% | fs_hot | schematic (project row) |
| Read tail, low mode, VDDM 0.95 V, one bit (both stacks), 2 x 512 bits | at least 5 sigma | 9.02 sigma | sf_cold, sample 1 | project row, schematic leaves with the extracted slice's bit line |
| The same at fs, 0 C | at least 5 sigma | 7.40 sigma | fs_hot at 0 C, sample 2 | project row, as above |
| Read tail, fast mode, VDDM 1.62 V, one bit, 2 x 512 bits | at least 5 sigma | 11.9 sigma | ss_cold, sample 2 | project row, as above |
| The same at fs, 0 C | at least 5 sigma | 12.5 sigma | fs_hot at 0 C, sample 2 | project row, as above |
| Write tail, VDDM 0.95 V, one cell, every corner | at least 5 sigma | 12.9 sigma | ss_cold, sample 1 | project row, schematic |
| Hold tail, VDDM 0.95 V, one cell, every corner | at least 5 sigma | 8.60 sigma | fs_hot, sample 2 | project row, schematic |
| The same under the column-write bias | at least 5 sigma | 8.35 sigma | fs_hot, sample 2 | project row, schematic |
| Write data settled on DT and DF before WLW rises, low mode, back-to-back writes, 16 columns, nominal | at least 0 ns | 8.12 ns | sf_cold | project row, extracted slice and kit buffers in a schematic column |
| The same, 30 samples at VDDL 1.62 and 1.98 V | at least 0 ns | 5.06 ns | sf_cold, VDDL 1.98 V, sample 13 | project rows, as above |
| The same at fs, 0 C, VDDL 1.98 V, 30 samples | at least 0 ns | 9.53 ns | fs_hot at 0 C, sample 14 | project row, as above |
| The same, fast mode, nominal | at least 0 ns | 4.58 ns | sf_cold | project row, as above |
| The same, fast mode, VDDL 1.62 V, 30 samples | at least 0 ns | 4.71 ns | ff_hot, sample 19 | project row, as above |

The write set-up rows time every DT and DF of the 16 columns against the written row's
WLW in two back-to-back writes: from a line's last entry within 10% of VDDM of its rail
to WLW leaving 10% of VDDM. The low mode holds WD and WEN three cycles before WLE rises
(design notes, Write driver: data still moving as WLW rose in the low mode).

Every read of every bench returned its data: the access, column, droop, energy and
model benches count read errors, and all are 0. Every access read of the whole array is
timed by a measure interpolated between time points, with breakpoints over each read
window (100 ps fast, 250 ps low), within 0.8% of reruns at four times finer resolution
(design notes, Benches: the access edge interpolated between time points); the fast
mode's slowest read is now ss at 0 C (1.74 ns, against 1.64 ns at 70 C). The model's
error against the bench's own whole-array reads is 0.0% to +3.4% in the fast mode and
-3.6% to -0.7% in the low mode at the five corners (signed, in percent of the
transistors' figure; the datasheet's model table), and within 4.5% of its own chain of
block decks at VDDM 1.3 V, which no fit sees.

The model (rawbit/model.py) is fitted at each corner from block simulations that the
model bench makes there. Read access is the sum of its physical terms, t_row + t_on +
C_BL (VDDM - V_trip) / I_read + t_sense + t_lvlup, each C V / I of its named driver: C
from the netlist's loads (gate oxide of the driven devices, the drawn slice's extracted
wire, the row wire estimates; the bit line's by AC on the extracted slice), I fitted at
the corner as k (V - V_T)^a to that block's own delays at six VDDM points (the read path
of one row, and the slice's sense and level-up latch at VDDL 1.62 and 1.98 V); t_on is
the charge the read stack loses on the WLR edge, from the stack's own V_T and exponent.
The block decks also run at VDDM 1.3 V, which no fit sees. The failure part takes 20
mismatch samples of the cell at four supplies. Its failure estimate, extrapolated from
those 20 samples, is not the figure the macro is judged by: it put the minimum read
stack's low-mode tail at about 3.6e-4 a bit at ss_cold (finding M1 in
doc/design_review.rst), where the transistors failed at 2.1 to 3.0 sigma. The read,
write and hold tails are now measured on transistors by scaled-sigma sampling (the tail
rows above: many cells, each its own mismatch draw, at several mismatch scales, the
failure counts extrapolated back to the kit's own spread), and the read stacks M13 to
M16 went from 0.42 to 0.84 um, which moved the low mode's read tail at ss_cold from 2.1
and 3.0 sigma (single runs, doc/design-notes.md) to 13.5 and 11.0 in this run. The
lowest figure of the tail rows in this run is the low mode's read tail at fs, 0 C, 7.40
sigma (its other sample 12.5), then the hold tail at fs_hot, 8.35 sigma under the
column-write bias. The CI rows take 512 bits (read) or 600 to 800 cells (write, hold) a
run, and their two samples differ by up to 12.5 sigma (the fast mode's read at ss_cold,
24.4 and 11.9). The long sweeps of `make tails` (tree f8e6702, before the write driver
was widened; doc/tails.md, 2,048 bits or 3,750 to 5,000 cells a corner) gave 10.7 to
21.4 sigma for the read, 10.3 to 17.8 for the write and 8.3 to 12.9 for the hold, with
and without the column-write bias. `make tails-fill` (doc/tails-fill.md, tree 75d2c4c)
ran the low mode's four tails that the first sweep left out: the read at ff_hot and
fs_hot (16.9 and 13.8 sigma) and the write and holds at fs, 0 C (16.9, 8.6 and 8.5
sigma). `make yield` combines both records into the array's yield (doc/yield.md): at
low-mode VDDM 0.95 V, where read, write and hold are now measured at all six conditions,
a bit fails with a probability of at most 6.8e-17 (fs_hot, set by the idle hold), so 256
bits yield 1 - 1.7e-14; the fast mode has no write or hold tail at its VDDM and no yield
yet (signoff/pending, yield-fast), and the other supplies are not measured yet. The
model bench's own estimate from 20 samples is not quoted here.

The routed controller takes 4,035 um2 of cells and 3.01 mW at 200 MHz (the flow's power
report at its fast corner, with the flow's default switching activity). The drawn slice
is 613.15 um2, with a cell pitch of 10.0 um by 7.28 um; at that pitch the array with its
row decoder would take about 28,700 um2 (an estimate, layout/README.md).

Planted faults, each a patch that signoff applies to a copy: read_stack_gate (droop 104%
at ff_hot), vg_driver_minimum (read access 8.02 ns at ss_cold, 0 C, and, as
vg_driver_minimum_model, the model's fitted access 8.33 ns at ss_cold), wle_with_wen
(10,417 failures of the controller bench) and, in the slice, slice_dt_df_swap (LVS). All
five were caught in the run above.

The crossings of the specification's ranges and the mode change are run outside CI
(`make crossings`, `make mode-change`) and recorded in doc/crossings.md, from commit
f8e6702 on 2026-12-25 (a lost commit whose sources 6a7d329 and e1fd20d hold; design notes, Record: commits lost at a machine shutdown): 180 runs, none missed its row (slowest column reads 1.81 ns fast
and 13.9 ns low, ss at 0 C, without mismatch), and the mode change read back every
word. They have not been rerun since the write driver was widened and the low mode's
write set-up stretched to three cycles.

## Commands

Everything builds from source: xschem netlists the leaf cells into build/xschem,
Verilator builds the benches for d_cosim into build/tb, and Magic draws the slice into
build/layout.

    make          # the main job: both whole-macro benches at tt, printing their bit errors
    make test     # what CI runs: build, unit tests, signoff run on every configuration in signoff/

Other targets: `make netlists`, `make tb`, `make layout`, `make unit`, `make signoff`,
`make runcost` (CPU time and peak memory per bench and planted fault of the last signoff
runs), `make ic` (the generated initial conditions and cell counts), `make layout-plot`
(doc/slice_layout.png), `make ctrl` (the controller's bench and reset test), `make flow`
(the controller through ORFS), `make plots` and `make datasheet RUN=build/signoff
RUN_NAME="..."` (doc/datasheet.md and its plots; they need matplotlib, `python3 -m pip
install matplotlib`), and outside CI `make crossings` and `make mode-change`
(doc/crossings.md), `make tails` (the long sweeps of the failure tails, doc/tails.md),
`make tails-fill` (the low mode's tails that the first sweep left out, doc/tails-fill.md)
and `make yield` (the array's yield from the committed records of the tails,
doc/yield.md).

The project needs `signoff`, the sign-off command installed on these machines, with
ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD, Magic, the ORFS flow
under $FLOW_HOME and the sky130A kit under $PDK_ROOT. PDK_ROOT must be set, and
PYTHON_EXE (a Python with the klayout module) for `make layout-plot`; make stops with
a message when either is missing. Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the list of open items in signoff/pending, which `make test` prints.

## Simulation cost

One whole-macro run holds about 6,000 devices and takes 4.6 GB of memory, so
signoff/rawbit.toml runs four at a time (`JOBS ?= 4` in the Makefile; five would not
fit in 23 GB). signoff/slice.toml, whose column runs take 1.7 GB each and whose model
fits 3.1 GB, runs beside it on two cores.

`.ci/run` on a clean clone of commit 1031002 with an empty HOME (2026-12-26, this
8-core machine) ended exit 0 in 5,904 s (98.4 minutes) of wall time, with 542.3
CPU-minutes of user and system time (526.4 and 15.9; the line `CI CPU time` at the end
of its log). The targets are 30 minutes and 220 CPU-minutes (what a 2-core machine
finishes inside CI's 120 minutes), so both are missed; the row stays open in
signoff/pending as `ci-time`. CI prints the table below at its end (`make runcost`):
CPU time of every bench of both configurations and of each planted fault, from the
ngspice logs and a command bench's cost.txt (rawbit/cost.py: its children's CPU and the
largest one's peak memory).

| configuration | part | bench | runs | CPU, min | longest run, min | peak memory, GB |
|---|---|---|---|---|---|---|
| rawbit | main | access_fast | 12 | 21.5 | 2.2 | 4.14 |
| rawbit | main | access_low | 8 | 27.7 | 4.0 | 4.14 |
| rawbit | main | ctrl | 1 | 0.0 | 0.0 | 0.01 |
| rawbit | main | droop | 1 | 0.1 | 0.1 | 0.91 |
| rawbit | main | energy | 1 | 0.8 | 1.1 | 4.14 |
| rawbit | main | flow | 1 | 1.6 | 1.2 | 0.64 |
| rawbit | main | lvlup_hold | 2 | 0.0 | 0.0 | 0.05 |
| rawbit | main | lvlup_ratio | 180 | 0.0 | 0.0 | 0.04 |
| rawbit | main | macro_fast | 5 | 91.7 | 19.4 | 4.62 |
| rawbit | main | macro_low | 6 | 109.8 | 20.6 | 4.62 |
| rawbit | main | model | 5 | 43.8 | 9.6 | 4.23 |
| rawbit | main | read_tail_fast | 4 | 12.2 | 3.2 | 1.09 |
| rawbit | main | read_tail_low | 8 | 24.3 | 3.3 | 1.09 |
| rawbit | main | snm | 150 | 0.2 | 0.0 | 0.04 |
| rawbit | main | snm_write_bias | 150 | 0.2 | 0.0 | 0.04 |
| rawbit | main | standby | 1 | 0.2 | 0.6 | 4.14 |
| rawbit | main | wm | 150 | 0.3 | 0.0 | 0.05 |
| rawbit | fault read_stack_gate | droop | 1 | 0.1 | 0.1 | 0.91 |
| rawbit | fault vg_driver_minimum | access_fast | 1 | 1.7 | 1.9 | 4.14 |
| rawbit | fault wle_with_wen | ctrl | 1 | 0.0 | 0.0 | 0.01 |
| rawbit | all | | 688 | 336.1 | | |
| slice | main | column_fast | 61 | 35.6 | 0.8 | 1.71 |
| slice | main | column_low | 91 | 71.9 | 1.0 | 1.71 |
| slice | main | hold_tail | 10 | 20.9 | 2.3 | 1.30 |
| slice | main | model_fit | 5 | 11.6 | 3.0 | 3.07 |
| slice | main | slice_rw | 5 | 2.0 | 0.5 | 0.53 |
| slice | main | write_setup_fast | 5 | 1.3 | 0.4 | 1.71 |
| slice | main | write_setup_low | 65 | 10.8 | 0.3 | 1.71 |
| slice | main | write_tail | 10 | 15.6 | 2.1 | 0.98 |
| slice | fault slice_dt_df_swap | no bench run | 0 | 0.0 | | |
| slice | fault vg_driver_minimum_model | model_fit | 1 | 3.0 | 3.0 | 3.07 |
| slice | all | | 253 | 172.6 | | |
| all | | | 941 | 508.7 | | |

The benches take 508.7 of the 542.3 CPU-minutes; the rest is the build, the unit tests
and signoff's own work (DRC, LVS, extraction). The whole-macro runs are 201.5
CPU-minutes and set the wall time: eleven runs of up to 21 minutes, four at a time. The
column benches are 107.5: 30 samples at each corner of their rows. The failure-tail rows
take 73.0 (read 36.5 in 12 runs of 1.1 GB, write 15.6 and hold 20.9 in 10 runs each).
Against the clean-clone CI of commit 3e736ba (5,840 s, 534.0 CPU-minutes), this run adds
the write set-up decks (write_setup_low and write_setup_fast, 12.1 CPU-minutes; the
column benches' own writes are timed from the lines that their runs now write out), and
the slice's planted VG-driver fault runs model_fit at ss_cold alone (3.0 CPU-minutes and
a faults stage of 183 s, against 12.4 and 746 s). The whole-macro runs, whose sources
changed only in the write driver's sizes and the low mode's set-up cycle (macro_low
1,216 cycles against 1,184), took 2 to 3% less (macro_fast 91.7 against 93.4, macro_low
109.8 against 112.6), as a run's cost on this machine varies from one boot to the next:
the clean-clone CI of f57a65f, stopped after 73 minutes, ran the same benches 13 to 21%
slower than that of 3e736ba, and the same sources ran in 5,045 to 5,401 s in three
earlier clean-clone runs (doc/design-notes.md, Record: commits lost at a machine
shutdown). An earlier run of commit 95fa599 was killed by the kernel (`ngspice: exit
code -9` on six rows) when four column runs of 1.74 GB were started beside it
(doc/design-notes.md, Record: a clean-clone CI killed by runs beside it); this run had
nothing beside it.

Where a whole-macro run spends its time, and the settings tried to make it cheaper, are
in doc/design-notes.md (Simulation: where a whole-macro run spends its time). Six
settings of the integrator and of the truncation-error control were run, seven runs in
all. Those that cut the analysis (by up to 2.2 times) moved the read-data edges by 2.9
to 12% of the access time against the 2% that the comparison allows; the one that kept
them within 2% (gear integration at trtol 1, 1.27%) took longer than the run as it
stands (1,377 s against 1,095 s). The column bench, tried as the model bench's cheaper
reference, read 2.3 to 3.9% away from the whole array. The decks and signoff's [spice]
options are therefore unchanged. What would bring CI inside its budget is a whole-macro
run with fewer or cheaper time points that leaves the read-data edges where they are;
that is open.

`make` alone (both whole-macro benches at tt in both modes and the low mode at VDDM
0.8 V, with the build) took 23 minutes 39 seconds of wall time and 64.6 CPU-minutes on
a fresh clone of commit a993bf0 with an empty HOME (2026-12-24).

## Documents

- doc/design_review.rst: the reviews of the plan and of the first cut, each finding with the run that answers it.
- doc/design-notes.md: design failures met on the way, with cause and fix.
- doc/crossings.md: the crossing runs and the mode change (generated by benches/crossings.py).
- doc/tails.md: the long sweeps of the read, write and hold failure tails (generated by benches/tails.py).
- doc/tails-fill.md: the low mode's tails that the first sweep left out (generated by benches/tails.py, `make tails-fill`).
- doc/yield.md: the array's yield per mode, supply and corner from doc/tails.md and doc/tails-fill.md (generated by rawbit/tailyield.py).
- layout/README.md: how the slice is drawn, its area and the array's estimate.
- doc/slice_layout.png: the drawn slice (generated by layout/plot.py).
- doc/datasheet.md: the datasheet, its figures and plots generated by doc/datasheet.py from one signoff run (named in it).
