# ==============================================================================
# test_class_ab.py   known-answer tests of the class-AB figures
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import figures  # noqa: E402
import measure  # noqa: E402

PERIOD = 1e-6
SUPPLY = 1.8
STEPS  = (2.5e-6, 3.5e-6)     # falling edges that start the +0.8 V and -0.8 V phi2s
PULSE  = 20e-9                # each pulse peaks this long after its phi2 starts

# Rest and peak currents in uA, and the step (0 or 1) in which each peaks
SIDE_P = {"pullup": (250, 500, 0), "mirror": (30, 90, 1), "sink": (220, 242, 1)}
SIDE_N = {"pullup": (250, 400, 1), "mirror": (40, 140, 0), "sink": (210, 220.5, 0)}


def clock(time):
    return SUPPLY if (time % PERIOD) < PERIOD / 2 else 0.0


def given(time):
    if 1.75e-6 <= time < 2.75e-6:
        return 0.8
    if 2.75e-6 <= time < 3.75e-6:
        return -0.8
    return 0.0


def pulse(time, rest, peak, step):
    """Rest level with a triangle 20 ns wide at the base, peaking at a sample time."""
    distance = abs(time - (STEPS[step] + PULSE))
    return (rest + (peak - rest) * max(0.0, 1 - distance / 10e-9)) * 1e-6


def class_ab_table(sides=(SIDE_P, SIDE_N), wake_glitch=True):
    times = [index * 1e-9 for index in range(4201)]
    out = []
    for time in times:
        level = 0.0
        for start in STEPS:
            step = 0.5 * given(start - 2e-9)
            if time >= start + PERIOD / 2:
                level += step
            elif time > start:
                level += step * (1 - math.exp(-(time - start) / 10e-9))
        out.append(level)
    table = {"time": times, "out_diff": out, "in_diff": [given(time) for time in times],
             "clk": [clock(time) for time in times],
             "ready": [SUPPLY if time >= 1e-6 else 0.0 for time in times]}
    for side, currents in zip(("p", "n"), sides):
        for device, (rest, peak, step) in currents.items():
            table[f"{device}_{side}"] = [pulse(time, rest, peak, step) for time in times]

    # A wake-up surge outside the step must not count as a peak
    if wake_glitch:
        for index, time in enumerate(times):
            if 0.6e-6 <= time <= 0.7e-6:
                table["mirror_p"][index] = 900e-6
    return table


def swapped(table):
    """The same run with the sides exchanged."""
    result = dict(table)
    for device in ("pullup", "mirror", "sink"):
        result[f"{device}_p"], result[f"{device}_n"] = table[f"{device}_n"], table[f"{device}_p"]
    return result


# ------------------------------------------------------------------------------
# Each side
# ------------------------------------------------------------------------------

def test_each_side_of_a_known_run():
    sides = figures.class_ab_sides(class_ab_table())
    side_p, side_n = sides["p"], sides["n"]

    assert side_p["pullup"]["quiescent"] == pytest.approx(250e-6, rel=1e-6)
    assert side_p["pullup"]["peak"] == pytest.approx(500e-6, rel=1e-6)
    assert side_p["pullup"]["ratio"] == pytest.approx(2.0, rel=1e-6)
    assert side_p["pullup"]["when"] == pytest.approx(STEPS[0] + PULSE, abs=1e-12)
    assert side_p["mirror"]["ratio"] == pytest.approx(3.0, rel=1e-6)
    assert side_p["sink"]["ratio"] == pytest.approx(1.1, rel=1e-6)
    assert side_p["pulldown"]["quiescent"] == pytest.approx(250e-6, rel=1e-6)
    assert side_p["pulldown"]["peak"] == pytest.approx(332e-6, rel=1e-6)
    assert side_p["pulldown"]["ratio"] == pytest.approx(1.328, rel=1e-6)
    assert side_p["share_rest"] == pytest.approx(12.0, rel=1e-6)
    assert side_p["share_peak"] == pytest.approx(100 * 90 / 332, rel=1e-6)

    assert side_n["pullup"]["ratio"] == pytest.approx(1.6, rel=1e-6)
    assert side_n["pullup"]["when"] == pytest.approx(STEPS[1] + PULSE, abs=1e-12)
    assert side_n["mirror"]["quiescent"] == pytest.approx(40e-6, rel=1e-6)
    assert side_n["mirror"]["ratio"] == pytest.approx(3.5, rel=1e-6)
    assert side_n["sink"]["ratio"] == pytest.approx(1.05, rel=1e-6)
    assert side_n["pulldown"]["peak"] == pytest.approx(360.5e-6, rel=1e-6)
    assert side_n["share_rest"] == pytest.approx(16.0, rel=1e-6)
    assert side_n["share_peak"] == pytest.approx(100 * 140 / 360.5, rel=1e-6)


