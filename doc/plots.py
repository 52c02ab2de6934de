"""Datasheet transients from the waves bench: python3 doc/plots.py RUN_FOLDER."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

NAMES = ["wlw5", "dt", "df", "t", "f", "re", "wlr5", "vg5", "qt", "qf", "sq0", "sq1", "do4"]
HERE = os.path.dirname(os.path.abspath(__file__))


def load(path):
    columns = {name: [] for name in NAMES}
    time = []
    with open(path) as handle:
        for line in handle:
            fields = [float(field) for field in line.split()]
            if len(fields) != 2 * len(NAMES):
                raise SystemExit(f"{path}: expected {2 * len(NAMES)} columns, found {len(fields)}")
            time.append(fields[0] * 1e9)
            for index, name in enumerate(NAMES):
                columns[name].append(fields[2 * index + 1])
    return time, columns


def window(time, columns, start, stop):
    keep = [index for index, value in enumerate(time) if start <= value <= stop]
    return [time[index] for index in keep], {name: [values[index] for index in keep]
                                              for name, values in columns.items()}


def figure(time, columns, panels, title, path, note):
    """One stacked panel for each group of traces."""
    fig, axes = plt.subplots(len(panels), 1, sharex=True, figsize=(6.4, 1.3 + 1.1 * len(panels)), dpi=80)
    for axis, names in zip(axes, panels):
        for name in names:
            axis.plot(time, columns[name], label=name.upper())
        axis.set_ylabel("V")
        axis.legend(fontsize=7, loc="center right")
    axes[0].set_title(title, fontsize=10)
    axes[-1].set_xlabel("time (ns)")
    fig.text(0.01, 0.005, note, fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: doc/plots.py RUN_FOLDER (the waves bench's tt folder)")
    folder = sys.argv[1]
    time, columns = load(os.path.join(folder, "waves.txt"))
    note = "schematic, tt, VDDM = VDDL = 1.8 V; signoff sim signoff/rawbit.toml waves --corner tt"

    # write of word 5 occupies cycles 0 to 2 after the 5 ns start
    t, c = window(time, columns, 4, 22)
    figure(t, c, [["dt", "df", "wlw5"], ["t", "f"]], "Write of 1 over a stored 0, fast mode",
           os.path.join(HERE, "write_tt.png"), note)

    # the last read, word 5, follows two writes and one read: cycles 11 to 16
    t, c = window(time, columns, 59, 86)
    figure(t, c, [["re", "wlr5", "vg5"], ["qt", "qf"], ["sq0", "sq1", "do4"]], "Read of 1, fast mode",
           os.path.join(HERE, "read_tt.png"), note)


if __name__ == "__main__":
    main()
