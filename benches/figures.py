# ==============================================================================
# figures.py   prints each testbench's figures from its run folder
# ==============================================================================
"""python3 benches/figures.py BENCH   (run in the project root; reads $SIGNOFF_DIR)"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (MeasureError, average, clock_edges, column, crossings, device_densities,  # noqa: E402
                     first_settled_level, gain_error_pct, level_fit, level_residuals, noise_shares,
                     on_time_constants, overshoot_pct, phase_droops, phase_margin, read_columns, read_raw_ascii,
                     release_index, settling_time, unity_crossing, value_at, window_peak)

SETTLE_BAND   = 1e-3     # 0.1 % of the output step
SAMPLE_MARGIN = 10e-9    # read the output this long before the phase ends
IDEAL_GAIN    = 0.5      # Cs / Ci


def report(name, value):
    print(f"{name} = {value:.6g}")


def check_log(folder):
    """A d_cosim that failed to load leaves ngspice running with its outputs stuck low."""
    log = folder / "run.log"
    if log.is_file() and "failed to load" in log.read_text(errors="replace"):
        raise MeasureError("a d_cosim library failed to load")


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def read_margins(path):
    """[(device, Vds - Vdsat)] from lines 'device vds vdsat'."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            device, vds, vdsat = words[0], float(words[1]), float(words[2])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}:{number} is not 'device vds vdsat'") from None
        found.append((device, abs(vds) - abs(vdsat)))
    if not found:
        raise MeasureError(f"{path} names no device")
    return found


def smallest_margin(margins):
    return min(margins, key=lambda pair: pair[1])


# ------------------------------------------------------------------------------
# Frequency-domain benches
# ------------------------------------------------------------------------------

def corner_frequency(frequencies, gain_db, drop=3.0):
    """First frequency at which a response has fallen by drop dB below its low-frequency value."""
    level = gain_db[0] - drop
    for index in range(1, len(frequencies)):
        if gain_db[index - 1] > level >= gain_db[index]:
            share = (gain_db[index - 1] - level) / (gain_db[index - 1] - gain_db[index])
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            return 10 ** (low + share * (high - low))
    raise MeasureError(f"the response never falls by {drop} dB")


def operating_point(folder):
    device, margin = smallest_margin(read_margins(folder / "margins.txt"))
    report("vds_margin_mv", margin * 1e3)
    print(f"smallest margin in {device}")


def open_loop_figures(table):
    """DC gain in dB, unity-gain frequency and phase margin of an open-loop response."""
    frequency = column(table, "frequency")
    gain, phase = column(table, "gain_mag"), column(table, "gain_phase")
    unity, at_unity = unity_crossing(frequency, gain, phase)
    return {"gain_db": gain[0], "unity_hz": unity, "pm_deg": phase_margin(at_unity, phase[0])}


def open_loop(folder):
    table = read_columns(folder / "ac.txt")
    found = open_loop_figures(table)
    report("gain_db", found["gain_db"])
    report("pm_deg", found["pm_deg"])
    report("ugb_mhz", found["unity_hz"] / 1e6)
    report("mirror_pole_mhz", corner_frequency(column(table, "frequency"), column(table, "mirror_mag")) / 1e6)


def common_mode(folder):
    table = read_columns(folder / "cm_ac.txt")
    frequency = column(table, "frequency")
    for loop in ("1", "2"):
        gain, phase = column(table, f"loop{loop}_mag"), column(table, f"loop{loop}_phase")
        unity, at_unity = unity_crossing(frequency, gain, phase)
        report(f"pm{loop}_deg", phase_margin(at_unity, phase[0]))
        report(f"ugb{loop}_mhz", unity / 1e6)
    step = read_columns(folder / "cm_step.txt")
    times, level = column(step, "time"), column(step, "out_cm")
    start, stop = step_window(step)
    report("cm_overshoot_pct", overshoot_pct(times, level, start, stop))


def step_window(table):
    """The window from a step column's rise to the end of the run."""
    times, stepped = column(table, "time"), column(table, "cm_step")
    rises = crossings(times, stepped, (max(stepped) + min(stepped)) / 2, True)
    if len(rises) != 1:
        raise MeasureError(f"the step column rises {len(rises)} times, not once")
    return rises[0], times[-1]


