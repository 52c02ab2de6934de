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
| rk_cell | xschem/rk_cell.sch | the 16T cell, minimum devices but the write discharge NMOS (twice minimum) |
| rk_pre | xschem/rk_pre.sch | PCB regenerated on VDDM, one precharge PMOS a read rail |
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

## Phases (5 ns cycles)

| phase | fast | low |
|---|---|---|
| A and WD valid, WEN up, before WLE rises | 1 | 2 |
| WLE high | 1 | 3 |
| WEN held after WLE falls | 1 | 1 |
| A valid, PCB high, before RE rises | 1 | 2 |
| RE high, DO sampled at its end | 2 | 25 |
| RE low, PCB still high | 1 | 2 |
| PCB low before the next access | 1 | 2 |

## Results

The figures below come from the clean-clone CI run of commit 7d40c4a on 2026-12-23
(`.ci/run` with an empty HOME, 4,024 s): `signoff run signoff/rawbit.toml` ended
SIGNOFF PASS (32 of 32 specification items, faults 3 of 3) and `signoff run
signoff/slice.toml` SIGNOFF PASS (DRC, LVS and extraction of the drawn slice, 12 of 12
rows, faults 2 of 2). Corners: tt 27 C, ss_cold 0 C, ff_hot 70 C, sf_cold 0 C, fs_hot
70 C, with VDDL 1.62 to 1.98 V and VDDM at each mode's end of range; the cell margins
take the lowest of 30 fixed-seed mismatch samples at every corner. doc/datasheet.md
gives every figure's minimum, typical and maximum from the same run.

The whole-array benches simulate every column's slice from its extracted netlist
(C only), the kit's buffers from their extracted layouts, and the other twelve rows and
the row decoder from their schematics: "extracted slice in a schematic array" below.
signoff labels such a figure "met on the schematic", as it documents for a bench that
holds schematic cells, and the rows that must hold the drawn slice name it
(`cell = "rk_slice"`).

| row | limit | worst | where | source |
|---|---|---|---|---|
| Bit errors, fast mode, whole macro, every corner | 0 | 0 | all five corners | extracted slice in a schematic array |
| Bit errors, low mode, whole macro, every corner | 0 | 0 | all five corners | extracted slice in a schematic array |
| Bit errors, low mode at VDDM 0.8 V, tt (stretch) | 0 | 0 | tt | extracted slice in a schematic array |
| Read access, fast mode | 5 ns | 1.83 ns | ss_cold at 70 C | extracted slice in a schematic array |
| Read access, low mode | 100 ns | 18.9 ns | ss_cold | extracted slice in a schematic array |
| Write margin at 0.95 V | at least 200 mV | 320 mV | fs_hot, sample 19 | schematic |
| Hold SNM at 0.95 V | at least 150 mV | 212 mV | fs_hot, sample 7 | schematic |
| Bit-line droop, low mode, one read window | 10% of VDDM | 1.81% | ff_hot | extracted slice in a schematic array |
| Standby current, VDDM 1.0 V | 100 nA | 13.8 nA | tt | extracted slice in a schematic array |
| Read energy, 16 bits, VDDM 1.8 V | 6 pJ | 5.25 pJ | tt | extracted slice in a schematic array |
| Model read access against transistors, fast mode | 15% | 8.1% | tt | model against the bench's own whole-array read |
| Model read access against transistors, low mode | 15% | 12.7% | sf_cold | model against the bench's own whole-array read |
| Controller bench, both modes (4,144 accesses, 2,053 reads checked) | 0 failures | 0 | tt | RTL simulation, Icarus |
| Controller outputs unknown after reset | 0 | 0 | tt | RTL simulation, Icarus |
| Routed controller: DRC, antenna, open nets | 0 | 0 | | ORFS sky130hd |
| Setup / hold slack, slow corner, 5% derate | 0 ns | 0.107 / 0.184 ns | ss_100C_1v60 | ORFS sky130hd, routed |
| Setup / hold slack, fast corner, 5% derate | 0 ns | 2.842 / 0.130 ns | ff_n40C_1v95 | ORFS sky130hd, routed |
| Read access, low mode, VDDM 0.95 V with VDDL 1.98 V | 100 ns | 18.8 ns | ss_cold | project row, as above |
| Read access, fast mode, VDDM 1.98 V with VDDL 1.62 V | 5 ns | 1.44 ns | fs_hot | project row, as above |
| Read access, one column, low mode, 0.95 V with VDDL 1.98 V, 30 samples | 100 ns | 52.5 ns | ss_cold, sample 16 | project row, extracted slice and buffers, schematic column |
| Read access, one column, fast mode, 1.98 V with VDDL 1.62 V, 30 samples | 5 ns | 1.53 ns | fs_hot, sample 15 | project row, extracted slice and buffers, schematic column |
| Read access predicted by the model fit, fast / low | 5 / 100 ns | 1.94 / 17.2 ns | ss_cold | project rows, model (slice configuration) |
| Unresolved cells as the energy and standby windows open | 0 | 0 | tt | project rows |
| Read-data latch idle 10 us, drift of DO | 10% of VDDL | 0.011% | ff_hot | schematic (project row) |

Every read of every bench returned its data: the access, column, droop, energy and
model benches count read errors, and all are 0.

