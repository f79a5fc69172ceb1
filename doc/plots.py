# ==============================================================================
# plots.py   the datasheet's curves from a run's benches
# ==============================================================================
"""python3 doc/plots.py RUNS   (build/signoff/cisora/spec, or a folder of single bench runs)"""

import argparse
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from figures import (class_ab_sides, logic_level, open_loop_figures, side_currents, spot_noise,  # noqa: E402
                     step_cycles, wake_cases)
from measure import MeasureError, clock_edges, column, crossings, read_columns, value_at  # noqa: E402

NOISE_SPOT    = 100e3
OSR           = 128
WAKE_FALL     = "bound_a"            # en falls with this marker in wake_fast
WAKE_RISE     = "event_b"            # and rises with this one, just after a falling clock edge
CLASS_AB_SIDE = "p"
CLASS_AB_SPAN = (-10e-9, 120e-9)     # shown about each step's falling clock edge
CURVES        = ("settle_fast", "settle_slow", "settle_low", "open_loop", "wake_fast", "noise", "spectrum",
                 "class_ab")
WIDTH, HEIGHT, DPI = 6.0, 3.5, 100


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def bench_folder(runs, bench, corner):
    """A bench's corner folder in a full run, or in a single run of its own."""
    runs = Path(runs)
    candidates = [runs / bench / corner,
                  runs / bench / "spec" / bench / corner,
                  runs / "spec" / bench / corner]
    for folder in candidates:
        if folder.is_dir():
            return folder
    raise MeasureError(f"no run of {bench} at {corner} under {runs}")


def circuit_source(folder):
    """'extracted core' or 'core schematic', from the cells that the run simulated."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells} is missing, so the run's source is unknown")
    text = cells.read_text(errors="replace")
    if re.search(r"^\*\s*ota_core, extracted", text, re.MULTILINE):
        return "extracted core"
    if re.search(r"^\.subckt\s+ota_core\b", text, re.MULTILINE | re.IGNORECASE):
        return "core schematic"

    # A deck that places the core's two stages itself leaves ota_core out of the cells
    deck = folder / "run.sp"
    if deck.is_file():
        placed = deck.read_text(errors="replace")
        if all(re.search(rf"^\.subckt\s+{stage}\b", placed, re.MULTILINE | re.IGNORECASE)
               for stage in ("first_stage", "second_stage")):
            return "core schematic"
    raise MeasureError(f"{cells} holds no ota_core, and the deck places no core of its own")


def corner_label(folder):
    """'tt, 1.8 V, 27 C' from the deck's first line, or the folder's name."""
    deck = folder / "run.sp"
    if deck.is_file():
        lines = deck.read_text(errors="replace").splitlines()
        if lines:
            found = re.match(r"\*\s*run at\s+(.+)$", lines[0])
            if found:
                return found.group(1).strip()
    return folder.name


def bench_table(runs, bench, corner, name):
    folder = bench_folder(runs, bench, corner)
    return read_columns(folder / name), f"{corner_label(folder)}, {circuit_source(folder)}"


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def slowest(cases):
    return max(cases, key=lambda case: case["settle"])


# ------------------------------------------------------------------------------
# Open loop and noise
# ------------------------------------------------------------------------------

def input_density(table):
    # The source drives half the differential input on each side, so the
    # differential input noise is twice the density referred to it.
    return column(table, "frequency"), [2 * value for value in column(table, "input_noise")]


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def marker_rise(table, name):
    rises = crossings(column(table, "time"), column(table, name), 0.5, True)
    if len(rises) != 1:
        raise MeasureError(f"{name} rises {len(rises)} times, not once")
    return rises[0]


def wake_marks(table, cases):
    """en's fall and rise, ready's rise, the clock period and the first settled read of the plotted case."""
    chosen = [case for case in cases if case["name"] == WAKE_RISE]
    if len(chosen) != 1:
        raise MeasureError(f"the wake run has no case {WAKE_RISE}")
    fall, rise = marker_rise(table, WAKE_FALL), marker_rise(table, WAKE_RISE)
    if fall >= rise:
        raise MeasureError(f"{WAKE_FALL} does not come before {WAKE_RISE}")
    times, ready = column(table, "time"), column(table, "ready")
    readies = [when for when in crossings(times, ready, logic_level(table), True) if when > rise]
    if not readies:
        raise MeasureError("ready never rises after en")
    rising, _ = clock_edges(table)
    following = [edge for edge in rising if edge > rise][:8]
    if len(following) < 3:
        raise MeasureError("fewer than three clock edges follow en")
    period = statistics.median(later - earlier for earlier, later in zip(following, following[1:]))
    cycles = chosen[0]["cycles"]
    return {"fall": fall, "rise": rise, "ready": readies[0], "period": period,
            "cycles": cycles, "settled": rise + cycles * period}


# ------------------------------------------------------------------------------
# Loop spectrum
# ------------------------------------------------------------------------------

def spectrum_marks(table):
    frequency, level = column(table, "frequency"), column(table, "magnitude_dbfs")
    peak = max(range(len(level)), key=level.__getitem__)

    # The spectrum runs to fs/2, so the signal band ends at its last frequency over OSR
    return {"peak_hz": frequency[peak], "peak_dbfs": level[peak], "band_hz": frequency[-1] / OSR}


# ------------------------------------------------------------------------------
# Class-AB action
# ------------------------------------------------------------------------------

def class_ab_marks(table, side=CLASS_AB_SIDE):
    """One side's figures, and the first step of each sign with the input it carries."""
    figures = class_ab_sides(table)[side]
    times, given = column(table, "time"), column(table, "in_diff")
    steps = []
    for rising in (True, False):
        chosen = [cycle for cycle in step_cycles(table)
                  if (value_at(times, given, cycle["start"] - 2e-9) > 0) == rising]
        if not chosen:
            raise MeasureError(f"no {'positive' if rising else 'negative'} step in the run")
        steps.append((chosen[0], value_at(times, given, chosen[0]["start"] - 2e-9)))
    return {"side": side, "figures": figures, "steps": steps}


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "lines.linewidth": 1.0})
    return plt


