# ==============================================================================
# test_model_bench.py   deck assembly, block fits and parameters of the model bench
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def times(stop, count):
    return [stop * index / (count - 1) for index in range(count)]


# ------------------------------------------------------------------------------
# Deck assembly
# ------------------------------------------------------------------------------

def test_inline_reads_includes_and_drops_the_netlists_cells(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "block.spice").write_text(
        ".subckt block a b\nR1 a b 1k\n.ends block\n.subckt top a\nXB a 0 block\n.ends top\n")
    (tmp_path / "deck.sp").write_text("* title\n.include cells/block.spice\nA1 x y $ROOT/lib.so\n")
    lines = model.inline(tmp_path / "deck.sp", {"block"})
    assert ".subckt top a" in lines and "XB a 0 block" in lines
    assert not any("R1" in line for line in lines)
    assert lines[-1] == f"A1 x y {model.ROOT}/lib.so"


def test_inline_fails_on_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("* title\n.include missing.spice\n")
    with pytest.raises(MeasureError):
        model.inline(tmp_path / "deck.sp", set())


def test_kit_cells_copies_only_what_is_missing(tmp_path, monkeypatch):
    library = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A Y\nX0 Y A\n.ends\n"
                       ".subckt sky130_fd_sc_hd__buf_2 A X\nX1 X A\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = ["X1 a b sky130_fd_sc_hd__buf_2", "X2 a c sky130_fd_sc_hd__inv_1"]
    found = model.kit_cells(lines, {"sky130_fd_sc_hd__inv_1"})
    assert found == [".subckt sky130_fd_sc_hd__buf_2 A X", "X1 X A", ".ends"]
    with pytest.raises(MeasureError):
        model.kit_cells(["X3 a b sky130_fd_sc_hd__nand4_1"], set())


# ------------------------------------------------------------------------------
# Block fits
# ------------------------------------------------------------------------------

def test_fit_open_loop(tmp_path):
    a0, pole = 1e5, 100.0
    frequencies = [10 ** (index / 40 - 3) for index in range(0, 481)]
    rows = []
    for frequency in frequencies:
        response = a0 / complex(1, frequency / pole)
        rows.append([frequency, 20 * math.log10(abs(response)), math.degrees(math.atan2(response.imag, response.real)), 0.0])
    write_table(tmp_path / "ac.txt", ["frequency", "gain_mag", "gain_phase", "mirror_mag"], rows)
    fit = model.fit_open_loop(tmp_path)
    assert fit["a0"] == pytest.approx(a0, rel=1e-3)
    assert fit["ugb"] == pytest.approx(a0 * pole, rel=0.01)
    assert fit["pm"] == pytest.approx(90, abs=0.5)


def test_fit_step(tmp_path):
    tau, slew, swing = 9e-9, 20e6, -0.4
    grid = times(2e-6, 40001)
    edge = 1.5e-6
    knee = abs(swing) - slew * tau
    rows = []
    for time in grid:
        clock = 1.8 if time < edge else 0.0
        elapsed = time - edge
        if elapsed <= 0:
            error = abs(swing)
        elif elapsed < knee / slew:
            error = abs(swing) - slew * elapsed
        else:
            error = slew * tau * math.exp(-(elapsed - knee / slew) / tau)
        rows.append([time, math.copysign(abs(swing) - error, swing), clock])
    write_table(tmp_path / "step.txt", ["time", "out_diff", "clk"], rows)
    fit = model.fit_step(tmp_path)
    assert fit["tau"] == pytest.approx(tau, rel=0.01)
    assert fit["slew"] == pytest.approx(slew, rel=0.01)


def test_fit_phase(tmp_path):
    grid = times(3e-6, 60001)
    rows = [[time, 1.8 if (time % 1e-6) < 0.5e-6 else 0.0,
             1.8 if 0.5e-6 + 6.5e-9 <= (time % 1e-6) < 0.99e-6 else 0.0] for time in grid]
    write_table(tmp_path / "phase.txt", ["time", "clk", "phi2e"], rows)
    assert model.fit_phase(tmp_path) == pytest.approx(6.5e-9, abs=0.1e-9)


def test_fit_phase_fails_without_its_file(tmp_path):
    with pytest.raises(MeasureError):
        model.fit_phase(tmp_path)


def test_fit_startup_needs_both_modes(tmp_path):
    grid = times(10e-6, 1001)
    rows = [[time, 1.0 if time > 1e-6 else 0.0, 1e-5 * (1 - math.exp(-max(time - 1e-6, 0) / 0.1e-6))]
            for time in grid]
    write_table(tmp_path / "startup.txt", ["time", "case1_event", "case1_probe_n"], rows)
    with pytest.raises(MeasureError):
        model.fit_startup(tmp_path)


