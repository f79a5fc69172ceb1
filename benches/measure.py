# ==============================================================================
# measure.py   figures from the testbenches' waveform files
# ==============================================================================
"""Every function raises MeasureError when its input cannot give a figure."""

import math
from pathlib import Path


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_columns(path):
    """{name: [values]} of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows")
    names, rows = lines[0], lines[1:]
    table = {name: [] for name in names}
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number} has {len(row)} columns, the header {len(names)}")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise MeasureError(f"{path}:{number} holds a word that is not a number") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number} holds a value that is not finite")
        for name, value in zip(names, values):
            table[name].append(value)
    scale = table[names[0]]
    if any(later <= earlier for earlier, later in zip(scale, scale[1:])):
        raise MeasureError(f"{path}: the scale {names[0]} does not rise")
    return table


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; there are {', '.join(table)}")
    return table[name]


# ------------------------------------------------------------------------------
# Basic operations on sampled waveforms
# ------------------------------------------------------------------------------

def value_at(times, values, when):
    """Linear interpolation of a waveform at one time."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (when - times[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, level, rising):
    """Times at which a waveform crosses a level in one direction, interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def average(times, values, start, stop):
    """Time average over a window, by the trapezoid rule with the window's ends interpolated."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (stop - start)


def window_peak(times, values, windows):
    """(value, time) of the largest sample that lies inside any of the (start, stop) windows."""
    inside = [(value, time) for time, value in zip(times, values)
              if any(start <= time <= stop for start, stop in windows)]
    if not inside:
        raise MeasureError("no sample lies inside the windows")
    return max(inside)


def settling_time(times, values, start, stop, band):
    """Time from start until the waveform last leaves +-band around its value at stop."""
    final = value_at(times, values, stop)
    last_out = start
    inside = [(time, value) for time, value in zip(times, values) if start <= time <= stop]
    for (t1, v1), (t2, v2) in zip(inside, inside[1:]):
        if abs(v1 - final) > band and abs(v2 - final) <= band:
            edge = final + math.copysign(band, v1 - final)
            last_out = t1 + (edge - v1) / (v2 - v1) * (t2 - t1)
        elif abs(v2 - final) > band:
            last_out = t2
    if last_out >= stop:
        raise MeasureError("the waveform never settled inside the window")
    return last_out - start


def edges(times, values, name, threshold=None):
    """(rising, falling) edge times of a logic waveform, at half its swing unless a threshold is given."""
    if max(values) - min(values) < 0.5:
        raise MeasureError(f"{name} does not toggle")
    level = threshold if threshold is not None else (max(values) + min(values)) / 2
    return crossings(times, values, level, True), crossings(times, values, level, False)


def clock_edges(table, name="clk", threshold=None):
    """(rising, falling) edge times of a clock column, at half its swing unless a threshold is given."""
    return edges(column(table, "time"), column(table, name), name, threshold)


# ------------------------------------------------------------------------------
# Integrator figures
# ------------------------------------------------------------------------------

def gain_error_pct(inputs, steps, ideal):
    """Error of the least-squares slope of output step against input, through the origin."""
    if len(inputs) != len(steps) or len(inputs) < 2:
        raise MeasureError("the gain fit needs two or more pairs of input and step")
    power = sum(x * x for x in inputs)
    if power == 0:
        raise MeasureError("every input is zero")
    slope = sum(x * y for x, y in zip(inputs, steps)) / power
    return 100 * abs(slope / ideal - 1)


def level_fit(inputs, levels, first=0):
    """(start, gain, offset) fitting levels[first:] as start plus the running sum of gain x input + offset.

    The sum runs from the first sample, so the fit carries back to the samples before first.
    """
    if len(inputs) != len(levels):
        raise MeasureError("each level needs its input")
    if len(levels) - first < 4 or first < 0:
        raise MeasureError("a level fit needs four or more levels")
    rows, total = [], 0.0
    for count, given in enumerate(inputs, 1):
        total += given
        rows.append((1.0, total, float(count)))
    rows, targets = rows[first:], levels[first:]

    # Normal equations, solved by elimination with partial pivoting
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    vector = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(3)]
    scale = max(matrix[i][i] for i in range(3))
    for pivot in range(3):
        best = max(range(pivot, 3), key=lambda i: abs(matrix[i][pivot]))
        if abs(matrix[best][pivot]) <= 1e-9 * scale:
            raise MeasureError("the inputs of a level fit cannot tell gain from offset")
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        vector[pivot], vector[best] = vector[best], vector[pivot]
        for i in range(pivot + 1, 3):
            share = matrix[i][pivot] / matrix[pivot][pivot]
            matrix[i] = [a - share * b for a, b in zip(matrix[i], matrix[pivot])]
            vector[i] -= share * vector[pivot]
    solution = [0.0] * 3
    for i in reversed(range(3)):
        known = sum(matrix[i][j] * solution[j] for j in range(i + 1, 3))
        solution[i] = (vector[i] - known) / matrix[i][i]
    return tuple(solution)