The model (rawbit/model.py) is fitted at each corner from block simulations that the
model bench makes there: the read current through a real VG driver, the sense trip and
the bit line's capacitance from the extracted slice, the row, sense and latch delays at
six VDDM points, and 20 mismatch samples of the cell at four supplies. Its access agrees
with the bench's own whole-array reads within 0.5% to 12.7%. Its failure estimate puts
the low mode's read tail at about 3.6e-4 a bit at ss_cold with VDDM 0.95 V (an array
yield near 0.91; lowest VDDM for 99.9% yield 0.965 V), set by the minimum read stack's
current spread near its threshold; every other corner and mode holds 99.9% at the bottom
of its range. No transistor run has failed there (the column rows' 30 samples read in at
most 52.5 ns against the 125 ns window); the finding is M1 in doc/design_review.rst,
with the circuit fix it calls for.

The routed controller takes 4,029 um2 of cells and 2.91 mW at 200 MHz (the flow's power
report at its fast corner, with the flow's default switching activity). The drawn slice
is 601.35 um2, with a cell pitch of 10.0 um by 7.28 um; at that pitch the array with its
row decoder would take about 28,600 um2 (an estimate, layout/README.md).

Planted faults, each a patch that signoff applies to a copy: read_stack_gate (droop 103%
at ff_hot), vg_driver_minimum (read access 7.17 ns at ss_cold, 0 C, and, as
vg_driver_minimum_model, the model's fitted access 6.88 ns at ss_cold), wle_with_wen
(10,417 failures of the controller bench) and, in the slice, slice_dt_df_swap (LVS). All
five were caught in the run above.

The crossings of the specification's ranges and the mode change are run outside CI
(`make crossings`, `make mode-change`) and recorded in doc/crossings.md: 180 runs, none
missed its row, and the mode change read back every word.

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
(doc/crossings.md).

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
fit in 23 GB). signoff/slice.toml, whose column runs take 1.3 GB each and whose model
fits 2.6 GB, runs beside it on two cores.

`.ci/run` on a clean clone with an empty HOME took 4,024 s (67 minutes) of wall time on
this 8-core machine (2026-12-23, commit 7d40c4a): more than the 60 minutes allowed.
rawbit.toml's signoff run took 65.5 minutes and slice.toml's 35 minutes beside it. Two
things made it longer than the 47 to 53 minutes of the runs before it. The model bench,
the flow and the controller bench add 29 CPU-minutes; the model bench's own whole-array
reads are about half of its 26.6. The whole-macro runs themselves took 28% more CPU than
in the earlier runs of the same circuits (203.7 against 159.0 CPU-minutes; 19 to 21
minutes a run against 15). Beside them ran the slice configuration, as in the earlier
runs, and two small runs of ours (an SNM bench of 0.04 GB at 13 minutes and a 2.6 GB
model fit at 36 minutes); we did not measure what else loaded the machine. The overrun stands in signoff/pending as `ci-time`. CI prints the
table below at its end (`make runcost`), from the ngspice logs of the main
configuration's runs, and a command bench's cost.txt (rawbit/cost.py: its children's
CPU and the largest one's peak memory):

| bench | runs | CPU, min | longest run, min | peak memory, GB |
|---|---|---|---|---|
| macro_low | 6 | 114.5 | 21.2 | 4.60 |
| macro_fast | 5 | 89.2 | 19.0 | 4.60 |
| model | 5 | 26.6 | 5.1 | 4.21 |
| access_fast | 12 | 9.9 | 1.3 | 4.12 |
| access_low | 7 | 9.1 | 1.8 | 4.12 |
| flow | 1 | 2.1 | 1.6 | 0.62 |
| energy | 1 | 0.8 | 1.1 | 4.12 |
| wm | 150 | 0.4 | 0.0 | 0.05 |
| snm | 150 | 0.3 | 0.0 | 0.04 |
| standby | 1 | 0.3 | 0.6 | 4.12 |
| droop | 1 | 0.1 | 0.1 | 0.90 |
| ctrl | 1 | 0.0 | 0.0 | 0.01 |
| lvlup_hold | 2 | 0.0 | 0.0 | 0.05 |
| all | 342 | 253.4 | | |

A second clean-clone CI, of commit 3d7843d (the tree as it stands, with the shared
wrdata reader and these documents), ended exit 0 with both configurations SIGNOFF PASS
and the same verdicts, in 4,143 s (69 minutes): its whole-macro runs took 216.2
CPU-minutes (22 to 24 minutes a run) and the model bench 21.7, with nothing else of
ours running.

The whole-macro runs are four fifths of the CPU. Without the model bench's whole-array
reads (a cheaper reference would compare the model against one column with its row
decoder, 0.35 GB a run), the run would have lost about 13 CPU-minutes, some 3 minutes of
wall time: what brings CI back inside its budget is a cheaper whole-macro run.

## Documents

- doc/design_review.rst: the reviews of the plan and of the first cut, each finding with the run that answers it.
- doc/design-notes.md: design failures met on the way, with cause and fix.
- doc/crossings.md: the crossing runs and the mode change (generated by benches/crossings.py).
- layout/README.md: how the slice is drawn, its area and the array's estimate.
- doc/slice_layout.png: the drawn slice (generated by layout/plot.py).
- doc/datasheet.md: the datasheet, its figures and plots generated by doc/datasheet.py from one signoff run (named in it).
