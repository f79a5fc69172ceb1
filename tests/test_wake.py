# ==============================================================================
# test_wake.py   known-answer tests of the wake-up figure
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import figures  # noqa: E402
import measure  # noqa: E402

PERIOD  = 1e-6
EVENT   = 0.52e-6      # en, just after the falling edge at 0.5 us
RELEASE = 2.5e-6       # ready rises with the phi2 that ends at 3.0 us
STOP    = 11.2e-6
TAU     = 20e-9        # settling of each phi2
TAIL    = 28e-6
TAIL_TAU = (RELEASE - EVENT) / math.log(10)      # tail at 90 % when ready rises


def wake_waveform(errors=(), gain=0.5, offset=0.0, sign=1, wander=2e-3, mark=("event_a", EVENT), dip=None, at=None):
    """Columns of a wake case: a wandering output in reset, then released levels with errors added.

    mark names the case's column and the time it steps, dip is a (start, stop)
    in which ready drops again, and at is the cycle that the errors start at.
    """
    first = round(RELEASE / PERIOD - 0.5)          # index of the first released phi2

    def given(cycle):
        return sign * 0.8 * (-1) ** cycle

    levels, level = {}, 0.0
    for cycle in range(first, round(STOP / PERIOD) + 1):
        level += gain * given(cycle) + offset
        levels[cycle] = level
    for index, error in enumerate(errors):
        levels[(first if at is None else at) + index] += error

    def reset_output(time):
        return wander * math.cos(2 * math.pi * time / RELEASE)

    def output(time):
        if time < RELEASE:
            return reset_output(time)
        cycle = math.floor(time / PERIOD - 0.5)
        into = time - (cycle + 0.5) * PERIOD
        if into >= PERIOD / 2:
            return levels[cycle]
        before = levels[cycle - 1] if cycle > first else reset_output(RELEASE)
        return before + (levels[cycle] - before) * (1 - math.exp(-into / TAU))

    rows = []
    for step in range(int(STOP / 5e-9) + 1):
        time = step * 5e-9
        clock = 1.8 if (time % PERIOD) < PERIOD / 2 else 0.0
        ready = 1.8 if time >= RELEASE and not (dip and dip[0] <= time < dip[1]) else 0.0
        tail = TAIL * (1 - math.exp(-(time - EVENT) / TAIL_TAU)) if time > EVENT else 0.0
        event = 1.0 if time >= mark[1] else 0.0
        rows.append([time, output(time), given(math.floor(time / PERIOD + 0.25)), clock, ready, tail, event])
    return ["time", "out_diff", "in_diff", "clk", "ready", "tail", mark[0]], rows


def write_wake(folder, names, rows, file="wake.txt"):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / file).write_text("\n".join(lines) + "\n")


def without(missing, **options):
    """A wake waveform's names and rows with one column left out."""
    names, rows = wake_waveform(**options)
    keep = [index for index, name in enumerate(names) if name != missing]
    return [names[index] for index in keep], [[row[index] for index in keep] for row in rows]


