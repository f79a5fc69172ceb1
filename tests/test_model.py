# ==============================================================================
# test_model.py   known-answer tests of the model in Icarus
# ==============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import figures  # noqa: E402
import model_sim  # noqa: E402
import spectrum  # noqa: E402
from measure import MeasureError, column, crossings, read_columns, value_at  # noqa: E402

TYPICAL = {
    "a0_fast": 2.6e5, "a0_slow": 2.6e5, "a0_low": 2.6e5,
    "tau_fast_ns": 12.0, "tau_slow_ns": 40.0, "tau_low_ns": 160.0,
    "slew_fast_v_per_us": 15.0, "slew_slow_v_per_us": 4.0, "slew_low_v_per_us": 1.0,
    "t0_fast_ns": 5.0, "t0_slow_ns": 5.0, "t0_low_ns": 5.0,
    "start_fast_us": 0.4, "start_slow_us": 0.4, "start_low_us": 0.4,
    "hold_fast": 1, "hold_slow": 1, "hold_low": 1,
    "beta": 0.62,
}

# Fast enough to settle within a few picoseconds, so the loop matches the ideal one
IDEAL = dict(TYPICAL, a0_fast=1e15, tau_fast_ns=0.001, slew_fast_v_per_us=1e7)

ROOT   = Path(__file__).resolve().parent.parent
STEP   = 0.4      # V, output move of the 0.8 V input
PERIOD = {"fast": 1e-6, "slow": 4e-6, "low": 16e-6}


# Every test here runs Icarus, and a missing tool must fail, never skip
@pytest.fixture(autouse=True)
def icarus():
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            pytest.fail(f"{name} is not on PATH")


KEYS = {
    "a0":       "a0_{}",
    "tau_ns":   "tau_{}_ns",
    "slew":     "slew_{}_v_per_us",
    "t0_ns":    "t0_{}_ns",
    "start_us": "start_{}_us",
    "hold":     "hold_{}",
}


def with_mode(mode, **values):
    """TYPICAL with some of one mode's parameters replaced."""
    return dict(TYPICAL, **{KEYS[name].format(mode): value for name, value in values.items()})


def residual_fraction(a0, beta):
    return 1 / (1 + beta * a0)


def closed_form_settle_ns(mode, params):
    """t0, plus the slew down to an error of slew x tau, plus the exponential into a 0.1 % band."""
    tau, t0 = params[f"tau_{mode}_ns"], params[f"t0_{mode}_ns"]
    slew = params[f"slew_{mode}_v_per_us"] * 1e-3
    target = STEP * (1 - residual_fraction(params[f"a0_{mode}"], params["beta"]))
    band = 1e-3 * target
    knee = slew * tau
    if target > knee:
        return t0 + (target - knee) / slew + tau * math.log(knee / band)
    return t0 + tau * math.log(target / band)


def settle_figures(folder):
    return [value * 1e9 for value in figures.settle_times(Path(folder))]


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mode, values", [
    ("fast", {}),
    ("slow", {}),
    ("low", {}),
    ("fast", {"slew": 1e4}),                       # no slewing
    ("fast", {"slew": 2.0}),                       # mostly slewing
    ("fast", {"tau_ns": 24.0, "t0_ns": 9.0}),
    ("low", {"tau_ns": 80.0, "slew": 0.5, "t0_ns": 12.0}),
])
def test_settling_time(tmp_path, mode, values):
    params = with_mode(mode, **values)
    model_sim.run_settle(params, mode, tmp_path)
    found = settle_figures(tmp_path)
    assert len(found) == 3
    for value in found:
        assert value == pytest.approx(closed_form_settle_ns(mode, params), abs=0.2)


def level_change(table, start, stop):
    times, out = column(table, "time"), column(table, "out_diff")
    return value_at(times, out, stop) - value_at(times, out, start)


@pytest.mark.parametrize("a0, beta", [(100.0, 0.62), (1000.0, 0.62), (100.0, 0.31)])
def test_finite_gain_leaves_its_fraction(tmp_path, a0, beta):
    params = dict(TYPICAL, a0_fast=a0, beta=beta)
    table = read_columns(model_sim.run_settle(params, "fast", tmp_path))

    # Phases that start at 5.5, 6.5 and 7.5 us, read just before they end
    moves = [level_change(table, (start - 0.01) * 1e-6, (start + 0.49) * 1e-6) for start in (5.5, 6.5, 7.5)]
    left = residual_fraction(a0, beta)
    assert moves == pytest.approx([STEP * (1 - left), -STEP * (1 - left), STEP * (1 - left)], abs=1e-9)


@pytest.mark.parametrize("step_ns", [0.1, 1000.0])
def test_level_at_the_end_of_phi2_is_exact(tmp_path, step_ns):
    # A slow exponential leaves the 495 ns phase unsettled
    params = dict(TYPICAL, tau_fast_ns=200.0, slew_fast_v_per_us=1e4)
    top = "model_settle_tb"
    model_sim.simulate(top, model_sim.overrides(params, top, {"FAST": 1, "STEP_NS": step_ns}), tmp_path)
    table = read_columns(tmp_path / "settle.txt")
    expected = STEP * (1 - residual_fraction(2.6e5, 0.62)) * (1 - math.exp(-495.0 / 200.0))
    assert level_change(table, 5.49e-6, 6.2e-6) == pytest.approx(expected, abs=1e-9)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("mode, values, release_us", [
    ("fast", {}, 1.5),                             # bias at 0.6 us, counted at 1.0 us
    ("fast", {"start_us": 0.9}, 2.5),              # bias at 1.1 us, after the rising edge at 1.0 us
    ("fast", {"hold": 2}, 2.5),
    ("slow", {}, 6.0),                             # synchronised at 2.0 us, counted at 4.0 us
    ("low", {}, 24.0),                             # synchronised at 8.0 us, counted at 16.0 us
    ("low", {"start_us": 13.0}, 40.0),             # bias at 16.2 us, after the rising edge at 16.0 us
    ("low", {"hold": 2}, 40.0),
])
def test_ready_rises_at_the_falling_edge(tmp_path, mode, values, release_us):
    table = read_columns(model_sim.run_settle(with_mode(mode, **values), mode, tmp_path))
    times, ready = column(table, "time"), column(table, "ready")
    rises = crossings(times, ready, 0.9, True)
    falls = crossings(times, column(table, "clk"), 0.9, False)
    assert len(rises) == 1
    assert rises[0] == pytest.approx(release_us * 1e-6 + 0.5e-9, abs=1e-12)
    assert min(abs(rises[0] - edge) for edge in falls) < 1e-12
    assert max(abs(value) for when, value in zip(times, column(table, "out_diff")) if when < rises[0]) == 0.0


