# ==============================================================================
# test_measure.py   known-answer tests of the waveform measurements
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402


def ramp_times(stop, count):
    return [stop * index / (count - 1) for index in range(count)]


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# File reading
# ------------------------------------------------------------------------------

def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    write_table(path, ["time", "a", "b"], [[0, 1, 2], [1e-9, 3, 4], [2e-9, 5, 6]])
    table = measure.read_columns(path)
    assert table["a"] == [1, 3, 5] and table["b"] == [2, 4, 6]


@pytest.mark.parametrize("text", [
    "",
    "time a\n0 1\n",
    "time a\n0 1\n1e-9\n",
    "time a\n0 1\n1e-9 x\n",
    "time a\n0 1\n1e-9 nan\n",
    "time a\n0 1\n0 2\n",
])
def test_garbled_files_fail(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt")


def test_missing_column_fails():
    with pytest.raises(measure.MeasureError):
        measure.column({"time": [0, 1]}, "v")


# ------------------------------------------------------------------------------
# Interpolation, edges and averages
# ------------------------------------------------------------------------------

def test_value_at_interpolates_and_refuses_outside():
    assert measure.value_at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    with pytest.raises(measure.MeasureError):
        measure.value_at([0, 1, 2], [0, 10, 30], 2.5)


def test_crossings_tell_rising_from_falling():
    times = ramp_times(3.9e-6, 3901)
    square = [1.0 if (time % 2e-6) < 1e-6 else 0.0 for time in times]
    rising = measure.crossings(times, square, 0.5, True)
    falling = measure.crossings(times, square, 0.5, False)
    assert [t * 1e9 for t in falling] == pytest.approx([1000, 3000], abs=1.5)
    assert [t * 1e9 for t in rising] == pytest.approx([2000], abs=1.5)


def test_average_of_a_ramp():
    times = ramp_times(1.0, 101)
    assert measure.average(times, [2 * t for t in times], 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(measure.MeasureError):
        measure.average(times, times, 0.5, 1.5)


def test_clock_that_never_toggles_fails():
    with pytest.raises(measure.MeasureError):
        measure.clock_edges({"time": [0, 1, 2], "clk": [0.0, 0.1, 0.0]})


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settling_of_a_first_order_step():
    tau, step = 10e-9, 0.4
    times = ramp_times(500e-9, 50001)
    values = [step * (1 - math.exp(-t / tau)) for t in times]
    found = measure.settling_time(times, values, 0.0, 500e-9, 1e-3 * step)
    assert found == pytest.approx(tau * math.log(1000), rel=0.01)


def test_settling_of_a_falling_step_with_ringing():
    times = ramp_times(1e-6, 100001)
    values = [-0.4 + 0.4 * math.exp(-t / 50e-9) * math.cos(2 * math.pi * t / 100e-9) for t in times]
    found = measure.settling_time(times, values, 0.0, 1e-6, 0.4e-3)
    late = [t for t, v in zip(times, values) if abs(v - values[-1]) > 0.4e-3]
    assert found == pytest.approx(max(late), abs=1e-9)
    assert 250e-9 < found < 350e-9


def test_waveform_still_moving_takes_the_whole_window():
    times = ramp_times(1e-6, 1001)
    found = measure.settling_time(times, [math.sin(2e8 * t) for t in times], 0.0, 1e-6, 1e-6)
    assert found > 0.99e-6


# ------------------------------------------------------------------------------
# Gain and overshoot
# ------------------------------------------------------------------------------

def test_gain_error_of_a_known_slope():
    inputs = [0.8, -0.8, 0.1, -0.1, 0.01, -0.01]
    assert measure.gain_error_pct(inputs, [0.495 * x for x in inputs], 0.5) == pytest.approx(1.0)
    assert measure.gain_error_pct(inputs, [1.0 * x for x in inputs], 0.5) == pytest.approx(100.0)
    assert measure.gain_error_pct(inputs, [-0.5 * x for x in inputs], 0.5) == pytest.approx(200.0)
    with pytest.raises(measure.MeasureError):
        measure.gain_error_pct([0.0, 0.0], [0.0, 0.0], 0.5)


def test_overshoot_of_a_second_order_step():
    zeta = 0.5
    omega = 2 * math.pi * 1e6
    damped = omega * math.sqrt(1 - zeta ** 2)
    times = ramp_times(10e-6, 20001)
    values = [0.05 * (1 - math.exp(-zeta * omega * t) * (math.cos(damped * t) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(damped * t))) for t in times]
    expected = 100 * math.exp(-zeta * math.pi / math.sqrt(1 - zeta ** 2))
    assert measure.overshoot_pct(times, values, 0.0, 10e-6) == pytest.approx(expected, rel=0.01)
    falling = [-value for value in values]
    assert measure.overshoot_pct(times, falling, 0.0, 10e-6) == pytest.approx(expected, rel=0.01)


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def two_pole(frequencies, gain, pole1, pole2):
    magnitude, phase = [], []
    for frequency in frequencies:
        response = gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
        magnitude.append(20 * math.log10(abs(response)))
        phase.append(math.degrees(math.atan2(response.imag, response.real)))
    return magnitude, phase


def test_unity_crossing_and_margin_of_a_two_pole_loop():
    frequencies = [10 ** (index / 40) for index in range(0, 40 * 9 + 1)]
    magnitude, phase = two_pole(frequencies, 1e4, 1e3, 1e7)
    frequency, at_unity = measure.unity_crossing(frequencies, magnitude, phase)
    # Unity gain near 7.86 MHz, where the second pole adds 38.2 degrees of lag.
    assert frequency == pytest.approx(7.86e6, rel=0.02)
    assert measure.phase_margin(at_unity, phase[0]) == pytest.approx(51.8, abs=0.5)


def test_margin_does_not_depend_on_a_whole_turn_of_phase():
    assert measure.phase_margin(-120 - 360, 0 - 360) == pytest.approx(60)
    assert measure.phase_margin(-120, 0) == pytest.approx(60)


def test_loop_that_never_crosses_unity_fails():
    with pytest.raises(measure.MeasureError):
        measure.unity_crossing([1, 10, 100], [10, 5, 1], [0, -10, -20])


# ------------------------------------------------------------------------------
# Switch time constants
# ------------------------------------------------------------------------------

def square(times, period, high_first):
    """1.8 V during the first (or second) half of each period."""
    return [1.8 if ((time % period) < period / 2) == high_first else 0.0 for time in times]


def test_on_time_constant_known_answer():
    times = ramp_times(4e-6, 4001)
    phase = square(times, 1e-6, False)              # high from 0.5 to 1 us of each period
    conductance = [1e-3] * len(times)               # 1 kOhm
    constants = measure.on_time_constants(times, phase, conductance, 2e-12)
    assert len(constants) == 4
    assert all(constant == pytest.approx(2e-9, rel=1e-6) for constant in constants)


def test_on_time_constant_reads_the_high_interval():
    # The conductance is 1 mS while the phase is high and 0.5 mS while it is low:
    # reading the low interval (a swapped edge) would double the figure.
    times = ramp_times(4e-6, 4001)
    phase = square(times, 1e-6, True)
    conductance = [1e-3 if level > 0.9 else 0.5e-3 for level in phase]
    constants = measure.on_time_constants(times, phase, conductance, 2e-12)
    assert max(constants) == pytest.approx(2e-9, rel=1e-3)


@pytest.mark.parametrize("order", [(1e-3, 0.25e-3), (0.25e-3, 1e-3)])
def test_on_time_constant_worst_in_both_orders(order):
    times = ramp_times(2e-6, 2001)
    phase = square(times, 1e-6, False)
    conductance = [order[0] if time < 1e-6 else order[1] for time in times]
    constants = measure.on_time_constants(times, phase, conductance, 1e-12)
    assert max(constants) == pytest.approx(4e-9, rel=1e-6)
    assert min(constants) == pytest.approx(1e-9, rel=1e-6)


def test_on_time_constant_without_a_whole_interval_fails():
    times = ramp_times(1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.on_time_constants(times, [0.0] * len(times), [1e-3] * len(times), 1e-12)
    rising_only = [1.8 if time > 0.5e-6 else 0.0 for time in times]
    with pytest.raises(measure.MeasureError):
        measure.on_time_constants(times, rising_only, [1e-3] * len(times), 1e-12)


def test_on_time_constant_with_a_dead_switch_fails():
    times = ramp_times(2e-6, 2001)
    phase = square(times, 1e-6, False)
    with pytest.raises(measure.MeasureError):
        measure.on_time_constants(times, phase, [0.0] * len(times), 1e-12)


def decaying_gate(times, phase, rate_by_interval):
    """1.8 V lifted at each rise of the phase, falling at a steady rate while the phase is high."""
    level, lifted, interval, found = 0.0, None, -1, []
    for time, high in zip(times, phase):
        if high > 0.9 and lifted is None:
            interval += 1
            lifted = time
        elif high <= 0.9:
            lifted = None
        level = 1.8 - rate_by_interval[interval] * (time - lifted) if lifted is not None else 0.0
        found.append(level)
    return found


def test_phase_droop_known_answer():
    # 0.1 V/us over each 0.5 us high interval, read 50 ns in and 10 ns before the end
    times = ramp_times(4e-6, 40001)
    phase = square(times, 1e-6, False)
    level = decaying_gate(times, phase, [0.1e6] * 5)
    droops = measure.phase_droops(times, phase, level, 50e-9, 10e-9)
    assert len(droops) == 4
    assert all(droop == pytest.approx(0.044, abs=1e-4) for droop in droops)


def test_phase_droop_reads_the_high_interval():
    # Read over the low interval (a swapped edge) the level would not fall at all
    times = ramp_times(4e-6, 40001)
    phase = square(times, 1e-6, True)
    level = decaying_gate(times, phase, [0.2e6] * 5)
    assert max(measure.phase_droops(times, phase, level, 50e-9, 10e-9)) == pytest.approx(0.088, abs=1e-4)


@pytest.mark.parametrize("rates", [(0.1e6, 0.4e6), (0.4e6, 0.1e6)])
def test_phase_droop_worst_in_both_orders(rates):
    times = ramp_times(2e-6, 20001)
    phase = square(times, 1e-6, False)
    droops = measure.phase_droops(times, phase, decaying_gate(times, phase, rates), 50e-9, 10e-9)
    assert max(droops) == pytest.approx(0.176, abs=1e-4)
    assert min(droops) == pytest.approx(0.044, abs=1e-4)


def test_phase_droop_that_cannot_run_fails():
    times = ramp_times(1e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.phase_droops(times, [0.0] * len(times), [1.8] * len(times), 50e-9, 10e-9)
    phase = square(times, 1e-6, False)
    with pytest.raises(measure.MeasureError):
        measure.phase_droops(times, phase, [1.8] * (len(times) - 1), 50e-9, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_droops(times, phase, [1.8] * len(times), 300e-9, 300e-9)


def test_on_time_constant_with_short_columns_fails():
    times = ramp_times(2e-6, 2001)
    phase = square(times, 1e-6, False)
    with pytest.raises(measure.MeasureError):
        measure.on_time_constants(times, phase[:-1], [1e-3] * len(times), 1e-12)


# ------------------------------------------------------------------------------
# Noise contributors
# ------------------------------------------------------------------------------

RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise.m.xa\tvoltage-density
\t2\tonoise.m.xa.id\tvoltage-density
\t3\tonoise.m.xb\tvoltage-density
\t4\tonoise.r.xr\tvoltage-density
Values:
 0\t1.0e+05
\t3.0e-08
\t2.9e-08
\t4.0e-08
\t0.0e+00
"""


def test_noise_shares_known_answer(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    densities = measure.device_densities(measure.read_raw_ascii(path))
    assert densities == {"m.xa": 3e-8, "m.xb": 4e-8, "r.xr": 0.0}
    shares = measure.noise_shares(densities)
    # Powers add: 9 and 16 of 25, so 36 % and 64 %, not the 43 % and 57 % of the densities
    assert shares["m.xa"] == pytest.approx(36.0)
    assert shares["m.xb"] == pytest.approx(64.0)
    assert shares["r.xr"] == 0.0


@pytest.mark.parametrize("cut", [
    lambda text: text.replace("No. Variables: 5", "No. Variables: 6"),
    lambda text: text.replace("\t4.0e-08", "\tfour"),
    lambda text: text[:text.index("Values:")],
    lambda text: text.replace("No. Points: 1", "No. Points: x"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
])
def test_garbled_raw_fails(tmp_path, cut):
    path = tmp_path / "noise.raw"
    path.write_text(cut(RAW))
    with pytest.raises(measure.MeasureError):
        measure.read_raw_ascii(path)


def test_missing_raw_or_no_noise_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw_ascii(tmp_path / "absent.raw")
    with pytest.raises(measure.MeasureError):
        measure.noise_shares({"m.xa": 0.0})
    with pytest.raises(measure.MeasureError):
        measure.noise_shares({})


# ------------------------------------------------------------------------------
# Level fit and first settled sample
# ------------------------------------------------------------------------------

def integrator_levels(inputs, start, gain, offset):
    levels, level = [], start
    for given in inputs:
        level += gain * given + offset
        levels.append(level)
    return levels


@pytest.mark.parametrize("sign", [1, -1])
def test_level_fit_known_answer(sign):
    inputs = [sign * 0.8 * (-1) ** index for index in range(7)]
    levels = integrator_levels(inputs, 0.003, 0.495, sign * 0.002)
    start, gain, offset = measure.level_fit(inputs, levels)
    assert start == pytest.approx(0.003, abs=1e-12)
    assert gain == pytest.approx(0.495)
    assert offset == pytest.approx(sign * 0.002)
    # A fit on the later levels carries back to the first
    assert measure.fitted_levels(inputs, *measure.level_fit(inputs, levels, 3))[0] == pytest.approx(levels[0])


def test_level_fit_that_cannot_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.level_fit([0.8] * 6, integrator_levels([0.8] * 6, 0.0, 0.5, 0.0))
    with pytest.raises(measure.MeasureError):
        measure.level_fit([0.8, -0.8, 0.8], [0.4, 0.0, 0.4])
    with pytest.raises(measure.MeasureError):
        measure.level_fit([0.8, -0.8, 0.8, -0.8, 0.8], [0.4, 0.0, 0.4, 0.0])


def released_case(errors, sign=1, offset=0.0):
    """Three samples in reset, then released levels with the given errors added."""
    inputs = [sign * 0.8 * (-1) ** index for index in range(10)]
    levels = [0.0] * 3 + integrator_levels(inputs[3:], 0.0, 0.5, offset)
    for index, error in enumerate(errors):
        levels[3 + index] += error
    ready = [False] * 3 + [True] * 7
    return inputs, levels, ready


@pytest.mark.parametrize("sign", [1, -1])
def test_first_settled_level(sign):
    assert measure.first_settled_level(*released_case([], sign), 0.4e-3) == 3
    assert measure.first_settled_level(*released_case([1e-3], sign), 0.4e-3) == 4
    assert measure.first_settled_level(*released_case([-1e-3], sign), 0.4e-3) == 4
    assert measure.first_settled_level(*released_case([0.2e-3], sign), 0.4e-3) == 3


@pytest.mark.parametrize("errors, first", [([1e-3, 0.0], 4), ([0.0, 1e-3], 5), ([2e-3, 1e-3], 5), ([1e-3, 2e-3], 5)])
def test_first_settled_level_takes_the_last_unsettled_sample(errors, first):
    assert measure.first_settled_level(*released_case(errors), 0.4e-3) == first


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_first_settled_level_compares_an_instance_with_itself(offset):
    # An offset of 3 mV a cycle is far outside the band, but it is the instance's own
    assert measure.first_settled_level(*released_case([], offset=offset), 0.4e-3) == 3


def test_first_settled_level_ignores_the_reset():
    inputs, levels, ready = released_case([])
    levels[:3] = [-0.2, 0.0, 0.4]
    assert measure.first_settled_level(inputs, levels, ready, 0.4e-3) == 3
    # A sample read while ready is low never counts, even when it fits
    inputs, levels, _ = released_case([])
    ready = [False] * 5 + [True] * 5
    assert measure.first_settled_level(inputs, levels, ready, 0.4e-3) == 5


def test_first_settled_level_that_cannot_run_fails():
    inputs, levels, ready = released_case([])
    with pytest.raises(measure.MeasureError):
        measure.first_settled_level(inputs, levels, [True] * 10, 0.4e-3)
    with pytest.raises(measure.MeasureError):
        measure.first_settled_level(inputs, levels, [False] * 6 + [True] * 4, 0.4e-3)
    with pytest.raises(measure.MeasureError):
        measure.first_settled_level(inputs, levels[:-1], ready, 0.4e-3)
    # Levels that drift off the fit to the end give no figure
    wandering = levels[:3] + [level + 1e-3 * index ** 2 for index, level in enumerate(levels[3:])]
    with pytest.raises(measure.MeasureError):
        measure.first_settled_level(inputs, wandering, ready, 0.4e-3)


# ------------------------------------------------------------------------------
# Step response fits
# ------------------------------------------------------------------------------

def slewed_step(times, start, swing, slew, tau):
    """Slews at slew until the error is slew x tau, then decays with tau."""
    knee = max(abs(swing) - slew * tau, 0.0)
    ramp = knee / slew
    values = []
    for time in times:
        elapsed = time - start
        if elapsed <= 0:
            error = abs(swing)
        elif elapsed < ramp:
            error = abs(swing) - slew * elapsed
        else:
            error = (abs(swing) - knee) * math.exp(-(elapsed - ramp) / tau)
        values.append(math.copysign(abs(swing) - error, swing))
    return values


@pytest.mark.parametrize("swing", [0.4, -0.4])
@pytest.mark.parametrize("tau", [12e-9, 40e-9])
def test_tail_time_constant(swing, tau):
    times = ramp_times(2e-6, 40001)
    values = slewed_step(times, 0.2e-6, swing, 15e6, tau)
    assert measure.tail_time_constant(times, values, 0.2e-6) == pytest.approx(tau, rel=0.01)


@pytest.mark.parametrize("swing", [0.4, -0.4])
@pytest.mark.parametrize("slew", [15e6, 4e6])
def test_slew_rate(swing, slew):
    times = ramp_times(2e-6, 40001)
    values = slewed_step(times, 0.2e-6, swing, slew, 12e-9)
    assert measure.slew_rate(times, values, 0.2e-6) == pytest.approx(slew, rel=0.01)


def test_slew_rate_of_a_pure_exponential():
    tau = 10e-9
    times = ramp_times(1e-6, 20001)
    values = [0.0 if t < 0.1e-6 else 0.4 * (1 - math.exp(-(t - 0.1e-6) / tau)) for t in times]
    expected = 0.4 * 0.4 / (tau * math.log(0.8 / 0.4))
    assert measure.slew_rate(times, values, 0.1e-6) == pytest.approx(expected, rel=0.01)


def test_step_fits_need_a_step():
    times = ramp_times(1e-6, 101)
    flat = [0.5] * len(times)
    with pytest.raises(measure.MeasureError):
        measure.tail_time_constant(times, flat, 0.1e-6)
    with pytest.raises(measure.MeasureError):
        measure.slew_rate(times, flat, 0.1e-6)


def test_tail_needs_a_settled_end():
    times = ramp_times(100e-9, 1001)
    values = [0.0 if t < 10e-9 else 0.4 * (1 - math.exp(-(t - 10e-9) / 40e-9)) for t in times]
    with pytest.raises(measure.MeasureError):
        measure.tail_time_constant(times, values, 10e-9)


def test_edge_delays():
    times = ramp_times(4e-6, 80001)
    clock = [1.8 if (t % 1e-6) < 0.5e-6 else 0.0 for t in times]
    delayed = [1.8 if 0.5e-6 + 5e-9 <= (t % 1e-6) < 1e-6 - 2e-9 else 0.0 for t in times]
    delays = measure.edge_delays(times, clock, delayed)
    assert len(delays) == 4
    assert all(value == pytest.approx(5e-9, abs=0.2e-9) for value in delays)


def test_edge_delays_of_a_swapped_edge():
    times = ramp_times(4e-6, 80001)
    clock = [1.8 if (t % 1e-6) < 0.5e-6 else 0.0 for t in times]
    delayed = [1.8 if 5e-9 <= (t % 1e-6) < 0.5e-6 else 0.0 for t in times]
    delays = measure.edge_delays(times, clock, delayed)
    assert all(value == pytest.approx(0.505e-6, abs=1e-9) for value in delays)


def test_edge_delays_need_a_toggling_signal():
    times = ramp_times(4e-6, 401)
    clock = [1.8 if (t % 1e-6) < 0.5e-6 else 0.0 for t in times]
    with pytest.raises(measure.MeasureError):
        measure.edge_delays(times, clock, [0.0] * len(times))
