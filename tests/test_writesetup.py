import os

import pytest

from rawbit.writesetup import MeasurementError, main, measure, read_lines

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDDM = 1.0
VDDL = 1.8
STEP = 0.1e-9
END = 60e-9


def ramp(start, stop, begin, length):
    """A linear edge from start to stop over length seconds from begin."""
    def value(t):
        if t <= begin:
            return start
        if t >= begin + length:
            return stop
        return start + (stop - start) * (t - begin) / length
    return value


def steps(levels):
    """A piecewise-constant signal: levels is [(from time, value), ...] with sharp 0.1 ns edges."""
    def value(t):
        level = levels[0][1]
        for moment, new in levels[1:]:
            if t >= moment + 0.1e-9:
                level = new
            elif t > moment:
                level = level + (new - level) * (t - moment) / 0.1e-9
                break
            else:
                break
        return level
    return value


def two_writes(dt_rise_ns=(2.0, 2.0), df_rise_ns=2.0, wlw_at_ns=(15.0, 45.0)):
    """One column writing 1 (WEN and WD rise at 5 ns) then 0 (WD falls at 35 ns).

    DT rises over dt_rise_ns[0] from 5 ns and falls over dt_rise_ns[1] from 35 ns; DF rises over
    df_rise_ns from 35 ns; WLW0 rises at wlw_at_ns[0] and WLW10 at wlw_at_ns[1], in 1 ns
    (so each passes 10% of VDDM 0.1 ns later)."""
    signals = {
        "v(vddm)": lambda t: VDDM,
        "v(vddl)": lambda t: VDDL,
        "v(wen)": steps([(0, 0.0), (5e-9, VDDL)]),
        "v(wd0)": steps([(0, 0.0), (5e-9, VDDL), (35e-9, 0.0)]),
        "v(wlw0)": steps([(0, 0.0)]) if wlw_at_ns[0] is None else
        lambda t: ramp(0.0, VDDM, wlw_at_ns[0] * 1e-9, 1e-9)(t) if t < 25e-9 else
        ramp(VDDM, 0.0, 25e-9, 1e-9)(t),
        "v(wlw10)": lambda t: ramp(0.0, VDDM, wlw_at_ns[1] * 1e-9, 1e-9)(t),
        "v(xcol.dt)": lambda t: ramp(0.0, VDDM, 5e-9, dt_rise_ns[0] * 1e-9)(t) if t < 35e-9 else
        ramp(VDDM, 0.0, 35e-9, dt_rise_ns[1] * 1e-9)(t),
        "v(xcol.df)": ramp(0.0, VDDM, 35e-9, df_rise_ns * 1e-9),
    }
    count = int(round(END / STEP))
    vectors = {"time": [index * STEP for index in range(count + 1)]}
    for name, signal in signals.items():
        vectors[name] = [signal(t) for t in vectors["time"]]
    return vectors


def write_file(path, vectors):
    names = list(vectors)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for index in range(len(vectors["time"])):
            handle.write(" ".join(f"{vectors[name][index]:.8e}" for name in names) + "\n")


# KNOWN ANSWERS
def test_a_line_settled_before_the_word_line():
    # DT at 90% 1.8 ns after 5 ns; WLW0 past 10% at 15.1 ns: 8.3 ns of set-up
    results = measure(two_writes())
    first = [row for row in results if row[1] == 1 and row[3] == "v(xcol.dt)"]
    assert first[0][0] == pytest.approx(8.3e-9, abs=0.02e-9)


def test_a_line_still_moving_as_the_word_line_rises_is_negative():
    # DF rises over 20 ns from 35 ns, 90% at 53 ns; WLW10 past 10% at 45.1 ns
    least = measure(two_writes(df_rise_ns=20.0))[0]
    assert least[3] == "v(xcol.df)"
    assert least[1] == 2
    assert least[0] == pytest.approx(-7.9e-9, abs=0.02e-9)


def test_a_falling_line_is_timed_to_ten_percent():
    # DT falls over 4 ns from 35 ns, 10% at 38.6 ns; WLW10 past 10% at 45.1 ns
    results = measure(two_writes(dt_rise_ns=(2.0, 4.0), df_rise_ns=1.0))
    fall = [row for row in results if row[1] == 2 and row[3] == "v(xcol.dt)"][0]
    assert fall[0] == pytest.approx(6.5e-9, abs=0.02e-9)
    assert fall[4] == 0.0


def test_a_line_that_does_not_move_counts_from_the_data_change():
    # DF stays at 0 in the first write: settled since WEN rose at 5.05 ns (its midpoint)
    results = measure(two_writes())
    still = [row for row in results if row[1] == 1 and row[3] == "v(xcol.df)"][0]
    assert still[0] == pytest.approx(10.05e-9, abs=0.05e-9)


def test_the_least_margin_wins_in_either_order():
    late_first = measure(two_writes(dt_rise_ns=(9.0, 2.0), df_rise_ns=3.0))[0]
    assert late_first[1] == 1 and late_first[3] == "v(xcol.dt)"
    late_second = measure(two_writes(dt_rise_ns=(3.0, 2.0), df_rise_ns=9.0))[0]
    assert late_second[1] == 2 and late_second[3] == "v(xcol.df)"


def test_main_prints_the_figure(tmp_path, capsys):
    path = tmp_path / "write_lines.txt"
    write_file(path, two_writes(df_rise_ns=20.0))
    assert main(["writesetup", str(path)]) == 0
    out = capsys.readouterr().out
    assert "setup_ns = -7.9" in out
    assert "late_lines = 1" in out
    assert (tmp_path / "write_setup.txt").read_text().splitlines()[1].startswith("-7.9")


# MISSING OR GARBLED INPUT
def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing data file"):
        read_lines(str(tmp_path / "absent.txt"))
    assert main(["writesetup", str(tmp_path / "absent.txt")]) == 1


def test_a_garbled_file_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        read_lines(os.path.join(CASES, "writesetup_garbled.txt"))


def test_a_short_row_fails():
    with pytest.raises(MeasurementError, match="columns"):
        read_lines(os.path.join(CASES, "writesetup_short_row.txt"))


def test_no_word_line_rise_fails():
    vectors = two_writes()
    vectors["v(wlw0)"] = [0.0] * len(vectors["time"])
    vectors["v(wlw10)"] = [0.0] * len(vectors["time"])
    with pytest.raises(MeasurementError, match="no write word line"):
        measure(vectors)


def test_a_word_line_with_wen_low_fails():
    vectors = two_writes()
    vectors["v(wen)"] = [0.0] * len(vectors["time"])
    with pytest.raises(MeasurementError, match="WEN low"):
        measure(vectors)


def test_a_missing_data_vector_fails():
    vectors = two_writes()
    del vectors["v(wd0)"]
    with pytest.raises(MeasurementError, match="wd0"):
        measure(vectors)