def figure(rows=1):
    shape, axes = pyplot().subplots(rows, 1, figsize=(WIDTH, HEIGHT), dpi=DPI, sharex=True, squeeze=False)
    return shape, [row[0] for row in axes]


def save(shape, path, colors=None):
    shape.tight_layout()
    shape.savefig(path, dpi=DPI)
    pyplot().close(shape)

    # Four panels of antialiased lines come close to 50 kB, and a palette of a few dozen colors looks the same
    if colors:
        from PIL import Image
        Image.open(path).convert("RGB").quantize(colors).save(path, optimize=True)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def draw_settling(table, case, label, mode, path):
    times, out = column(table, "time"), column(table, "out_diff")
    shown = [(time, value) for time, value in zip(times, out) if case["start"] - 20e-9 <= time <= case["end"]]
    final = value_at(times, out, case["end"])
    nanoseconds = [(time - case["start"]) * 1e9 for time, _ in shown]
    settled = case["settle"] * 1e9

    shape, (upper, lower) = figure(2)
    upper.plot(nanoseconds, [value for _, value in shown], color="tab:blue")
    upper.set_ylabel("out_diff (V)")
    upper.set_title(f"Settling of the 0.8 V step, {mode} mode, {label}")
    lower.plot(nanoseconds, [(value - final) * 1e3 for _, value in shown], color="tab:blue")
    for edge in (-case["band"], case["band"]):
        lower.axhline(edge * 1e3, color="tab:red", linestyle="--", linewidth=0.8)
    lower.set_ylim(-6 * case["band"] * 1e3, 6 * case["band"] * 1e3)
    lower.set_ylabel("error (mV)")
    lower.set_xlabel("time from clk's falling edge (ns)")
    for axis in (upper, lower):
        axis.axvline(settled, color="tab:green", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    lower.annotate(f"0.1 % band, settled in {settled:.1f} ns", (settled, case["band"] * 1e3),
                   xytext=(6, 12), textcoords="offset points", color="tab:green")
    save(shape, path)


def draw_open_loop(responses, path):
    shape, (upper, lower) = figure(2)
    for (mode, table, label, marks), color in zip(responses, ("tab:blue", "tab:orange")):
        frequency, phase = column(table, "frequency"), column(table, "gain_phase")
        upper.semilogx(frequency, column(table, "gain_mag"), color=color,
                       label=f"{mode}: A0 {marks['gain_db']:.1f} dB, unity {marks['unity_hz'] / 1e6:.1f} MHz")
        lower.semilogx(frequency, [value - phase[0] for value in phase], color=color,
                       label=f"{mode}: phase margin {marks['pm_deg']:.1f} deg")
        upper.axvline(marks["unity_hz"], color=color, linestyle=":", linewidth=0.8)
        lower.axvline(marks["unity_hz"], color=color, linestyle=":", linewidth=0.8)
        lower.plot([marks["unity_hz"]] * 2, [-180, marks["pm_deg"] - 180], color=color, linewidth=2.0)
    upper.axhline(0, color="gray", linewidth=0.6)
    lower.axhline(-180, color="gray", linewidth=0.6)
    upper.set_ylabel("gain (dB)")
    lower.set_ylabel("phase from DC (deg)")
    lower.set_ylim(-270, 10)
    lower.set_xlabel("frequency (Hz)")
    upper.set_title(f"Open-loop gain and phase, 20 pF per side, {responses[0][2]}")
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(loc="lower left")
    save(shape, path)


def draw_wake(table, marks, label, path):
    times = column(table, "time")
    first, last = marks["fall"] - 0.5 * marks["period"], marks["settled"] + 2.5 * marks["period"]
    index = [position for position, time in enumerate(times) if first <= time <= last]
    cycles = [(times[position] - marks["rise"]) / marks["period"] for position in index]
    high = logic_level(table) * 2

    # The deck writes no en column, so en is drawn from the markers that step with it
    enable = [0.0 if marks["fall"] <= times[position] < marks["rise"] else 1.0 for position in index]

    shape, (upper, lower) = figure(2)
    upper.plot(cycles, [column(table, "clk")[position] / high + 3.0 for position in index], color="gray", label="clk")
    upper.plot(cycles, [value + 1.5 for value in enable], color="tab:blue", label="en")
    upper.plot(cycles, [column(table, "ready")[position] / high for position in index], color="tab:green", label="ready")
    upper.set_yticks([0.5, 2.0, 3.5], ["ready", "en", "clk"])
    upper.set_title(f"Wake-up, fast mode, en just after a falling clock edge, {label}")
    lower.plot(cycles, [column(table, "out_diff")[position] for position in index], color="tab:blue")
    lower.set_ylabel("out_diff (V)")
    lower.set_xlabel("time from en's rise (clock cycles of 1 MHz)")
    ready = (marks["ready"] - marks["rise"]) / marks["period"]
    for axis in (upper, lower):
        axis.axvline(ready, color="tab:green", linestyle=":", linewidth=0.8)
        axis.axvline(marks["cycles"], color="tab:red", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    lower.annotate(f"ready at {ready:.2f}", (ready, 0), xytext=(-60, 20), textcoords="offset points",
                   color="tab:green")
    lower.annotate(f"first settled sample at {marks['cycles']:.2f}", (marks["cycles"], 0),
                   xytext=(6, 20), textcoords="offset points", color="tab:red")
    save(shape, path)


def draw_noise(densities, path):
    shape, (axis,) = figure(1)
    for (mode, frequency, density, label, spot), color in zip(densities, ("tab:blue", "tab:orange")):
        axis.loglog(frequency, [value * 1e9 for value in density], color=color,
                    label=f"{mode}: {spot * 1e9:.1f} nV/rtHz at 100 kHz")
        axis.plot([NOISE_SPOT], [spot * 1e9], "o", color=color, markersize=3)
    axis.axvline(NOISE_SPOT, color="gray", linestyle=":", linewidth=0.8)
    import matplotlib.ticker as ticker
    axis.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.set_title(f"Differential input noise density, estimate from .noise, {densities[0][3]}")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="upper right")
    save(shape, path)


def draw_spectrum(table, marks, label, path):
    pairs = [(frequency, level) for frequency, level in
             zip(column(table, "frequency"), column(table, "magnitude_dbfs")) if frequency > 0]
    shape, (axis,) = figure(1)
    axis.semilogx([frequency for frequency, _ in pairs], [level for _, level in pairs], color="tab:blue",
                  linewidth=0.6)
    axis.axvline(marks["band_hz"], color="tab:red", linestyle="--", linewidth=0.8)
    axis.annotate(f"band edge, fs/{2 * OSR}", (marks["band_hz"], marks["peak_dbfs"]), xytext=(4, -12),
                  textcoords="offset points", color="tab:red")
    axis.annotate(f"{marks['peak_dbfs']:.1f} dBFS", (marks["peak_hz"], marks["peak_dbfs"]), xytext=(4, 0),
                  textcoords="offset points")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("magnitude (dBFS)")
    axis.set_title(f"Output spectrum of the one-bit second-order loop, OSR {OSR}, {label}")
    axis.grid(True, which="both", linewidth=0.3)
    save(shape, path)


def draw_class_ab(table, marks, label, path):
    side, figures = marks["side"], marks["figures"]
    letter = {"p": "A", "n": "B"}[side]
    devices = (("pullup", f"pull-up XMP{letter}", "tab:red"),
               ("mirror", f"mirror XMM{letter}", "tab:purple"),
               ("sink", f"sink XMD{letter}", "tab:green"),
               ("pulldown", "whole pull-down", "black"))
    times, out = column(table, "time"), column(table, "out_diff")
    currents = side_currents(table, side)

    shape, axes = pyplot().subplots(2, 2, figsize=(WIDTH, HEIGHT), dpi=DPI, sharex="col", sharey="row")
    for column_index, (cycle, given) in enumerate(marks["steps"]):
        upper, lower = axes[0][column_index], axes[1][column_index]
        index = [position for position, time in enumerate(times)
                 if CLASS_AB_SPAN[0] <= time - cycle["start"] <= CLASS_AB_SPAN[1]]
        nanoseconds = [(times[position] - cycle["start"]) * 1e9 for position in index]
        upper.plot(nanoseconds, [out[position] for position in index], color="tab:blue")
        upper.set_title(f"{given:+.1f} V step")
        for device, name, color in devices:
            found = figures[device]
            lower.plot(nanoseconds, [currents[device][position] * 1e6 for position in index], color=color,
                       label=f"{name}, {found['quiescent'] * 1e6:.0f} to {found['peak'] * 1e6:.0f} uA")
            lower.axhline(found["quiescent"] * 1e6, color=color, linestyle=":", linewidth=0.6)
        lower.set_xlabel("time from clk's falling edge (ns)")
        for axis in (upper, lower):
            axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("out_diff (V)")
    axes[1][0].set_ylabel(f"side {side} (uA)")
    axes[1][1].legend(loc="upper right", fontsize=6)
    shape.suptitle(f"Second-stage currents through the 0.8 V steps, fast mode, {label}", fontsize=8)
    save(shape, path, colors=64)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def spectrum_file(runs, corner, given):
    if given:
        path = Path(given)
    else:
        try:
            path = bench_folder(runs, "model", corner) / "spectrum.txt"
        except MeasureError:
            path = Path(runs) / "model" / corner / "spectrum.txt"
    if not path.is_file():
        raise MeasureError(f"{path} is missing; the model bench writes it, "
                           "and --skip-spectrum leaves that plot out")
    return path


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="The datasheet's curves from a run's benches.")
    parser.add_argument("runs", help="build/signoff/cisora/spec, or a folder of single bench runs")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent), help="folder for the PNG files")
    parser.add_argument("--spectrum", help="spectrum.txt to plot in place of the model bench's")
    parser.add_argument("--skip-spectrum", action="store_true", help="leave the loop's spectrum out")
    parser.add_argument("--only", nargs="+", choices=CURVES, metavar="CURVE",
                        help=f"draw these curves alone ({', '.join(CURVES)})")
    options = parser.parse_args(argv)
    runs, corner, out = Path(options.runs), options.corner, Path(options.out)
    chosen = set(options.only or CURVES)
    if options.skip_spectrum:
        chosen.discard("spectrum")

    # Every input is read and measured before anything is drawn, so a bad file leaves no plot behind
    drawings, responses, densities = [], [], []
    for mode in ("fast", "slow", "low"):
        if f"settle_{mode}" in chosen:
            table, label = bench_table(runs, f"settle_{mode}", corner, "settle.txt")
            drawings.append((draw_settling, table, slowest(step_cycles(table)), label, mode,
                             out / f"settle_{mode}.png"))
    for mode in ("fast", "slow"):
        if "open_loop" in chosen:
            table, label = bench_table(runs, f"ac_{mode}", corner, "ac.txt")
            responses.append((mode, table, label, open_loop_figures(table)))
        if "noise" in chosen:
            table, label = bench_table(runs, f"noise_{mode}", corner, "noise.txt")
            frequency, density = input_density(table)
            densities.append((mode, frequency, density, label, spot_noise(frequency, density, NOISE_SPOT)))
    if responses:
        drawings.append((draw_open_loop, responses, out / "open_loop.png"))
    if "wake_fast" in chosen:
        wake, wake_label = bench_table(runs, "wake_fast", corner, "wake.txt")
        drawings.append((draw_wake, wake, wake_marks(wake, wake_cases(wake)), wake_label, out / "wake_fast.png"))
    if densities:
        drawings.append((draw_noise, densities, out / "noise.png"))
    if "spectrum" in chosen:
        spectrum = read_columns(spectrum_file(runs, corner, options.spectrum))
        drawings.append((draw_spectrum, spectrum, spectrum_marks(spectrum), f"{corner}, model",
                         out / "spectrum.png"))
    if "class_ab" in chosen:
        table, label = bench_table(runs, "class_ab", corner, "class_ab.txt")
        drawings.append((draw_class_ab, table, class_ab_marks(table), label, out / "class_ab.png"))

    try:
        import matplotlib  # noqa: F401
    except ImportError:
        raise MeasureError("matplotlib is missing; make plots installs it in build/venv") from None
    out.mkdir(parents=True, exist_ok=True)
    for draw, *arguments in drawings:
        draw(*arguments)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
