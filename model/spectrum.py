# ==============================================================================
# spectrum.py   spectrum and in-band SQNR of the one-bit loop
# ==============================================================================
"""python3 model/spectrum.py DECISIONS   (writes spectrum.txt beside DECISIONS)"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from measure import MeasureError  # noqa: E402

SAMPLES     = 2 ** 16
OSR         = 128
SAMPLE_RATE = 1e6        # Hz, fast mode
FULL_SCALE  = 0.8        # V differential, the DAC level
AMPLITUDE   = 0.4        # V differential, -6 dBFS
TONE_BIN    = 83         # odd, so every sample sees a new phase
SPREAD      = 1          # bins either side into which the Hann window spreads a line
NEIGHBOUR   = 0.25       # power of each neighbour of a line on its bin, against the line
COHERENCE   = 0.02       # allowed departure from NEIGHBOUR
FLOOR_DBFS  = -300.0


# ------------------------------------------------------------------------------
# Decisions file
# ------------------------------------------------------------------------------

def read_decisions(path, count=None):
    """Comparator decisions as +1.0 and -1.0, one a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        word = line.strip()
        if word in ("+1", "1"):
            values.append(1.0)
        elif word == "-1":
            values.append(-1.0)
        else:
            raise MeasureError(f"{path}:{number} is not +1 or -1")
    if not values:
        raise MeasureError(f"{path} holds no decision")
    if count is not None and len(values) != count:
        raise MeasureError(f"{path} holds {len(values)} decisions, not {count}")
    return np.array(values)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def hann(count):
    """Periodic Hann window, so a line on a whole bin spreads into its two neighbours alone."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def power_spectrum(samples):
    """|FFT|^2 of the windowed record, bins 0 to N/2."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16:
        raise MeasureError("a spectrum needs a record of 16 samples or more")
    return np.abs(np.fft.rfft(samples * hann(len(samples)))) ** 2


def spectrum_dbfs(samples, sample_rate=SAMPLE_RATE, full_scale=1.0):
    """(frequencies, levels in dB against a full-scale sine) for every bin up to half the sample rate."""
    power = power_spectrum(samples)
    count = len(samples)
    reference = (full_scale * count / 4) ** 2
    levels = 10 * np.log10(np.maximum(power / reference, 10 ** (FLOOR_DBFS / 10)))
    return np.arange(len(power)) * sample_rate / count, levels


def write_spectrum(path, frequencies, levels):
    lines = ["frequency magnitude_dbfs"]
    lines += [f"{frequency:.9e} {level:.6f}" for frequency, level in zip(frequencies, levels)]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# In-band SQNR
# ------------------------------------------------------------------------------

def signal_bins(tone_bin):
    return range(tone_bin - SPREAD, tone_bin + SPREAD + 1)


def check_tone(power, tone_bin, band):
    """The tone must lie on tone_bin, inside the band and clear of DC, and be coherent."""
    if not SPREAD < tone_bin - SPREAD or tone_bin + SPREAD > band:
        raise MeasureError(f"bin {tone_bin} is not inside the band of {band} bins clear of DC")
    peak = int(np.argmax(power[SPREAD + 1:band + 1])) + SPREAD + 1
    if peak != tone_bin:
        raise MeasureError(f"the largest in-band line is on bin {peak}, not on the tone's bin {tone_bin}")

    # A line between bins leaks unequally into its neighbours and further out
    for side in (tone_bin - 1, tone_bin + 1):
        share = power[side] / power[tone_bin]
        if abs(share - NEIGHBOUR) > COHERENCE:
            raise MeasureError(f"bin {side} holds {share:.3f} of the tone's power, not {NEIGHBOUR}: "
                               "the tone is off its bin")


def sqnr_db(samples, tone_bin=TONE_BIN, osr=OSR):
    """In-band signal to quantisation noise ratio of a Hann-windowed record.

    The signal is the tone's bin and its window neighbours. The noise is every
    other bin up to the band edge, less DC and its window neighbours.
    """
    power = power_spectrum(samples)
    band = len(samples) // (2 * osr)
    check_tone(power, tone_bin, band)
    signal = sum(power[index] for index in signal_bins(tone_bin))
    noise_bins = [index for index in range(SPREAD + 1, band + 1) if index not in signal_bins(tone_bin)]
    noise = sum(power[index] for index in noise_bins)
    if noise <= 0:
        raise MeasureError("the band holds no noise, so the record cannot be a loop's output")
    return 10 * math.log10(signal / noise)


def tone_dbfs(samples, tone_bin=TONE_BIN, full_scale=1.0):
    """Tone level in dB against a full-scale sine, from its bin and window neighbours."""
    power = power_spectrum(samples)
    signal = sum(power[index] for index in signal_bins(tone_bin))
    count = len(samples)
    return 10 * math.log10(signal / (1.5 * (full_scale * count / 4) ** 2))


# ------------------------------------------------------------------------------
# Ideal loop
# ------------------------------------------------------------------------------

def ideal_run(count=SAMPLES, tone_bin=TONE_BIN, amplitude=AMPLITUDE, full_scale=FULL_SCALE):
    """Decisions of the same loop with two ideal delaying integrators, and the first one's peak."""
    first, second, peak = 0.0, 0.0, 0.0
    decisions = np.empty(count)
    for index in range(count):
        decision = 1.0 if second >= 0 else -1.0
        decisions[index] = decision
        given = amplitude * math.sin(2 * math.pi * tone_bin * index / count)
        dac = decision * full_scale
        first, second = first + 0.5 * (given - dac), second + 0.5 * (first - dac)
        peak = max(peak, abs(first))
    return decisions, peak


def ideal_loop(count=SAMPLES, tone_bin=TONE_BIN, amplitude=AMPLITUDE, full_scale=FULL_SCALE):
    return ideal_run(count, tone_bin, amplitude, full_scale)[0]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def report(name, value):
    print(f"{name} = {value:.6g}")


def main(argv):
    parser = argparse.ArgumentParser(description="In-band SQNR of the one-bit loop's decisions")
    parser.add_argument("decisions", type=Path)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--bin", type=int, default=TONE_BIN, dest="tone_bin")
    parser.add_argument("--osr", type=int, default=OSR)
    parser.add_argument("--rate", type=float, default=SAMPLE_RATE, help="sample rate in Hz")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE, help="tone amplitude in V")
    parser.add_argument("--full-scale", type=float, default=FULL_SCALE, help="DAC level in V")
    parser.add_argument("--spectrum", type=Path, help="spectrum file, spectrum.txt beside the decisions by default")
    options = parser.parse_args(argv)

    decisions = read_decisions(options.decisions, options.samples)
    frequencies, levels = spectrum_dbfs(decisions, options.rate)
    write_spectrum(options.spectrum or options.decisions.parent / "spectrum.txt", frequencies, levels)

    ideal = ideal_loop(options.samples, options.tone_bin, options.amplitude, options.full_scale)
    report("sqnr_db", sqnr_db(decisions, options.tone_bin, options.osr))
    report("sqnr_ideal_db", sqnr_db(ideal, options.tone_bin, options.osr))
    report("tone_dbfs", tone_dbfs(decisions, options.tone_bin))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        sys.exit(1)
