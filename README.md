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

The figures below come from one `signoff run signoff/rawbit.toml -j 4` of this tree on
2026-12-23 (build/signoff/rawbit), beside `signoff run signoff/slice.toml`, which ended
SIGNOFF PASS with DRC, LVS and extraction of the drawn slice passing. Corners: tt 27 C,
ss_cold 0 C, ff_hot 70 C, sf_cold 0 C, fs_hot 70 C, with VDDL 1.62 to 1.98 V and VDDM at
each mode's end of range; the cell margins take the lowest of 30 fixed-seed mismatch
samples at every corner. The column rows were in rawbit.toml for that run; they have
since moved to signoff/slice.toml, where the kit buffers are extracted too. Their
figures below come from the `signoff run signoff/slice.toml -j 2` of the clean-clone CI
run of this tree (SIGNOFF PASS), where the nominal tt reads took 1.47 ns and 5.69 ns
(1.45 ns and 5.07 ns in the run above).

The whole-array benches simulate every column's slice from its extracted netlist
(build/extracted/rk_slice.spice, C only) and the other twelve rows, the row decoder and
the kit buffers from their schematics. signoff labels such a figure "met on the
schematic" because of those cells; `make extracted` checks that each run of the access
and droop benches held the extracted slice, and signoff/pending keeps the label as a
tool item.

| row | limit | worst | where | source |
|---|---|---|---|---|
| Bit errors, fast mode, whole macro, every corner | 0 | 0 | all five corners | extracted slice in the schematic array |
| Bit errors, low mode, whole macro, every corner | 0 | 0 | all five corners | extracted slice in the schematic array |
| Bit errors, low mode at VDDM 0.8 V, tt (stretch) | 0 | 0 | tt | extracted slice in the schematic array |
| Read access, fast mode | 5 ns | 1.83 ns | ss_cold at 70 C | extracted slice in the schematic array |
| Read access, low mode | 100 ns | 18.9 ns | ss_cold | extracted slice in the schematic array |
| Write margin at 0.95 V | at least 200 mV | 320 mV | fs_hot, sample 19 | schematic |
| Hold SNM at 0.95 V | at least 150 mV | 212 mV | fs_hot, sample 7 | schematic |
| Bit-line droop, low mode, one read window | 10% of VDDM | 1.81% | ff_hot | extracted slice in the schematic array |
| Standby current, VDDM 1.0 V | 100 nA | 13.8 nA | tt | extracted slice in the schematic array |
| Read energy, 16 bits, VDDM 1.8 V | 6 pJ | 5.25 pJ | tt | extracted slice in the schematic array |
| Read access, low mode, VDDM 0.95 V with VDDL 1.98 V | 100 ns | 18.8 ns | ss_cold | project row, as above |
| Read access, fast mode, VDDM 1.98 V with VDDL 1.62 V | 5 ns | 1.44 ns | fs_hot | project row, as above |
| Read access, one column, low mode, 0.95 V with VDDL 1.98 V, 30 samples | 100 ns | 52.5 ns | ss_cold, sample 16 | project row, extracted slice and buffers, schematic column |
| Read access, one column, fast mode, 1.98 V with VDDL 1.62 V, 30 samples | 5 ns | 1.53 ns | fs_hot, sample 15 | project row, extracted slice and buffers, schematic column |
| Unresolved cells as the energy and standby windows open | 0 | 0 | tt | project rows |
| Read-data latch idle 10 us, drift of DO | 10% of VDDL | 0.011% | ff_hot | schematic (project row) |

Every read of every bench returned its data: the access, column, droop and energy
benches count read errors as project rows, and all are 0.

The low-mode column reads spread widely under mismatch at ss_cold (up to 52.5 ns over 30
samples, against 18.8 ns without mismatch): the minimum read stack and the
sense trip set it, not the latch. The figure is met with room; the model will give the
tail that 30 samples cannot.

