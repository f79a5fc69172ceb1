# ==============================================================================
# test_plots.py   known-answer tests of the datasheet's plot figures
# ==============================================================================

import cmath
import math
import sys
import types
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_class_ab import class_ab_table  # noqa: E402

CASES  = ROOT / "tests" / "cases"
PERIOD = 1e-6
SUPPLY = 1.8


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def clock(time):
    return SUPPLY if (time % PERIOD) < PERIOD / 2 else 0.0


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def test_bench_folder_in_both_layouts(tmp_path):
    full = tmp_path / "full" / "settle_fast" / "tt"
    single = tmp_path / "single" / "settle_fast" / "spec" / "settle_fast" / "tt"
    full.mkdir(parents=True)
    single.mkdir(parents=True)
    assert plots.bench_folder(tmp_path / "full", "settle_fast", "tt") == full
    assert plots.bench_folder(tmp_path / "single", "settle_fast", "tt") == single
    with pytest.raises(MeasureError):
        plots.bench_folder(tmp_path / "full", "settle_slow", "tt")
    with pytest.raises(MeasureError):
        plots.bench_folder(tmp_path / "full", "settle_fast", "ss_hot")


def test_circuit_source_and_corner(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench ac_fast\n* ota_core, extracted by Magic\n"
                                          ".subckt ota_core vdd vss\n.ends\n")
    (tmp_path / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.temp 27\n")
    assert plots.circuit_source(tmp_path) == "extracted core"
    assert plots.corner_label(tmp_path) == "tt, 1.8 V, 27 C"
    (tmp_path / "cells.spice").write_text("* ota_core\n.subckt ota_core vdd vss\n.ends\n")
    assert plots.circuit_source(tmp_path) == "core schematic"


def test_unknown_source_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.circuit_source(tmp_path)
    (tmp_path / "cells.spice").write_text("* cmfb1\n.subckt cmfb1 vdd vss\n.ends\n")
    with pytest.raises(MeasureError):
        plots.circuit_source(tmp_path)


def test_missing_run_fails_before_drawing(tmp_path):
    with pytest.raises(MeasureError):
        plots.main([str(tmp_path), "--skip-spectrum", "--out", str(tmp_path / "png")])
    assert not (tmp_path / "png").exists()


def test_garbled_bench_file_fails(tmp_path):
    folder = tmp_path / "settle_fast" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* ota_core, extracted by Magic\n.subckt ota_core vdd vss\n.ends\n")
    (folder / "settle.txt").write_text("time out_diff in_diff clk ready\n0 0 0 0 0\n1e-9 0 0 x 0\n")
    with pytest.raises(MeasureError):
        plots.main([str(tmp_path), "--skip-spectrum", "--out", str(tmp_path / "png")])
    assert not (tmp_path / "png").exists()


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_table(taus):
    """Steps of 0.8 V and -0.8 V, each settling in its phi2 with its own time constant."""
    def given(time):
        if 1.25e-6 <= time < 2.25e-6:
            return 0.8
        if 2.25e-6 <= time < 3.25e-6:
            return -0.8
        return 0.0

    starts = [1.5e-6, 2.5e-6]
    times = [index * 1e-9 for index in range(4201)]
    out = []
    for time in times:
        level = 0.0
        for start, tau in zip(starts, taus):
            step = 0.5 * given(start - 2e-9)
            if time >= start + PERIOD / 2:
                level += step
            elif time > start:
                level += step * (1 - math.exp(-(time - start) / tau))
        out.append(level)
    return {"time": times, "out_diff": out, "in_diff": [given(time) for time in times],
            "clk": [clock(time) for time in times], "ready": [SUPPLY] * len(times)}


@pytest.mark.parametrize("taus", [(10e-9, 20e-9), (20e-9, 10e-9)])
def test_slowest_step_from_the_falling_edge(taus):
    cases = plots.step_cycles(settle_table(taus))
    assert len(cases) == 2
    assert [case["start"] * 1e6 for case in cases] == pytest.approx([1.5, 2.5], abs=1e-3)
    assert [case["band"] for case in cases] == pytest.approx([0.4e-3, 0.4e-3], rel=1e-3)
    worst = plots.slowest(cases)
    assert worst["settle"] == pytest.approx(20e-9 * math.log(1000), rel=0.02)
    assert worst["start"] == pytest.approx(1.5e-6 if taus[0] > taus[1] else 2.5e-6, abs=1e-9)


def test_run_without_the_step_fails():
    table = settle_table((10e-9, 10e-9))
    table["in_diff"] = [value * 0.1 for value in table["in_diff"]]
    with pytest.raises(MeasureError):
        plots.step_cycles(table)


# ------------------------------------------------------------------------------
# Open loop and noise
# ------------------------------------------------------------------------------

def two_pole_table(pole1, pole2, gain, phase_offset=0.0):
    frequencies = [10 ** (index / 40 - 2) for index in range(441)]
    responses = [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequencies]
    phases, last = [], 0.0
    for response in responses:
        angle = math.degrees(cmath.phase(response))
        angle += 360 * round((last - angle) / 360)
        phases.append(angle)
        last = angle
    return {"frequency": frequencies,
            "gain_mag": [20 * math.log10(abs(response)) for response in responses],
            "gain_phase": [angle + phase_offset for angle in phases]}


def test_unity_crossing_and_margin_of_two_poles():
    # With the second pole at the gain-bandwidth product, (f/p2)^2 solves x^2 (1 + x^2) = 1
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    marks = plots.open_loop_figures(two_pole_table(100.0, 1e7, 1e5, phase_offset=-0.3))
    assert marks["gain_db"] == pytest.approx(100.0, abs=0.01)
    assert marks["unity_hz"] == pytest.approx(ratio * 1e7, rel=0.01)
    assert marks["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.1)


def test_response_that_never_crosses_fails():
    with pytest.raises(MeasureError):
        plots.open_loop_figures(two_pole_table(100.0, 1e7, 1e-2))


def test_noise_density_is_differential():
    frequencies, density = plots.input_density({"frequency": [1e3, 1e5, 1e7], "input_noise": [15e-9] * 3})
    assert frequencies == [1e3, 1e5, 1e7]
    assert density == pytest.approx([30e-9] * 3)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def wake_table(ready_at):
    times = [index * 2e-9 for index in range(4001)]
    return {"time": times,
            "clk": [clock(time) for time in times],
            "ready": [SUPPLY if time >= ready_at else 0.0 for time in times],
            "bound_a": [1.0 if time >= 1.2e-6 else 0.0 for time in times],
            "event_b": [1.0 if time >= 2.52e-6 else 0.0 for time in times]}


def test_wake_marks():
    marks = plots.wake_marks(wake_table(4.5e-6), [{"name": "event_a", "cycles": 3.0},
                                                  {"name": "event_b", "cycles": 2.48}])
    assert marks["fall"] == pytest.approx(1.2e-6, abs=2e-9)
    assert marks["rise"] == pytest.approx(2.52e-6, abs=2e-9)
    assert marks["ready"] == pytest.approx(4.5e-6, abs=2e-9)
    assert marks["period"] == pytest.approx(PERIOD, rel=1e-3)
    assert marks["settled"] == pytest.approx(5.0e-6, abs=3e-9)


def test_wake_without_its_case_or_ready_fails():
    with pytest.raises(MeasureError):
        plots.wake_marks(wake_table(4.5e-6), [{"name": "event_a", "cycles": 2.48}])
    with pytest.raises(MeasureError):
        plots.wake_marks(wake_table(9e-6), [{"name": "event_b", "cycles": 2.48}])


# ------------------------------------------------------------------------------
# Loop spectrum
# ------------------------------------------------------------------------------

def test_spectrum_case():
    marks = plots.spectrum_marks(plots.read_columns(CASES / "spectrum.txt"))
    assert marks == {"peak_hz": 120.0, "peak_dbfs": -6.1, "band_hz": 256.0}


def test_missing_spectrum_fails_unless_skipped(tmp_path):
    with pytest.raises(MeasureError, match="skip-spectrum"):
        plots.spectrum_file(tmp_path, "tt", None)
    with pytest.raises(MeasureError):
        plots.spectrum_file(tmp_path, "tt", tmp_path / "absent.txt")
    assert plots.spectrum_file(tmp_path, "tt", CASES / "spectrum.txt") == CASES / "spectrum.txt"


@pytest.mark.parametrize("text", [
    "frequency magnitude_dbfs\n0 -150\n16 x\n",
    "frequency magnitude_dbfs\n0 -150\n16\n",
    "frequency level\n0 -150\n16 -140\n",
    "frequency magnitude_dbfs\n16 -150\n0 -140\n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        plots.spectrum_marks(plots.read_columns(path))


# ------------------------------------------------------------------------------
# Class-AB action
# ------------------------------------------------------------------------------

def test_class_ab_marks():
    marks = plots.class_ab_marks(class_ab_table())
    assert marks["side"] == "p"
    (rising, up), (falling, down) = marks["steps"]
    assert (up, down) == (pytest.approx(0.8), pytest.approx(-0.8))
    assert rising["start"] == pytest.approx(2.5e-6, abs=2e-9)
    assert falling["start"] == pytest.approx(3.5e-6, abs=2e-9)
    assert marks["figures"]["pullup"]["ratio"] == pytest.approx(2.0, rel=1e-6)
    assert marks["figures"]["mirror"]["ratio"] == pytest.approx(3.0, rel=1e-6)
    assert plots.class_ab_marks(class_ab_table(), "n")["figures"]["mirror"]["ratio"] == pytest.approx(3.5, rel=1e-6)


def test_class_ab_without_a_negative_step_fails():
    table = class_ab_table()
    table["in_diff"] = [abs(value) for value in table["in_diff"]]
    with pytest.raises(MeasureError):
        plots.class_ab_marks(table)


def test_core_placed_by_the_deck(tmp_path):
    (tmp_path / "cells.spice").write_text("* cmfb1\n.subckt cmfb1 vdd vss\n.ends\n")
    (tmp_path / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.subckt first_stage vdd vss\n.ends\n"
                                     ".subckt second_stage vdd vss\n.ends\n")
    assert plots.circuit_source(tmp_path) == "core schematic"
    (tmp_path / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.subckt second_stage vdd vss\n.ends\n")
    with pytest.raises(MeasureError):
        plots.circuit_source(tmp_path)


def test_class_ab_drawn_alone(tmp_path, monkeypatch):
    folder = tmp_path / "class_ab" / "tt"
    folder.mkdir(parents=True)
    table = class_ab_table()
    write_table(folder / "class_ab.txt", table)
    (folder / "cells.spice").write_text("* cmfb2\n.subckt cmfb2 vdd vss\n.ends\n")
    (folder / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.subckt first_stage vdd vss\n.ends\n"
                                   ".subckt second_stage vdd vss\n.ends\n")

    # The drawing is replaced, so the test runs without matplotlib as well
    drawn = []
    monkeypatch.setitem(sys.modules, "matplotlib", sys.modules.get("matplotlib", types.ModuleType("matplotlib")))
    monkeypatch.setattr(plots, "draw_class_ab", lambda *arguments: drawn.append(arguments))
    plots.main([str(tmp_path), "--only", "class_ab", "--out", str(tmp_path / "png")])
    assert len(drawn) == 1
    _, marks, label, path = drawn[0]
    assert label == "tt, 1.8 V, 27 C, core schematic"
    assert path == tmp_path / "png" / "class_ab.png"
    assert marks["figures"]["pulldown"]["ratio"] == pytest.approx(1.328, rel=1e-6)


def test_missing_class_ab_run_fails_before_drawing(tmp_path):
    with pytest.raises(MeasureError):
        plots.main([str(tmp_path), "--only", "class_ab", "--out", str(tmp_path / "png")])
    assert not (tmp_path / "png").exists()