@pytest.mark.parametrize("first, second", [(75e-9, 82.5e-9), (82.5e-9, 75e-9)])
def test_settle_error_pct(first, second):
    assert model.settle_error_pct(first, second) == pytest.approx(100 * abs(first / second - 1))
    assert model.settle_error_pct(first, second) > 0


def test_settle_error_of_a_factor_of_two():
    assert model.settle_error_pct(165e-9, 82.5e-9) == pytest.approx(100)
    with pytest.raises(MeasureError):
        model.settle_error_pct(0.0, 82.5e-9)


# ------------------------------------------------------------------------------
# Parameters handed to the model
# ------------------------------------------------------------------------------

class Handed(Exception):
    pass


def test_main_hands_the_model_every_parameter(tmp_path, monkeypatch):
    # Fits that differ between the modes, so a swapped mode shows
    fitted = {
        "fast": {"a0": 1e5, "ugb": 3e8, "pm": 65.0, "tau": 9e-9, "slew": 20e6},
        "slow": {"a0": 2e5, "ugb": 8e7, "pm": 70.0, "tau": 25e-9, "slew": 5e6},
        "low":  {"a0": 4e4, "ugb": 2e7, "pm": 72.0, "tau": 90e-9, "slew": 1.2e6},
    }

    def mode_of(run):
        return run.name.split("_")[-1]

    handed = {}

    def run_settle(params, mode, folder):
        handed.update(params, mode=mode)
        raise Handed

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model, "simulate", lambda name, deck, folder, params=None: folder / name)
    monkeypatch.setattr(model, "fit_open_loop", lambda run: {key: fitted[mode_of(run)][key] for key in ("a0", "ugb", "pm")})
    monkeypatch.setattr(model, "fit_step", lambda run: {key: fitted[mode_of(run)][key] for key in ("tau", "slew")})
    monkeypatch.setattr(model, "fit_phase", lambda run: 6.5e-9)
    monkeypatch.setattr(model, "fit_startup", lambda run: {"fast": 0.4e-6, "slow": 0.7e-6, "low": 1.1e-6})
    monkeypatch.setattr(model.model_sim, "run_settle", run_settle)
    with pytest.raises(Handed):
        model.main()

    assert handed.pop("mode") == "fast"
    assert set(handed) == set(model.model_sim.PARAMETERS)
    for mode, suffix in (("fast", "fast"), ("slow", "slow"), ("low", "low")):
        assert handed[f"a0_{suffix}"] == fitted[mode]["a0"]
        assert handed[f"tau_{suffix}_ns"] == pytest.approx(fitted[mode]["tau"] * 1e9)
        assert handed[f"slew_{suffix}_v_per_us"] == pytest.approx(fitted[mode]["slew"] * 1e-6)
        assert handed[f"t0_{suffix}_ns"] == pytest.approx(6.5)
    assert handed["start_fast_us"] == pytest.approx(0.4)
    assert handed["start_slow_us"] == pytest.approx(0.7)
    assert handed["start_low_us"] == pytest.approx(1.1)


def test_fit_startup_takes_each_modes_en_step(tmp_path):
    # Case 1 starts with a 0.1 us time constant, case 5 with 0.2 us and case 9 with 0.4 us
    grid = times(10e-6, 4001)
    names, columns = ["time"], [grid]
    for case, tau in (("case1", 0.1e-6), ("case5", 0.2e-6), ("case9", 0.4e-6)):
        names += [f"{case}_event", f"{case}_probe_n"]
        columns += [[1.0 if time > 1e-6 else 0.0 for time in grid],
                    [1e-5 * (1 - math.exp(-max(time - 1e-6, 0) / tau)) for time in grid]]
    write_table(tmp_path / "startup.txt", names, list(zip(*columns)))
    found = model.fit_startup(tmp_path)
    for mode, tau in (("fast", 0.1e-6), ("slow", 0.2e-6), ("low", 0.4e-6)):
        assert found[mode] == pytest.approx(tau * math.log(20), rel=0.01)


# ------------------------------------------------------------------------------
# Input level of the loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("peaks, level", [
    ({-6: 1.08, -5: 1.15, -4: 1.22, -3: 1.31}, -5),
    ({-3: 1.31, -4: 1.22, -5: 1.15, -6: 1.08}, -5),
    ({-6: 0.9, -5: 1.3, -4: 1.1}, -6),
])
def test_swing_level(peaks, level):
    assert model.swing_level(peaks) == level


def test_swing_level_that_cannot_be_read_fails():
    with pytest.raises(MeasureError):
        model.swing_level({})
    with pytest.raises(MeasureError):
        model.swing_level({-6: 1.3, -5: 1.4})