def test_quiescent_is_the_mean_of_the_period_before_the_step():
    table = class_ab_table()
    times = table["time"]

    # A ripple of +-10 uA over the first half of the period averages to zero there
    for index, time in enumerate(times):
        if 1.5e-6 <= time < 2.0e-6:
            table["sink_p"][index] += 10e-6 * math.sin(2 * math.pi * (time - 1.5e-6) / 0.5e-6)

    # and a step of 20 uA over its second half adds 10 uA to the mean
    for index, time in enumerate(times):
        if 2.0e-6 <= time < 2.5e-6:
            table["pullup_n"][index] += 20e-6
    sides = figures.class_ab_sides(table)
    assert sides["p"]["sink"]["quiescent"] == pytest.approx(220e-6, rel=1e-4)
    assert sides["n"]["pullup"]["quiescent"] == pytest.approx(260e-6, rel=1e-3)


# ------------------------------------------------------------------------------
# Worse side
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("exchange", [False, True])
def test_worse_side_in_both_orders(exchange):
    table = class_ab_table()
    sides = figures.class_ab_sides(swapped(table) if exchange else table)
    worse = figures.worse_side(sides)
    assert worse["pullup"]["ratio"] == pytest.approx(1.6, rel=1e-6)
    assert worse["pullup"]["peak"] == pytest.approx(400e-6, rel=1e-6)
    assert worse["mirror"]["ratio"] == pytest.approx(3.0, rel=1e-6)
    assert worse["mirror"]["quiescent"] == pytest.approx(30e-6, rel=1e-6)
    assert worse["sink"]["ratio"] == pytest.approx(1.05, rel=1e-6)
    assert worse["pulldown"]["ratio"] == pytest.approx(1.328, rel=1e-6)
    assert worse["share_rest"] == pytest.approx(16.0, rel=1e-6)
    assert worse["share_peak"] == pytest.approx(100 * 90 / 332, rel=1e-6)
    assert sides["n" if exchange else "p"]["pullup"]["ratio"] == pytest.approx(2.0, rel=1e-6)


def test_figures_printed_from_a_run_folder(tmp_path, capsys):
    table = class_ab_table()
    names = list(table)
    rows = zip(*(table[name] for name in names))
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (tmp_path / "class_ab.txt").write_text("\n".join(lines) + "\n")
    figures.class_ab(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mirror_ratio"]) == pytest.approx(3.0, rel=1e-5)
    assert float(printed["mirror_ratio_n"]) == pytest.approx(3.5, rel=1e-5)
    assert float(printed["pullup_ratio"]) == pytest.approx(1.6, rel=1e-5)
    assert float(printed["pulldown_ratio"]) == pytest.approx(1.328, rel=1e-5)
    assert float(printed["pullup_peak_ua_p"]) == pytest.approx(500, rel=1e-5)
    assert float(printed["mirror_quiescent_ua_n"]) == pytest.approx(40, rel=1e-5)
    assert float(printed["mirror_share_rest_pct"]) == pytest.approx(16.0, rel=1e-5)


# ------------------------------------------------------------------------------
# Inputs that give no figure
# ------------------------------------------------------------------------------

def test_reversed_current_fails():
    table = class_ab_table()
    table["pullup_n"] = [-value for value in table["pullup_n"]]
    with pytest.raises(measure.MeasureError, match="pullup_n"):
        figures.class_ab_sides(table)


def test_missing_column_fails():
    table = class_ab_table()
    del table["sink_n"]
    with pytest.raises(measure.MeasureError):
        figures.class_ab_sides(table)


def test_run_without_the_step_fails():
    table = class_ab_table()
    table["in_diff"] = [value * 0.1 for value in table["in_diff"]]
    with pytest.raises(measure.MeasureError):
        figures.class_ab_sides(table)


def test_ready_low_before_the_step_fails():
    table = class_ab_table()
    table["ready"] = [SUPPLY if time >= 1.8e-6 else 0.0 for time in table["time"]]
    with pytest.raises(measure.MeasureError):
        figures.class_ab_sides(table)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        figures.class_ab(tmp_path)
    (tmp_path / "class_ab.txt").write_text("time out_diff in_diff clk ready\n0 0 0 0 0\n1e-9 0 x 0 0\n")
    with pytest.raises(measure.MeasureError):
        figures.class_ab(tmp_path)


def test_window_peak():
    times = [0, 1, 2, 3, 4, 5]
    values = [9, 1, 3, 2, 7, 8]
    assert measure.window_peak(times, values, [(1, 3)]) == (3, 2)
    assert measure.window_peak(times, values, [(1, 2), (4, 4)]) == (7, 4)
    with pytest.raises(measure.MeasureError):
        measure.window_peak(times, values, [(1.2, 1.8)])