The drawn slice is 601.35 um2 (signoff's rk_slice.area_um2), with a cell pitch of
10.0 um by 7.28 um. At that pitch the array with its row decoder would take about
28,600 um2 (an estimate, layout/README.md).

The model rows, the controller's bench, reset test and flow, the datasheet and two of
the planted faults are not built yet; they are listed in signoff/pending with their
reasons, and the run ends SIGNOFF OPEN. The crossings of the specification's ranges and
the mode change are run outside CI (`make crossings`, `make mode-change`) and recorded in
doc/crossings.md: 180 runs, none missed its row, and the mode change read back every
word.

## Commands

Everything builds from source: xschem netlists the leaf cells into build/xschem,
Verilator builds the benches for d_cosim into build/tb, and Magic draws the slice into
build/layout.

    make          # the main job: both whole-macro benches at tt, printing their bit errors
    make test     # what CI runs: build, unit tests, signoff run on every configuration in signoff/, the extracted-slice check

Other targets: `make netlists`, `make tb`, `make layout`, `make unit`, `make signoff`,
`make extracted`, `make runcost` (CPU time and peak memory per bench of the last signoff
run), `make ic` (the generated initial conditions and cell counts), `make layout-plot`
(doc/slice_layout.png), `make plots` (the datasheet transients in doc/), and outside CI
`make crossings` and `make mode-change` (doc/crossings.md).

The project needs `signoff`, the sign-off command installed on these machines, with
ngspice 45, xschem, Verilator, Magic and the sky130A kit under $PDK_ROOT. Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the list of open items in signoff/pending, which `make test` prints.

## Simulation cost

One whole-macro run holds about 6,000 devices and takes 4.6 GB of memory, so
signoff/rawbit.toml runs four at a time (`JOBS ?= 4` in the Makefile; five would not
fit in 24 GB). signoff/slice.toml, whose column runs take 1.3 GB each, runs beside it on
two cores. `.ci/run` on a clean clone with an empty HOME took 2,832 s (47 minutes) of
wall time on this 8-core machine (2026-12-23, commit 264b5b8, inside the 60 minutes
aimed at): rawbit.toml's signoff run 46 minutes, slice.toml's 16 minutes beside it. CI
prints the table below at its end (`make runcost`), from the ngspice logs of the main
configuration's runs (CPU of the analyses; peak program size):

| bench | runs | CPU, min | longest run, min | peak memory, GB |
|---|---|---|---|---|
| macro_low | 6 | 87.8 | 15.6 | 4.60 |
| macro_fast | 5 | 71.2 | 14.9 | 4.60 |
| access_fast | 12 | 7.2 | 0.9 | 4.12 |
| access_low | 7 | 4.2 | 0.9 | 4.12 |
| energy | 1 | 0.6 | 0.8 | 4.12 |
| wm | 150 | 0.3 | 0.0 | 0.05 |
| snm | 150 | 0.2 | 0.0 | 0.04 |
| standby | 1 | 0.2 | 0.4 | 4.12 |
| droop | 1 | 0.1 | 0.1 | 0.90 |
| lvlup_hold | 2 | 0.0 | 0.0 | 0.05 |
| all | 335 | 171.7 | | |

In that run the low-mode access and column decks had TMAX 2.5 ns. They are back at
0.5 ns and 1 ns (design notes), and a second clean-clone CI of commit e9c5d0b took
3,152 s (53 minutes): access_low 7.4 CPU-minutes, all benches 192.9, slice.toml 20.5
minutes beside the main run, every verdict as above.

## Documents

- doc/design_review.rst: the reviews of the plan and of the first cut, each finding with the run that answers it.
- doc/design-notes.md: design failures met on the way, with cause and fix.
- doc/crossings.md: the crossing runs and the mode change (generated by benches/crossings.py).
- layout/README.md: how the slice is drawn, its area and the array's estimate.
- doc/slice_layout.png: the drawn slice (generated by layout/plot.py).
- doc/write_tt.png, doc/read_tt.png: a fast-mode write and read at tt, from the first cut's schematic (not yet remade).
