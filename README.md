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
| rk_cell | xschem/rk_cell.sch | the 16T cell, every device minimum |
| rk_pre | xschem/rk_pre.sch | PCB regenerated on VDDM, one precharge PMOS a read rail |
| rk_wdrv | xschem/rk_wdrv.sch | dual-rail write driver: DT = WEN and WD, DF = WEN and not WD |
| rk_sense | xschem/rk_sense.sch | a static inverter on each read rail: SQ1 = not QF, SQ0 = not QT |
| rk_lvlup | xschem/rk_lvlup.sch | static set/reset latch on VDDL, the read data DO |
| rk_row_* | xschem/rk_row_*.sch | decoder gates, word-line drivers, VG driver |
| rk_quad, rk_slice, rk_column, rk_rowdec, rk_macro | spice/ | the levels above, with wire estimates |
| rk_ctrl | rtl/rk_ctrl.sv | phase controller, phase lengths per mode as parameters |
| rk_bench | benches/tb/ | pattern sequencer and checker around rk_ctrl, for d_cosim |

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

All figures below come from one `signoff run signoff/rawbit.toml -j 4` of this tree on
2026-12-22, on the schematic netlists (the column slice is not drawn yet, so rows that
the specification sets on the extracted slice are met on the schematic only). Corners:
tt 27 C, ss_cold 0 C, ff_hot 70 C, sf_cold 0 C, fs_hot 70 C, with VDDL 1.62 to 1.98 V and
VDDM at each mode's end of range; the cell margins take the lowest of 30 fixed-seed
mismatch samples at every corner.

| row | limit | worst | where | source |
|---|---|---|---|---|
| Bit errors, fast mode, whole macro, every corner | 0 | 0 | all five corners | schematic |
| Bit errors, low mode, whole macro, every corner | 0 | 0 | all five corners | schematic |
| Bit errors, low mode at VDDM 0.8 V, tt (stretch) | 0 | 0 | tt | schematic |
| Read access, fast mode | 5 ns | 1.48 ns | ss_cold, 0 C | schematic |
| Read access, low mode | 100 ns | 17.7 ns | ss_cold | schematic |
| Write margin at 0.95 V | at least 200 mV | 221 mV | fs_hot, sample 19 | schematic |
| Hold SNM at 0.95 V | at least 150 mV | 212 mV | fs_hot, sample 7 | schematic |
| Bit-line droop, low mode, one read window | 10% of VDDM | 0.78% | ff_hot | schematic |
| Standby current, VDDM 1.0 V | 100 nA | 10.4 nA | tt | schematic |
| Read energy, 16 bits, VDDM 1.8 V | 6 pJ | 3.96 pJ | tt | schematic |
| Read access, low mode, VDDM 0.95 V with VDDL 1.98 V | 100 ns | 17.1 ns | ss_cold | schematic (project row) |
| Read access, fast mode, VDDM 1.98 V with VDDL 1.62 V | 5 ns | 0.99 ns | fs_hot | schematic (project row) |
| Read-data latch idle 10 us, drift of DO | 10% of VDDL | 0.011% | ff_hot | schematic (project row) |

The model rows, the controller's bench, reset test and flow, the drawn slice, the
datasheet and two of the planted faults are not built yet; they are listed in
signoff/pending with their reasons, and that run ends SIGNOFF OPEN.

## Commands

Everything builds from source: xschem netlists the leaf cells into build/xschem,
Verilator builds the bench for d_cosim into build/tb.

    make          # the main job: both whole-macro benches at tt, printing their bit errors
    make test     # what CI runs: build, unit tests, then signoff run on every configuration in signoff/

Other targets: `make netlists`, `make tb`, `make unit`, `make signoff`, `make plots` (the
datasheet transients in doc/), `make ic` (the droop bench's initial conditions).

The project needs `signoff`, the sign-off command installed on these machines, with
ngspice 45, xschem, Verilator and the sky130A kit under $PDK_ROOT. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the list of open items in signoff/pending, which `make test` prints.

## Simulation cost

One whole-macro run holds about 6,000 devices and takes 4.6 GB of memory, so signoff
runs four at a time (`JOBS ?= 4` in the Makefile; five would not fit in 24 GB). Measured
at tt, four runs sharing the machine, each on one thread: macro_fast (1.36 us) 838 s
and macro_low (6.0 us) 901 s of elapsed time, from the ngspice logs of the run above. The whole signoff run took 50 minutes of
wall time and 186 minutes of CPU on 8 cores. `.ci/run` on a clean clone with an empty
HOME took 3,285 s (55 minutes) on the same 8-core machine, over the 45 minutes aimed at
and inside CI's limit of 120; it prints its wall time at the end.

## Documents

- doc/design_review.rst: the review of the plan, each finding with the run that answers it.
- doc/design-notes.md: design failures met on the way, with cause and fix.
- doc/write_tt.png, doc/read_tt.png: a fast-mode write and read at tt (schematic).