def spot_noise(frequencies, density, at):
    """Noise density at one frequency, interpolated in log-log."""
    for index in range(1, len(frequencies)):
        if frequencies[index - 1] <= at <= frequencies[index]:
            low, high = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            share = (math.log10(at) - low) / (high - low)
            if density[index - 1] <= 0 or density[index] <= 0:
                raise MeasureError("a noise density is not positive")
            value = math.log10(density[index - 1]) + share * (math.log10(density[index]) - math.log10(density[index - 1]))
            return 10 ** value
    raise MeasureError(f"{at:g} Hz lies outside the noise sweep")


def noise(folder):
    table = read_columns(folder / "noise.txt")
    # The source drives half the differential input on each side, so the
    # differential input noise is twice the density referred to it.
    density = [2 * value for value in column(table, "input_noise")]
    report("vn_nv", spot_noise(column(table, "frequency"), density, 100e3) * 1e9)
    shares = noise_shares(device_densities(read_raw_ascii(folder / "noise_devices.raw")))
    print("largest shares of the output noise power at 100 kHz:")
    for name, share in sorted(shares.items(), key=lambda item: -item[1])[:8]:
        print(f"  {share:5.1f} %  {name}")


# ------------------------------------------------------------------------------
# Whole-circuit benches
# ------------------------------------------------------------------------------

def phases(table):
    """[(start, end)] of every complete phi2 (clk low), with the output read before its end."""
    rising, falling = clock_edges(table)
    windows = []
    for start in falling:
        later = [edge for edge in rising if edge > start]
        if later:
            windows.append((start, later[0]))
    if not windows:
        raise MeasureError("no complete phi2 in the run")
    return windows


def logic_level(table):
    """Half the clock's high level: the threshold at which ready is read."""
    return max(column(table, "clk")) / 2


def require_ready(table, start, stop):
    times, ready = column(table, "time"), column(table, "ready")
    for when in (start, stop):
        if value_at(times, ready, when) < logic_level(table):
            raise MeasureError(f"ready is low at {when * 1e6:.3f} us, inside a measured cycle")


def cycle_steps(table, windows):
    """(input sampled at each phi2's start, output step over that phi2)."""
    times, out, given = column(table, "time"), column(table, "out_diff"), column(table, "in_diff")
    found = []
    for start, stop in windows:
        found.append((value_at(times, given, start - 2e-9),
                      value_at(times, out, stop - SAMPLE_MARGIN) - value_at(times, out, start - SAMPLE_MARGIN)))
    return found


def measured_windows(table, first_us):
    windows = [window for window in phases(table) if window[0] >= first_us * 1e-6]
    if not windows:
        raise MeasureError(f"no phi2 after {first_us} us")
    require_ready(table, windows[0][0], windows[-1][1])
    return windows


def integrate(folder):
    check_log(folder)
    table = read_columns(folder / "integrate.txt")
    pairs = cycle_steps(table, measured_windows(table, first_measured(table)))
    pairs = [pair for pair in pairs if abs(pair[0]) > 1e-3]
    if len(pairs) < 6:
        raise MeasureError(f"only {len(pairs)} cycles carry an input")
    report("gain_error_pct", gain_error_pct([x for x, _ in pairs], [y for _, y in pairs], IDEAL_GAIN))


def first_measured(table):
    """The first phi2 in which the input is not zero, in us."""
    times, given = column(table, "time"), column(table, "in_diff")
    for start, _ in phases(table):
        if abs(value_at(times, given, start - 2e-9)) > 1e-3:
            return start * 1e6
    raise MeasureError("the input never leaves zero")


def released_windows(table):
    """Every phi2 from the first that ready covers, with ready high to the end of the run."""
    times, ready = column(table, "time"), column(table, "ready")
    windows = phases(table)
    level = logic_level(table)
    covered = [index for index, (_, stop) in enumerate(windows)
               if value_at(times, ready, stop - SAMPLE_MARGIN) > level]
    if not covered:
        raise MeasureError("ready covers no phi2")
    chosen = windows[covered[0]:]
    falls = [when for when in crossings(times, ready, level, False) if when > chosen[0][1] - SAMPLE_MARGIN]
    if falls:
        raise MeasureError(f"ready falls at {falls[0] * 1e6:.3f} us, after the first released phase")
    return chosen


