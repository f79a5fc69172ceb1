# ==============================================================================
# test_swing.py   known-answer tests of the output swing figure
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import figures  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD  = 1e-6
FIRST   = 4.75e-6       # the input leaves zero here, in the middle of a phi2
RELEASE = 2.5e-6
STOP    = 21.1e-6
TAU     = 10e-9
SIGNS   = (1, -1, 1, -1, 1, 1, 1, -1, -1, -1, -1, -1, -1, 1, 1, 1)
VCM     = 1.01
SUPPLY  = 1.8
REST_CM = 0.975         # output common mode before the first step
WALK_CM = 0.94          # and during the walk, which a reading at rest must not see


def swing_waveform(amplitude=0.81, gains=(0.5, 0.5), errors=None, creep=0.0):
    """Columns of the swing deck: output levels 0, 1, 0, 1, 0, 1, 2, 3 down to -3 and back to 0 steps.

    gains holds the gain of the positive and the negative steps, errors
    adds a voltage to the step of a given cycle, and vcm rises by creep in
    V/s after the first step.
    """
    errors = errors or {}
    levels, level = [0.0], 0.0
    for cycle, sign in enumerate(SIGNS):
        gain = gains[0] if sign > 0 else gains[1]
        level += gain * sign * amplitude + errors.get(cycle, 0.0)
        levels.append(level)

    def given(time):
        cycle = math.floor((time - FIRST) / PERIOD)
        return SIGNS[cycle] * amplitude if 0 <= cycle < len(SIGNS) else 0.0

    def output(time):
        # Cycle k integrates in the phi2 from 5.5 + k to 6.0 + k us
        cycle = math.floor(time / PERIOD - 0.5) - 5
        if cycle < 0:
            return 0.0
        if cycle >= len(SIGNS):
            return levels[-1]
        into = time - (cycle + 5.5) * PERIOD
        if into >= PERIOD / 2:
            return levels[cycle + 1]
        return levels[cycle] + (levels[cycle + 1] - levels[cycle]) * (1 - math.exp(-into / TAU))

    rows = []
    for step in range(int(round(STOP / 5e-9)) + 1):
        time = step * 5e-9
        clock = SUPPLY if (time % PERIOD) < PERIOD / 2 else 0.0
        ready = SUPPLY if time >= RELEASE else 0.0
        out_cm = REST_CM if time < 5.5e-6 else WALK_CM
        vcm = VCM + creep * max(time - 5.5e-6, 0.0)
        rows.append([time, output(time), out_cm, given(time), clock, ready, vcm, SUPPLY])
    return ["time", "out_diff", "out_cm", "in_diff", "clk", "ready", "vcm", "vdd"], rows


