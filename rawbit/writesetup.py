"""Write data set-up: how long every data line has been settled when its write word line rises."""

import os
import re
import sys

from rawbit.wrdata import numbers


# A line is settled within this fraction of VDDM of its rail, and a word line has risen
# once it leaves the same fraction.
BAND = 0.1
LINE = re.compile(r"^v\((?:xcol|xload(\d+))\.(dt|df)\)$")
WORD_LINE = re.compile(r"^v\(wlw(\d+)\)$")


class MeasurementError(Exception):
    pass


def read_lines(path):
    """Vectors by name from a headed ngspice wrdata file on one time scale
    (set wr_vecnames, set wr_singlescale)."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2 or header[0] != "time":
            raise MeasurementError(f"{path}: no header of vector names")
        vectors = {name: [] for name in header}
        for number, line in enumerate(handle, 2):
            values = numbers(path, number, line, len(header), MeasurementError)
            for name, value in zip(header, values or []):
                vectors[name].append(value)
    if len(vectors["time"]) < 10:
        raise MeasurementError(f"{path}: only {len(vectors['time'])} rows")
    return vectors


def crossings(time, values, level):
    """Times at which values cross level, each as (time, rising), interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            found.append((time[index - 1] + fraction * (time[index] - time[index - 1]), after >= 0))
    return found


def value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            span = time[index] - time[index - 1]
            if span <= 0:
                return values[index]
            fraction = (moment - time[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def median(values):
    ordered = sorted(values)
    return ordered[len(ordered) // 2]


def writes(vectors, vddm):
    """(time, row) of every word-line rise past BAND of VDDM, in order."""
    found = []
    for name, values in vectors.items():
        match = WORD_LINE.match(name)
        if match:
            for moment, rising in crossings(vectors["time"], values, BAND * vddm):
                if rising:
                    found.append((moment, int(match.group(1))))
    if not found:
        raise MeasurementError("no write word line rises")
    return sorted(found)


def settled_margin(time, values, target, band, start, rise, limit):
    """Time from the line's last entry into band of target to rise (negative when it enters
    after rise). A line in band since start counts from start; one that has not entered by
    limit counts from limit."""
    outside = [abs(value - target) - band for value in values]
    edges = crossings(time, outside, 0.0)
    if value_at(time, outside, rise) <= 0:
        entries = [moment for moment, rising in edges if not rising and start <= moment <= rise]
        return rise - (entries[-1] if entries else start)
    entries = [moment for moment, rising in edges if not rising and rise < moment <= limit]
    return rise - (entries[0] if entries else limit)


def measure(vectors):
    """Rows (margin in s, write number, row, line name, target in V), least margin first."""
    for name in ("time", "v(vddm)", "v(vddl)", "v(wen)"):
        if name not in vectors:
            raise MeasurementError(f"no vector {name}")
    time = vectors["time"]
    vddm = median(vectors["v(vddm)"])
    vddl = median(vectors["v(vddl)"])
    lines = [(name, int(match.group(1) or 0), match.group(2))
             for name, match in ((name, LINE.match(name)) for name in vectors) if match]
    if not lines:
        raise MeasurementError("no data line vectors")
    events = writes(vectors, vddm)

    # data changes at the pins, which start each write's settling
    changes = {}
    for column in {column for _, column, _ in lines}:
        name = f"v(wd{column})"
        if name not in vectors:
            raise MeasurementError(f"no vector {name}")
        changes[column] = sorted(moment for moment, _ in
                                 crossings(time, vectors[name], vddl / 2)
                                 + crossings(time, vectors["v(wen)"], vddl / 2))

    results = []
    for number, (rise, row) in enumerate(events, 1):
        if value_at(time, vectors["v(wen)"], rise) < vddl / 2:
            raise MeasurementError(f"write {number}: WEN low as WLW{row} rises at {rise * 1e9:.3f} ns")
        limit = events[number][0] if number < len(events) else time[-1]
        for name, column, side in lines:
            before = [moment for moment in changes[column] if moment < rise]
            after = [moment for moment in changes[column] if moment > rise]
            start = before[-1] if before else time[0]
            data = value_at(time, vectors[f"v(wd{column})"], rise) > vddl / 2
            target = vddm if data == (side == "dt") else 0.0
            margin = settled_margin(time, vectors[name], target, BAND * vddm, start, rise,
                                    min([limit] + after))
            results.append((margin, number, row, name, target))
    return sorted(results)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "write_lines.txt")
    try:
        results = measure(read_lines(path))
    except MeasurementError as error:
        print(f"writesetup: {error}", file=sys.stderr)
        return 1
    least = results[0]
    with open(os.path.join(os.path.dirname(path) or ".", "write_setup.txt"), "w") as report:
        report.write("margin_ns write row line target_v\n")
        for margin, number, row, name, target in results:
            report.write(f"{margin * 1e9:.4f} {number} {row} {name} {target:.3f}\n")
    print(f"least set-up: write {least[1]} into row {least[2]}, {least[3]} to {least[4]:.3f} V")
    print(f"setup_ns = {least[0] * 1e9:.4f}")
    print(f"late_lines = {sum(1 for result in results if result[0] < 0)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