def step_cycles(table):
    """Each released phi2 that integrates the 0.8 V input: its start, read time, band and settling time."""
    times, out = column(table, "time"), column(table, "out_diff")
    windows = released_windows(table)
    found = []
    for (start, stop), (given, step) in zip(windows, cycle_steps(table, windows)):
        if abs(given) < 0.5:
            continue
        end = stop - SAMPLE_MARGIN
        band = SETTLE_BAND * abs(step)
        found.append({"start": start, "end": end, "band": band,
                      "settle": settling_time(times, out, start, end, band)})
    if not found:
        raise MeasureError("no released cycle carries the 0.8 V input")
    return found


def settle_times(folder):
    """Settling time of every released cycle that integrates the 0.8 V input, in s."""
    check_log(folder)
    return [cycle["settle"] for cycle in step_cycles(read_columns(folder / "settle.txt"))]


def settle(folder):
    """Settling of every released step, and the wake figures of the same run."""
    check_log(folder)
    table = read_columns(folder / "settle.txt")
    for cycle in step_cycles(table):
        report("settle_ns", cycle["settle"] * 1e9)
    for case in wake_cases(table):
        report_wake(case)


def wake(folder):
    check_log(folder)
    for case in wake_cases(read_columns(folder / "wake.txt")):
        report_wake(case)


def report_wake(case):
    print(case["name"])
    report("wake_cycles", case["cycles"])
    if case["steady"]:
        report("steady_ready_falls", case["ready_falls"])
    if case["tail_pct"] is not None:
        report("release_tail_pct", case["tail_pct"])
    report("release_residual_mv", case["residual"] * 1e3)
    report("settle_band_mv", case["band"] * 1e3)


def wake_cases(table):
    """Enable, or a change of mode, to the first settled sample, in cycles of the new mode.

    The deck writes an event column for each case, which steps at the case's
    start, and bound columns, which end a case without starting one. A steady
    column starts a case in which nothing may restart, such as a toggle of
    fast in the low mode, so ready may stay high through it.
    """
    times, out, given = column(table, "time"), column(table, "out_diff"), column(table, "in_diff")
    ready = column(table, "ready")
    marks = {}
    for name in table:
        if name.startswith(("event", "bound", "steady")):
            rises = crossings(times, column(table, name), 0.5, True)
            if len(rises) != 1:
                raise MeasureError(f"{name} rises {len(rises)} times, not once")
            marks[name] = rises[0]
    events = sorted((when, name) for name, when in marks.items() if name.startswith(("event", "steady")))
    if not events:
        raise MeasureError("the deck wrote no event column")
    windows = phases(table)
    cases = []
    for begin, name in events:
        steady = name.startswith("steady")
        end = min([when for when in marks.values() if when > begin] + [times[-1]])
        chosen = [window for window in windows if begin < window[1] <= end]
        if len(chosen) < 2:
            raise MeasureError(f"{name} is followed by only {len(chosen)} cycles")
        reads = [stop - SAMPLE_MARGIN for _, stop in chosen]
        inputs = [value_at(times, given, start - 2e-9) for start, _ in chosen]
        levels = [value_at(times, out, when) for when in reads]
        flags = [value_at(times, ready, when) > logic_level(table) for when in reads]
        released = release_index(flags, steady)
        if len(levels) - released < 5:
            raise MeasureError(f"{name}: only {len(levels) - released} samples follow the release")

        # Band from the output step of the last four samples' fit
        _, gain, offset = level_fit(inputs[released:], levels[released:], len(levels) - released - 4)
        band = SETTLE_BAND * max(abs(gain * value + offset) for value in inputs[released:])
        first = first_settled_level(inputs, levels, flags, band, steady)

        period = chosen[-1][1] - chosen[-2][1]
        falls = [when for when in crossings(times, ready, logic_level(table), False) if begin < when < end]
        cases.append({
            "name":        name,
            "steady":      steady,
            "cycles":      (chosen[first][1] - begin) / period,
            "ready_falls": len(falls),
            "tail_pct":    None if steady and not falls else release_share(table, begin, reads[-1]),
            "residual":    level_residuals(inputs[released:], levels[released:], 0)[0],
            "band":        band,
        })
    return cases


def release_share(table, begin, end):
    """Tail current when ready first rises after begin, in percent of its value at end."""
    times, ready, tail = column(table, "time"), column(table, "ready"), column(table, "tail")
    rises = [when for when in crossings(times, ready, logic_level(table), True) if begin < when < end]
    if not rises:
        raise MeasureError(f"ready does not rise between {begin * 1e6:.3f} and {end * 1e6:.3f} us")
    final = value_at(times, tail, end)
    if final <= 0:
        raise MeasureError(f"the tail current is {final:.3g} A at {end * 1e6:.3f} us")
    return 100 * value_at(times, tail, rises[0]) / final


