# ==============================================================================
# test_power.py   known-answer tests of the supply power figure
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import figures  # noqa: E402
import measure  # noqa: E402

PERIOD = 16e-6


def power_table(path, current, cycles=10.1, ready_from=0.0, drop=None):
    """power.txt of a run of cycles periods, with the supply current a function of time."""
    names = ["time", "idd", "vdd", "clk", "ready"]
    rows = []
    count = int(cycles * 400) + 1
    for index in range(count):
        time = cycles * PERIOD * index / (count - 1)
        clock = 1.8 if (time % PERIOD) < PERIOD / 2 else 0.0
        rows.append([time, current(time), 1.8, clock, 1.8 if time >= ready_from else 0.0])
    if drop:
        keep = [index for index, name in enumerate(names) if name != drop]
        names, rows = [names[index] for index in keep], [[row[index] for index in keep] for row in rows]
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def power_of(folder, capsys):
    figures.supply_power(folder)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return float(printed["power_mw"])


def test_steady_current(tmp_path, capsys):
    power_table(tmp_path / "power.txt", lambda time: 55e-6)
    assert power_of(tmp_path, capsys) == pytest.approx(0.099, rel=1e-6)


def test_only_the_last_four_cycles_count(tmp_path, capsys):
    # 1 mA during the first five and a half cycles, 50 uA afterwards
    power_table(tmp_path / "power.txt", lambda time: 1e-3 if time < 5.5 * PERIOD else 50e-6)
    assert power_of(tmp_path, capsys) == pytest.approx(0.09, rel=1e-3)


@pytest.mark.parametrize("high", [True, False])
def test_current_drawn_in_one_phase(tmp_path, capsys, high):
    # 200 uA while clk is high or low and nothing in the other phase: half of 0.36 mW
    def current(time):
        return 200e-6 if ((time % PERIOD) < PERIOD / 2) == high else 0.0
    power_table(tmp_path / "power.txt", current)
    assert power_of(tmp_path, capsys) == pytest.approx(0.18, rel=0.01)


def test_ready_low_in_the_window_fails(tmp_path):
    power_table(tmp_path / "power.txt", lambda time: 55e-6, ready_from=9 * PERIOD)
    with pytest.raises(measure.MeasureError):
        figures.supply_power(tmp_path)


def test_short_run_fails(tmp_path):
    power_table(tmp_path / "power.txt", lambda time: 55e-6, cycles=3.1)
    with pytest.raises(measure.MeasureError):
        figures.supply_power(tmp_path)


@pytest.mark.parametrize("missing", ["idd", "vdd", "clk", "ready"])
def test_missing_column_fails(tmp_path, missing):
    power_table(tmp_path / "power.txt", lambda time: 55e-6, drop=missing)
    with pytest.raises(measure.MeasureError):
        figures.supply_power(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        figures.supply_power(tmp_path)