def fitted_levels(inputs, start, gain, offset):
    found, level = [], start
    for given in inputs:
        level += gain * given + offset
        found.append(level)
    return found


def level_residuals(inputs, levels, candidate):
    """Each level from candidate on, less a level fit on the samples after it, or on the last four."""
    fit = level_fit(inputs, levels, min(candidate + 1, len(levels) - 4))
    predicted = fitted_levels(inputs, *fit)
    return [level - guess for level, guess in zip(levels[candidate:], predicted[candidate:])]


def release_index(ready, steady=False):
    """Index of the first sample after ready was last low.

    In a steady case ready is meant to stay high, so a ready that is never low
    releases the first sample.
    """
    low = [index for index, flag in enumerate(ready) if not flag]
    if not low:
        if steady:
            return 0
        raise MeasureError("ready is never low, so no release lies among the samples")
    return low[-1] + 1


def first_settled_level(inputs, levels, ready, tolerance, steady=False):
    """Index of the first sample from which every level lies within tolerance of its fit.

    Only samples after the release count. During the reset the output is not
    the integrator's state, so each released level is judged against the
    levels that the same instance reaches later, never against the output
    before the release.
    """
    if not len(inputs) == len(levels) == len(ready):
        raise MeasureError("each level needs its input and its ready flag")
    released = release_index(ready, steady)
    given, reached = inputs[released:], levels[released:]
    if len(reached) < 5:
        raise MeasureError(f"only {len(reached)} samples follow the release, fewer than five")
    for candidate in range(len(reached)):
        if all(abs(residual) <= tolerance for residual in level_residuals(given, reached, candidate)):
            return released + candidate
    raise MeasureError("the last levels do not follow their own fit")


def overshoot_pct(times, values, start, stop):
    """Overshoot of a step response beyond its final value, in percent of the step."""
    initial, final = value_at(times, values, start), value_at(times, values, stop)
    step = final - initial
    if abs(step) < 1e-6:
        raise MeasureError("the step response does not move")
    window = [value for time, value in zip(times, values) if start <= time <= stop]
    peak = max(window) if step > 0 else min(window)
    return max(0.0, 100 * (peak - final) / step)


# ------------------------------------------------------------------------------
# Step response fits
# ------------------------------------------------------------------------------

def step_swing(times, values, start):
    """Final value minus the value at start."""
    swing = values[-1] - value_at(times, values, start)
    if abs(swing) < 1e-6:
        raise MeasureError("the waveform does not step")
    return swing


def tail_time_constant(times, values, start, high=0.01, low=0.001):
    """Time constant of the error tail, from the last exits of the high and low bands."""
    swing = abs(step_swing(times, values, start))
    early = settling_time(times, values, start, times[-1], high * swing)
    late = settling_time(times, values, start, times[-1], low * swing)
    if late <= early:
        raise MeasureError("the error does not fall from the high band to the low band")
    # The final value is the run's last, so the tail must rest well before it
    if late > 0.8 * (times[-1] - start):
        raise MeasureError("the waveform is still settling at the end of the run")
    return (late - early) / math.log(high / low)


def slew_rate(times, values, start, low=0.2, high=0.6):
    """Mean slope between the first crossings of two fractions of the swing, in V/s."""
    begin = value_at(times, values, start)
    swing = step_swing(times, values, start)
    rising = swing > 0
    window = [(time, value) for time, value in zip(times, values) if time >= start]
    passed = []
    for share in (low, high):
        found = crossings([t for t, _ in window], [v for _, v in window], begin + share * swing, rising)
        if not found:
            raise MeasureError(f"the step never reaches {share:.0%} of its swing")
        passed.append(found[0])
    if passed[1] <= passed[0]:
        raise MeasureError("the step passes its upper fraction before its lower one")
    return (high - low) * abs(swing) / (passed[1] - passed[0])