def supply_power(folder):
    check_log(folder)
    table = read_columns(folder / "power.txt")
    times, current, supply = column(table, "time"), column(table, "idd"), column(table, "vdd")
    rising, _ = clock_edges(table)
    rising = [edge for edge in rising if edge > times[-1] - 4.5 * (rising[-1] - rising[-2])]
    if len(rising) < 5:
        raise MeasureError("fewer than four whole cycles at the end of the run")
    start, stop = rising[0], rising[4]
    require_ready(table, start, stop)
    power = average(times, [i * v for i, v in zip(current, supply)], start, stop)
    report("power_mw", power * 1e3)


def powerdown(folder):
    check_log(folder)
    table = read_columns(folder / "powerdown.txt")
    times, enable = column(table, "time"), column(table, "en")
    falls = crossings(times, enable, max(enable) / 2, False)
    if len(falls) != 1:
        raise MeasureError(f"en falls {len(falls)} times, not once")
    start = falls[0] + 10e-6
    if times[-1] < start + 1e-6:
        raise MeasureError("the run ends less than 11 us after en falls")
    report("idd_ua", average(times, column(table, "idd"), start, times[-1]) * 1e6)
    report("iref_v", value_at(times, column(table, "iref"), times[-1]))


def startup(folder):
    table = read_columns(folder / "startup.txt")
    for _, worst in start_times(table):
        report("start_us", worst * 1e6)
    report("ready_early_us", ready_before_bias(table, "case3") * 1e6)


def start_times(table):
    """[(case, time)] for each probe current to stay within 5 % of its final value, from the case's event."""
    times = column(table, "time")
    found = []
    cases = sorted({name.split("_")[0] for name in table if name.startswith("case")})
    if not cases:
        raise MeasureError("the deck wrote no case column")
    for case in cases:
        event = column(table, f"{case}_event")
        begins = crossings(times, event, 0.5, True)
        if len(begins) != 1:
            raise MeasureError(f"{case}_event rises {len(begins)} times, not once")
        worst = 0.0
        probes = [name for name in table if name.startswith(f"{case}_probe")]
        if not probes:
            raise MeasureError(f"{case} has no probe column")
        for name in probes:
            values = column(table, name)
            final = values[-1]
            if abs(final) < 1e-7:
                raise MeasureError(f"{name} ends near zero, so the bias never started")
            worst = max(worst, settling_time(times, values, begins[0], times[-1], 0.05 * abs(final)))
        found.append((case, worst))
    return found


def ready_before_bias(table, case):
    """How long ready is high while a probe current of the case is under 95 % of its final value."""
    times, ready, supply = column(table, "time"), column(table, "ready"), column(table, "ready_supply")
    probes = [column(table, name) for name in table if name.startswith(f"{case}_probe")]
    if not probes:
        raise MeasureError(f"{case} has no probe column")
    early = 0.0
    for index in range(1, len(times)):
        high = ready[index] > supply[index] / 2 and supply[index] > 0.5
        low = any(abs(probe[index]) < 0.95 * abs(probe[-1]) for probe in probes)
        if high and low:
            early += times[index] - times[index - 1]
    return early


# ------------------------------------------------------------------------------
# Output swing
# ------------------------------------------------------------------------------

SWING_LEVEL = 1.2        # V differential that the output must reach each way
NEAR_ZERO   = 1.25       # a reference step's levels lie within this many of its steps of zero


def swing(folder):
    check_log(folder)
    table = read_columns(folder / "swing.txt")
    steps = swing_steps(table)
    top, bottom = level_range(steps)
    error, start, end = max(swing_errors(steps), key=lambda found: found[0])
    report("swing_error_pct", error)
    report("worst_start_v", start)
    report("worst_end_v", end)
    report("level_top_v", top)
    report("level_bottom_v", bottom)

    first, last = rest_times(table)
    vcm, supply, out_cm = common_modes(table, first)
    report("vcm_v", vcm)
    report("vcm_ratio", vcm / supply)
    report("out_cm_offset_mv", (out_cm - vcm) * 1e3)
    report("vcm_drift_mv", (common_modes(table, last)[0] - vcm) * 1e3)