# The case testbench changes among the three modes by one pin and by both,
# toggles fast in the low mode, drops en in phi2, gives en a pulse shorter
# than the start-up, and moves fast in phi1 after en but before the falling
# edge that synchronises en
@pytest.mark.parametrize("holds", [(1, 1, 1), (2, 1, 1), (1, 3, 1), (1, 1, 2)])
def test_ready_follows_the_rtl_sequencer(tmp_path, holds):
    top = "model_ready_tb"
    image = tmp_path / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
                    "-P", f"{top}.HOLD_FAST={holds[0]}", "-P", f"{top}.HOLD_SLOW={holds[1]}",
                    "-P", f"{top}.HOLD_LOW={holds[2]}",
                    str(ROOT / "model" / "cisora_model.sv"), str(ROOT / "rtl" / "wake_sequencer.sv"),
                    str(ROOT / "tests" / "cases" / f"{top}.sv")], check=True)
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in ran.stdout.splitlines() if " = " in line)
    assert printed.get("mismatches") == "0", ran.stdout
    assert printed.get("ready_rises") == "15", ran.stdout


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def test_loop_with_an_ideal_model_matches_the_ideal_loop(tmp_path):
    decisions = spectrum.read_decisions(model_sim.run_loop(IDEAL, tmp_path), spectrum.SAMPLES)
    assert np.array_equal(decisions, spectrum.ideal_loop())


@pytest.mark.parametrize("amplitude", [spectrum.AMPLITUDE, 0.8 * 10 ** (-3 / 20)])
def test_first_integrator_peak_matches_the_ideal_loop(tmp_path, amplitude):
    model_sim.run_loop(IDEAL, tmp_path, amplitude)
    _, peak = spectrum.ideal_run(amplitude=amplitude)
    assert model_sim.first_peak(tmp_path) == pytest.approx(peak, abs=1e-5)


def test_first_integrator_peak_grows_with_the_tone():
    assert spectrum.ideal_run(amplitude=0.57)[1] > spectrum.ideal_run(amplitude=0.4)[1] + 0.05


@pytest.mark.parametrize("log", [None, "sqnr = 1\n", "y1_peak_v = 1.0e\n", "y1_peak_v = 1.0\ny1_peak_v = 1.1\n"])
def test_first_peak_that_cannot_be_read_fails(tmp_path, log):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    with pytest.raises(model_sim.ModelRunError):
        model_sim.first_peak(tmp_path)


def test_loop_tone_past_full_scale_fails(tmp_path):
    with pytest.raises(model_sim.ModelRunError):
        model_sim.run_loop(IDEAL, tmp_path, spectrum.FULL_SCALE)


def test_loop_with_a_slew_limited_model_loses_sqnr(tmp_path):
    # At 1 V/us a phase moves the output by about 0.5 V at most, so large steps are cut
    slow = dict(TYPICAL, slew_fast_v_per_us=1.0)
    decisions = spectrum.read_decisions(model_sim.run_loop(slow, tmp_path), spectrum.SAMPLES)
    assert spectrum.sqnr_db(decisions) < spectrum.sqnr_db(spectrum.ideal_loop()) - 20


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["beta", "start_low_us"])
def test_missing_parameter(tmp_path, name):
    params = dict(TYPICAL)
    del params[name]
    with pytest.raises(model_sim.ModelRunError):
        model_sim.run_settle(params, "fast", tmp_path)


@pytest.mark.parametrize("name, value", [("tau_fast_ns", 0.0), ("hold_fast", 1.5), ("a0_slow", float("nan")),
                                         ("slew_low_v_per_us", -1.0), ("hold_low", 0)])
def test_bad_parameter(tmp_path, name, value):
    with pytest.raises(model_sim.ModelRunError):
        model_sim.run_settle(dict(TYPICAL, **{name: value}), "fast", tmp_path)


def test_unknown_mode(tmp_path):
    with pytest.raises(model_sim.ModelRunError):
        model_sim.run_settle(TYPICAL, "medium", tmp_path)


def test_missing_tool(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model_sim.ModelRunError):
        model_sim.run_settle(TYPICAL, "fast", tmp_path)


def test_compile_failure(tmp_path, monkeypatch):
    broken = tmp_path / "cisora_model.sv"
    broken.write_text("module cisora_model (\n")
    monkeypatch.setattr(model_sim, "MODEL", broken)
    with pytest.raises(model_sim.ModelRunError):
        model_sim.run_settle(TYPICAL, "fast", tmp_path)


def test_short_output(tmp_path, monkeypatch):
    monkeypatch.setattr(model_sim, "SETTLE_ROWS", 10 ** 9)
    with pytest.raises(MeasureError):
        model_sim.run_settle(TYPICAL, "fast", tmp_path)