def edge_delays(times, reference, delayed):
    """Delay from each falling edge of reference to the next rising edge of delayed."""
    _, falling = edges(times, reference, "reference")
    rising, _ = edges(times, delayed, "delayed")
    found = []
    for edge in falling:
        later = [time for time in rising if time > edge]
        if later:
            found.append(later[0] - edge)
    if not found:
        raise MeasureError("no rising edge of the delayed waveform follows a falling edge")
    return found


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def unity_crossing(frequencies, gain_db, phase_deg):
    """(frequency, phase) where the gain first falls through 0 dB, interpolated in log frequency."""
    for index in range(1, len(frequencies)):
        if gain_db[index - 1] > 0 >= gain_db[index]:
            share = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            frequency = 10 ** (low + share * (high - low))
            phase = phase_deg[index - 1] + share * (phase_deg[index] - phase_deg[index - 1])
            return frequency, phase
    raise MeasureError("the gain never falls through 0 dB")


def phase_margin(phase_at_unity, phase_at_dc):
    """Margin of an inverting-free loop: 180 degrees plus the phase lag at unity gain."""
    return 180 + (phase_at_unity - phase_at_dc)


# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

def high_intervals(times, phase):
    """[(rise, fall)] of every interval in which the phase is high, above half of its swing.

    An interval must both start and end inside the run.
    """
    rises, falls = edges(times, phase, "the phase")
    intervals = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if not later:
            break
        intervals.append((rise, later[0]))
    if not intervals:
        raise MeasureError("the phase is never high for a whole interval")
    return intervals


def on_time_constants(times, phase, conductance, capacitance):
    """capacitance / conductance in the middle of each interval in which the phase is high.

    A conductance that is not positive there gives no figure.
    """
    if len(phase) != len(times) or len(conductance) != len(times):
        raise MeasureError("the phase and the conductance need one value at each time")
    if capacitance <= 0:
        raise MeasureError("the capacitance must be positive")
    constants = []
    for rise, fall in high_intervals(times, phase):
        middle = (rise + fall) / 2
        value = value_at(times, conductance, middle)
        if value <= 0:
            raise MeasureError(f"the conductance is {value:.3g} S at {middle:.4g} s")
        constants.append(capacitance / value)
    return constants


def phase_droops(times, phase, level, settle, margin):
    """Fall of a level over each interval in which the phase is high.

    The level is read settle after the phase rises and margin before it falls,
    so a bootstrapped gate is read once lifted and just before it opens.
    """
    if len(phase) != len(times) or len(level) != len(times):
        raise MeasureError("the phase and the level need one value at each time")
    droops = []
    for rise, fall in high_intervals(times, phase):
        if fall - margin <= rise + settle:
            raise MeasureError(f"the phase is high for only {fall - rise:.3g} s at {rise:.4g} s")
        droops.append(value_at(times, level, rise + settle) - value_at(times, level, fall - margin))
    return droops


# ------------------------------------------------------------------------------
# Noise contributors
# ------------------------------------------------------------------------------

def read_raw_ascii(path):
    """{name: [values]} of an ngspice ASCII raw file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header has no variable or point count") from None
    if "complex" in header.get("Flags", ""):
        raise MeasureError(f"{path} holds complex vectors")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 2:
            raise MeasureError(f"{path}: a variable line has no name")
        names.append(words[1])
    rest = lines[index + 1 + count:]
    if len(names) != count or not rest or rest[0] != "Values:":
        raise MeasureError(f"{path}: the variable list is cut short")
    words = " ".join(rest[1:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} words of values, expected {points * (count + 1)}")
    table = {name: [] for name in names}
    for point in range(points):
        block = words[point * (count + 1):(point + 1) * (count + 1)]
        if int(block[0]) != point:
            raise MeasureError(f"{path}: point {block[0]} where {point} was due")
        for name, word in zip(names, block[1:]):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}: {word} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: {name} is not finite")
            table[name].append(value)
    return table


def noise_shares(densities):
    """Each device's share in percent of the total noise power, from {device: density}."""
    total = sum(value * value for value in densities.values())
    if not densities or total <= 0:
        raise MeasureError("no device contributes noise")
    return {name: 100 * value * value / total for name, value in densities.items()}


def device_densities(table, prefix="onoise."):
    """The output noise density of each device at the first point, without its generators' parts."""
    names = [name for name in table if name.startswith(prefix)]
    known = set(names)
    return {name[len(prefix):]: table[name][0] for name in names if name.rsplit(".", 1)[0] not in known}