def swing_steps(table):
    """[(input, start level, end level)] of every phi2 that carries an input."""
    times, out = column(table, "time"), column(table, "out_diff")
    windows = measured_windows(table, first_measured(table))
    found = []
    for (_, stop), (given, step) in zip(windows, cycle_steps(table, windows)):
        if abs(given) < 1e-3:
            continue
        end = value_at(times, out, stop - SAMPLE_MARGIN)
        found.append((given, end - step, end))
    if not found:
        raise MeasureError("no phi2 carries an input")
    return found


def level_range(steps):
    """(highest, lowest) output level read, which must pass SWING_LEVEL each way."""
    levels = [level for _, start, end in steps for level in (start, end)]
    top, bottom = max(levels), min(levels)
    if top < SWING_LEVEL or bottom > -SWING_LEVEL:
        raise MeasureError(f"the output reaches only {top:.4f} V and {bottom:.4f} V, "
                           f"not plus and minus {SWING_LEVEL} V")
    return top, bottom


def input_key(given):
    return round(given, 4)


def swing_errors(steps):
    """[(error, start, end)] of every step, the error in % of the near-zero step of the same input."""
    near = {}
    for given, start, end in steps:
        step = end - start
        if max(abs(start), abs(end)) <= NEAR_ZERO * abs(step):
            near.setdefault(input_key(given), []).append(step)
    references = {}
    for key, found in near.items():
        reference = sum(found) / len(found)
        if reference * key <= 0:
            raise MeasureError(f"the step about zero of a {key:g} V input is {reference * 1e3:.3f} mV")
        references[key] = reference

    errors = []
    for given, start, end in steps:
        reference = references.get(input_key(given))
        if reference is None:
            raise MeasureError(f"no step of a {given:g} V input lies about zero output")
        errors.append((100 * abs(end - start - reference) / abs(reference), start, end))
    return errors


def rest_times(table):
    """Read times of the last phi2 before the first step and of the last phi2, which ends the walk at zero."""
    first = first_measured(table) * 1e-6
    stops = [stop for _, stop in phases(table)]
    before = [stop for stop in stops if stop <= first]
    if not before:
        raise MeasureError("no phi2 ends before the first step")
    found = (before[-1] - SAMPLE_MARGIN, stops[-1] - SAMPLE_MARGIN)
    for when in found:
        require_ready(table, when, when)
    return found


def common_modes(table, when):
    """(vcm, vdd, output common mode) at one time."""
    times = column(table, "time")
    vcm, supply, out_cm = (value_at(times, column(table, name), when) for name in ("vcm", "vdd", "out_cm"))
    if supply <= 0:
        raise MeasureError(f"vdd is {supply:.3g} V at {when * 1e6:.3f} us")
    return vcm, supply, out_cm


SWITCHES = (                    # (switch, phase that closes it, capacitor it drives)
    ("s1p", "phi1", 2e-12), ("s1n", "phi1", 2e-12),
    ("s2p", "phi1e", 2e-12), ("s2n", "phi1e", 2e-12),
    ("s3p", "phi2", 2e-12), ("s3n", "phi2", 2e-12),
    ("s4p", "phi2e", 2e-12), ("s4n", "phi2e", 2e-12),
    ("rp", "reset", 4e-12), ("rn", "reset", 4e-12),
)


def switches(folder):
    check_log(folder)
    switch_time_constants(read_columns(folder / "switches.txt"))


def switch_time_constants(table):
    """Worst on-resistance times capacitor of each switch, from the gds of its two devices."""
    times = column(table, "time")
    worst = 0.0
    for name, phase, capacitance in SWITCHES:
        gn, gp = column(table, f"{name}_gn"), column(table, f"{name}_gp")
        conductance = [n + p for n, p in zip(gn, gp)]
        largest = max(on_time_constants(times, column(table, phase), conductance, capacitance))
        report(f"{name}_ns", largest * 1e9)
        worst = max(worst, largest)
    report("ron_c_ns", worst * 1e9)


# Bootstrapped gates, each with the phase that lifts it; S2 and S3 each drive
# one gate for both sides
GATES = (("s1p", "phi1"), ("s1n", "phi1"), ("s2", "phi1e"), ("s3", "phi2"),
         ("s4p", "phi2e"), ("s4n", "phi2e"), ("rp", "reset"), ("rn", "reset"))
LIFT_SETTLE = 50e-9      # read a lifted gate this long after its phase rises


