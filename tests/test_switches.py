# ==============================================================================
# test_switches.py   known-answer tests of the switch figures
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import figures  # noqa: E402
import measure  # noqa: E402

PERIOD = 16e-6
STOP   = 3 * PERIOD
COUNT  = 4801


def phase_level(time, name):
    """phi1 and phi1e high in the first half of each period, phi2 and phi2e in the second, reset once."""
    into = time % PERIOD
    if name in ("phi1", "phi1e"):
        return 1.8 if 0.1e-6 < into < 7.9e-6 else 0.0
    if name in ("phi2", "phi2e"):
        return 1.8 if 8.1e-6 < into < 15.9e-6 else 0.0
    return 1.8 if 2e-6 < time < 20e-6 else 0.0


def gate_level(time, phase, rate):
    """A gate lifted to 1.8 V at each rise of its phase and falling at rate (V/s) while it is high."""
    if phase_level(time, phase) < 0.9:
        return 0.0
    lifted = {"phi1": 0.1e-6, "phi1e": 0.1e-6, "phi2": 8.1e-6, "phi2e": 8.1e-6}
    start = 2e-6 if phase == "reset" else time - time % PERIOD + lifted[phase]
    return 1.8 - rate * (time - start)


def switch_table(path, rates, conductance=1e-3, drop=None):
    """switches.txt with every phase, every switch at one conductance and each gate falling at its rate."""
    names = ["time", "phi1", "phi1e", "phi2", "phi2e", "reset"]
    names += [f"{switch}_{device}" for switch, _, _ in figures.SWITCHES for device in ("gn", "gp")]
    names += [f"{gate}_vg" for gate, _ in figures.GATES]
    phases = dict(figures.GATES)
    rows = []
    for index in range(COUNT):
        time = STOP * index / (COUNT - 1)
        row = [time] + [phase_level(time, name) for name in names[1:6]]
        row += [conductance / 2] * (2 * len(figures.SWITCHES))
        row += [gate_level(time, phases[gate], rates.get(gate, 0.0)) for gate, _ in figures.GATES]
        rows.append(row)
    if drop:
        keep = [index for index, name in enumerate(names) if name != drop]
        names, rows = [names[index] for index in keep], [[row[index] for index in keep] for row in rows]
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures_of(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return found


@pytest.mark.parametrize("rates, worst", [({"s3": 50e3, "rp": 20e3}, 0.387), ({"s3": 20e3, "rp": 50e3}, 0.897)])
def test_worst_droop_in_both_orders(tmp_path, capsys, rates, worst):
    # s3 is read over 7.8 us phases and rp over the 18 us reset, each from 50 ns
    # after the lift to 10 ns before the end
    switch_table(tmp_path / "switches.txt", rates)
    figures.switches_low(tmp_path)
    found = figures_of(capsys.readouterr().out)
    assert found["gate_droop_v"] == pytest.approx(worst, abs=2e-3)
    assert found["s1p_droop_v"] == pytest.approx(0.0, abs=1e-9)
    assert found["ron_c_ns"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("missing", ["s4n_vg", "reset", "rp_gn"])
def test_missing_column_fails(tmp_path, missing):
    switch_table(tmp_path / "switches.txt", {}, drop=missing)
    with pytest.raises(measure.MeasureError):
        figures.switches_low(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        figures.switches_low(tmp_path)
