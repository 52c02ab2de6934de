"""Run a command bench's program and keep its CPU time, wall time and peak memory.

    python3 -m rawbit.cost PROGRAM [ARGUMENTS...]

The figures go to $SIGNOFF_DIR/cost.txt, which rawbit.runcost reads for runs that are
not one ngspice log. The program's exit status is passed on.
"""

import os
import resource
import subprocess
import sys
import time


def write_cost(path, cpu_s, elapsed_s, peak_mb):
    with open(path, "w") as handle:
        handle.write(f"cpu_s = {cpu_s:.3f}\n")
        handle.write(f"elapsed_s = {elapsed_s:.3f}\n")
        handle.write(f"peak_mb = {peak_mb:.1f}\n")


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m rawbit.cost PROGRAM [ARGUMENTS...]")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise SystemExit("rawbit.cost: SIGNOFF_DIR is not a folder")
    start = time.monotonic()
    status = subprocess.call(argv[1:])
    elapsed = time.monotonic() - start
    # Every descendant that was waited for; ru_maxrss is the largest one's, in kB
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_cost(os.path.join(folder, "cost.txt"), usage.ru_utime + usage.ru_stime,
               elapsed, usage.ru_maxrss / 1000.0)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