def wake_case(tmp_path, **options):
    write_wake(tmp_path, *wake_waveform(**options))
    cases = figures.wake_cases(measure.read_columns(tmp_path / "wake.txt"))
    assert len(cases) == 1
    return cases[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_settled_first_sample_through_a_wandering_reset(tmp_path, sign):
    # The output moves by up to 2 mV in reset, five times the band
    case = wake_case(tmp_path, sign=sign)
    assert case["cycles"] == pytest.approx(2.48, abs=1e-3)
    assert abs(case["residual"]) < 1e-6
    assert case["band"] == pytest.approx(0.4e-3, rel=1e-3)


@pytest.mark.parametrize("error", [1e-3, -1e-3])
def test_first_sample_off_by_one_millivolt(tmp_path, error):
    case = wake_case(tmp_path, errors=[error])
    assert case["cycles"] == pytest.approx(3.48, abs=1e-3)
    assert case["residual"] == pytest.approx(error, abs=1e-5)


@pytest.mark.parametrize("errors, cycles", [([1e-3, 0.0], 3.48), ([0.0, 1e-3], 4.48)])
def test_unsettled_sample_in_either_place(tmp_path, errors, cycles):
    assert wake_case(tmp_path, errors=errors)["cycles"] == pytest.approx(cycles, abs=1e-3)


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_mismatch_sample_compared_with_itself(tmp_path, offset):
    case = wake_case(tmp_path, gain=0.49, offset=offset)
    assert case["cycles"] == pytest.approx(2.48, abs=1e-3)


def test_tail_current_at_release(tmp_path):
    case = wake_case(tmp_path)
    assert case["tail_pct"] == pytest.approx(90.0, abs=0.1)


# A steady case starts at 5.52 us, after the release, and nothing restarts
STEADY = ("steady_a", 5.52e-6)


def test_steady_case_without_a_restart(tmp_path):
    case = wake_case(tmp_path, mark=STEADY)
    assert case["steady"]
    assert case["ready_falls"] == 0
    assert case["cycles"] == pytest.approx(0.48, abs=1e-3)
    assert case["tail_pct"] is None


@pytest.mark.parametrize("error", [1e-3, -1e-3])
def test_steady_case_with_an_unsettled_sample(tmp_path, error):
    case = wake_case(tmp_path, mark=STEADY, errors=[error], at=5)
    assert case["cycles"] == pytest.approx(1.48, abs=1e-3)


def test_steady_case_that_restarts(tmp_path):
    # ready drops from 5.8 to 6.2 us, so the sample read at 5.99 us is not released
    case = wake_case(tmp_path, mark=STEADY, dip=(5.8e-6, 6.2e-6))
    assert case["ready_falls"] == 1
    assert case["cycles"] == pytest.approx(1.48, abs=1e-3)
    assert case["tail_pct"] == pytest.approx(100.0, abs=1.0)


def test_event_case_without_a_release_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        wake_case(tmp_path, mark=("event_a", 5.52e-6))


def test_steady_falls_printed(tmp_path, capsys):
    write_wake(tmp_path, *wake_waveform(mark=STEADY, dip=(5.8e-6, 6.2e-6)))
    figures.wake(tmp_path)
    assert "steady_ready_falls = 1" in capsys.readouterr().out


@pytest.mark.parametrize("missing", ["out_diff", "in_diff", "clk", "ready", "tail", "event_a"])
def test_missing_column_fails(tmp_path, missing):
    write_wake(tmp_path, *without(missing))
    with pytest.raises(measure.MeasureError):
        figures.wake(tmp_path)


def test_garbled_column_fails(tmp_path):
    names, rows = wake_waveform()
    write_wake(tmp_path, names, rows)
    lines = (tmp_path / "wake.txt").read_text().splitlines()
    words = lines[1000].split()
    words[1] = "0.4O"
    lines[1000] = " ".join(words)
    (tmp_path / "wake.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        figures.wake(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        figures.wake(tmp_path)


# ------------------------------------------------------------------------------
# Settling run of a wake-up
# ------------------------------------------------------------------------------

def write_settle(folder, names, rows):
    names = ["event_en" if name == "event_a" else name for name in names]
    write_wake(folder, names, rows, "settle.txt")


def printed(text, name):
    return [float(line.split(" = ")[1]) for line in text.splitlines() if line.startswith(f"{name} = ")]


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_run_times_every_released_step_and_its_wake_up(tmp_path, capsys, sign):
    write_settle(tmp_path, *wake_waveform(sign=sign))
    figures.settle(tmp_path)
    out = capsys.readouterr().out
    times = printed(out, "settle_ns")
    # released phases start at 2.5 us to 10.5 us, each settling with TAU to 0.1 %
    assert len(times) == 9
    assert times == pytest.approx([TAU * math.log(1000) * 1e9] * 9, rel=0.02)
    assert printed(out, "wake_cycles") == pytest.approx([2.48], abs=1e-3)


def test_steps_before_ready_are_not_timed(tmp_path):
    # ready rises at 2.5 us; a phase that ends before it is not a released step
    names, rows = wake_waveform()
    table = dict(zip(names, zip(*rows)))
    starts = [cycle["start"] for cycle in figures.step_cycles(table)]
    assert len(starts) == 9
    assert starts[0] == pytest.approx(2.5e-6, abs=5e-9)


def test_ready_falling_after_the_release_fails(tmp_path):
    names, rows = wake_waveform(dip=(5.8e-6, 6.2e-6))
    with pytest.raises(measure.MeasureError):
        figures.step_cycles(dict(zip(names, zip(*rows))))


def test_ready_never_high_fails(tmp_path):
    names, rows = wake_waveform()
    rows = [row[:4] + [0.0] + row[5:] for row in rows]
    with pytest.raises(measure.MeasureError):
        figures.step_cycles(dict(zip(names, zip(*rows))))


@pytest.mark.parametrize("missing", ["tail", "event_a"])
def test_settle_run_without_its_wake_columns_fails(tmp_path, missing):
    write_settle(tmp_path, *without(missing))
    with pytest.raises(measure.MeasureError):
        figures.settle(tmp_path)