def write_swing(folder, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    (folder / "swing.txt").write_text("\n".join(lines) + "\n")


def swing_figures(folder, capsys, **options):
    write_swing(folder, *swing_waveform(**options))
    figures.swing(folder)
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_walk(tmp_path, capsys):
    found = swing_figures(tmp_path, capsys)
    assert found["swing_error_pct"] < 1e-6
    assert found["level_top_v"] == pytest.approx(1.215, abs=1e-6)
    assert found["level_bottom_v"] == pytest.approx(-1.215, abs=1e-6)


def test_common_mode_is_read_at_rest(tmp_path, capsys):
    found = swing_figures(tmp_path, capsys)
    assert found["vcm_v"] == pytest.approx(VCM)
    assert found["vcm_ratio"] == pytest.approx(VCM / SUPPLY)
    assert found["out_cm_offset_mv"] == pytest.approx(-35.0, abs=1e-6)
    assert found["vcm_drift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_vcm_drift_over_the_walk(tmp_path, capsys):
    # 1 mV/us from 5.5 us to the read of the last phi2, near 20.99 us
    found = swing_figures(tmp_path, capsys, creep=1e3)
    assert found["vcm_drift_mv"] == pytest.approx(15.49, abs=0.01)
    assert found["vcm_v"] == pytest.approx(VCM)


def test_short_step_at_the_top(tmp_path, capsys):
    # 0.3 mV short of a 0.405 V step is 0.0741 %, a factor of 2 either way is far off
    found = swing_figures(tmp_path, capsys, errors={6: -0.3e-3})
    assert found["swing_error_pct"] == pytest.approx(100 * 0.3e-3 / 0.405, rel=1e-4)
    assert found["worst_start_v"] == pytest.approx(0.81, abs=1e-6)
    assert found["worst_end_v"] == pytest.approx(1.2147, abs=1e-6)


def test_each_sign_has_its_own_reference(tmp_path, capsys):
    # Negative steps 0.2 % smaller than positive ones are the circuit's small-signal
    # steps, not an error. Against the positive step they would read 0.2 %, and
    # with a swapped sign near 200 %.
    found = swing_figures(tmp_path, capsys, gains=(0.5, 0.499))
    assert found["swing_error_pct"] < 1e-6
    found = swing_figures(tmp_path, capsys, gains=(0.5, 0.499), errors={12: 0.2e-3})
    assert found["swing_error_pct"] == pytest.approx(100 * 0.2e-3 / (0.499 * 0.81), rel=1e-4)
    assert found["worst_end_v"] < -1.2


@pytest.mark.parametrize("top, bottom", [(0.3e-3, 0.2e-3), (0.2e-3, 0.3e-3)])
def test_worst_step_in_either_order(tmp_path, capsys, top, bottom):
    found = swing_figures(tmp_path, capsys, errors={6: -top, 12: bottom})
    assert found["swing_error_pct"] == pytest.approx(100 * max(top, bottom) / 0.405, rel=1e-4)
    if top > bottom:
        assert found["worst_start_v"] == pytest.approx(0.81, abs=1e-6)
    else:
        assert found["worst_start_v"] == pytest.approx(-0.81 - top, abs=1e-6)
        assert found["worst_end_v"] == pytest.approx(-1.215 - top + bottom, abs=1e-6)


def test_reference_is_the_mean_of_the_steps_about_zero():
    steps = [(0.8, 0.0, 0.401), (0.8, 0.401, 0.8), (0.8, -0.399, 0.0), (-0.8, 0.4, 0.0)]
    errors = figures.swing_errors(steps)
    assert [error for error, _, _ in errors[:3]] == pytest.approx([0.25, 0.25, 0.25], rel=1e-6)
    assert errors[3][0] == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Runs that give no figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("errors", [{6: -0.03}, {12: 0.03}])
def test_walk_short_of_the_level_fails(tmp_path, capsys, errors):
    with pytest.raises(MeasureError):
        swing_figures(tmp_path, capsys, errors=errors)


def test_small_walk_fails(tmp_path, capsys):
    with pytest.raises(MeasureError):
        swing_figures(tmp_path, capsys, amplitude=0.79)


def test_missing_reference_or_wrong_sign_fails():
    with pytest.raises(MeasureError):
        figures.swing_errors([(0.8, 0.0, 0.4), (-0.8, 1.2, 0.8)])
    with pytest.raises(MeasureError):
        figures.swing_errors([(0.8, 0.0, -0.4), (-0.8, 0.4, 0.0)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures.swing(tmp_path)


@pytest.mark.parametrize("cut", ["vcm", "out_cm", "ready"])
def test_missing_column_fails(tmp_path, cut):
    names, rows = swing_waveform()
    keep = [index for index, name in enumerate(names) if name != cut]
    write_swing(tmp_path, [names[index] for index in keep], [[row[index] for index in keep] for row in rows])
    with pytest.raises(MeasureError):
        figures.swing(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_swing(tmp_path, *swing_waveform())
    path = tmp_path / "swing.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        figures.swing(tmp_path)


def test_ready_low_at_rest_fails(tmp_path):
    names, rows = swing_waveform()
    ready = names.index("ready")
    for row in rows:
        if row[0] < 5.2e-6:
            row[ready] = 0.0
    write_swing(tmp_path, names, rows)
    with pytest.raises(MeasureError):
        figures.swing(tmp_path)