def gate_droops(table):
    """Worst fall of each bootstrapped gate against its reference over a phase, in V."""
    times = column(table, "time")
    worst = 0.0
    for name, phase in GATES:
        largest = max(phase_droops(times, column(table, phase), column(table, f"{name}_vg"),
                                   LIFT_SETTLE, SAMPLE_MARGIN))
        report(f"{name}_droop_v", largest)
        worst = max(worst, largest)
    report("gate_droop_v", worst)


def switches_low(folder):
    check_log(folder)
    table = read_columns(folder / "switches.txt")
    switch_time_constants(table)
    gate_droops(table)


# ------------------------------------------------------------------------------
# Class-AB action of the second stage
# ------------------------------------------------------------------------------

SIDES   = ("p", "n")
DEVICES = ("pullup", "mirror", "sink", "pulldown")


def rest_window(table, first_step):
    """The whole clock period that ends where the first stepped phi2 starts."""
    _, falling = clock_edges(table)
    earlier = [edge for edge in falling if edge < first_step]
    if not earlier:
        raise MeasureError("no whole clock period comes before the step")
    require_ready(table, earlier[-1], first_step)
    return earlier[-1], first_step


def side_currents(table, side):
    currents = {device: column(table, f"{device}_{side}") for device in DEVICES[:3]}
    currents["pulldown"] = [mirror + sink for mirror, sink in zip(currents["mirror"], currents["sink"])]
    return currents


def class_ab_sides(table):
    """Each side's quiescent and peak currents, their ratios and the mirror's share of the pull-down.

    The quiescent current is the mean over the clock period before the step,
    the peak the largest value inside the phi2s that carry the 0.8 V step.
    """
    times = column(table, "time")
    windows = [(cycle["start"], cycle["end"]) for cycle in step_cycles(table)]
    rest = rest_window(table, windows[0][0])
    found = {}
    for side in SIDES:
        currents = side_currents(table, side)
        figures = {}
        for device in DEVICES:
            quiescent = average(times, currents[device], *rest)
            if quiescent <= 0:
                raise MeasureError(f"{device}_{side} is {quiescent * 1e6:.3g} uA at rest")
            peak, when = window_peak(times, currents[device], windows)
            figures[device] = {"quiescent": quiescent, "peak": peak, "ratio": peak / quiescent, "when": when}
        pulldown = figures["pulldown"]
        figures["share_rest"] = 100 * figures["mirror"]["quiescent"] / pulldown["quiescent"]
        figures["share_peak"] = 100 * value_at(times, currents["mirror"], pulldown["when"]) / pulldown["peak"]
        found[side] = figures
    return found


def worse_side(sides):
    """Each device from the side on which it rises least, the larger share at rest and the smaller at the peak."""
    worse = {device: min((sides[side][device] for side in SIDES), key=lambda figures: figures["ratio"])
             for device in DEVICES}
    worse["share_rest"] = max(sides[side]["share_rest"] for side in SIDES)
    worse["share_peak"] = min(sides[side]["share_peak"] for side in SIDES)
    return worse


def report_class_ab(figures, suffix=""):
    for device in DEVICES:
        report(f"{device}_quiescent_ua{suffix}", figures[device]["quiescent"] * 1e6)
        report(f"{device}_peak_ua{suffix}", figures[device]["peak"] * 1e6)
        report(f"{device}_ratio{suffix}", figures[device]["ratio"])
    report(f"mirror_share_rest_pct{suffix}", figures["share_rest"])
    report(f"mirror_share_peak_pct{suffix}", figures["share_peak"])


def class_ab(folder):
    check_log(folder)
    sides = class_ab_sides(read_columns(folder / "class_ab.txt"))
    for side in SIDES:
        report_class_ab(sides[side], f"_{side}")
    report_class_ab(worse_side(sides))


COMMANDS = {
    "switches": switches,
    "switches_low": switches_low,
    "swing": swing,
    "op": operating_point,
    "ac": open_loop,
    "cm": common_mode,
    "noise": noise,
    "integrate": integrate,
    "settle": settle,
    "wake": wake,
    "power": supply_power,
    "powerdown": powerdown,
    "startup": startup,
    "class_ab": class_ab,
}


def main(argv):
    if len(argv) != 1 or argv[0] not in COMMANDS:
        raise MeasureError(f"usage: figures.py {'|'.join(COMMANDS)}")
    COMMANDS[argv[0]](Path(os.environ.get("SIGNOFF_DIR", ".")))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"figures: {error}", file=sys.stderr)
        sys.exit(1)
