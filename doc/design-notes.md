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
