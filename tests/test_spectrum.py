# ==============================================================================
# test_spectrum.py   known-answer tests of the spectrum and SQNR
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import spectrum  # noqa: E402
from measure import MeasureError  # noqa: E402

COUNT = 2 ** 16
BIN   = 83
TONE  = 0.5
SIGMA = 1e-3


def tone(frequency_bin=BIN, amplitude=TONE):
    return amplitude * np.sin(2 * np.pi * frequency_bin * np.arange(COUNT) / COUNT)


def white(sigma=SIGMA, seed=7):
    return np.random.default_rng(seed).normal(0.0, sigma, COUNT)


def expected_sqnr(amplitude, sigma, osr):
    """Tone power against white noise in the noise bins, which are the band less DC, bin 1 and the tone's three."""
    noise_bins = COUNT // (2 * osr) - 1 - 3
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * noise_bins / COUNT))


# ------------------------------------------------------------------------------
# SQNR
# ------------------------------------------------------------------------------

# A wide band keeps the scatter of the noise estimate near 0.1 dB
@pytest.mark.parametrize("amplitude, sigma", [(0.5, 1e-3), (0.1, 1e-2)])
def test_tone_in_white_noise(amplitude, sigma):
    found = spectrum.sqnr_db(tone(amplitude=amplitude) + white(sigma), BIN, osr=4)
    assert found == pytest.approx(expected_sqnr(amplitude, sigma, 4), abs=0.5)


def test_twice_the_noise_power_costs_3_db():
    quiet = spectrum.sqnr_db(tone() + white(), BIN, osr=4)
    loud = spectrum.sqnr_db(tone() + math.sqrt(2) * white(), BIN, osr=4)
    assert quiet - loud == pytest.approx(10 * math.log10(2), abs=0.01)


def test_dc_is_left_out():
    record = tone() + white()
    assert spectrum.sqnr_db(record + 0.2, BIN, osr=4) == pytest.approx(spectrum.sqnr_db(record, BIN, osr=4), abs=0.01)


def test_noise_outside_the_band_is_left_out():
    high = 1e-2 * np.sin(2 * np.pi * 20001 * np.arange(COUNT) / COUNT)
    record = tone() + white()
    assert spectrum.sqnr_db(record + high, BIN, osr=4) == pytest.approx(spectrum.sqnr_db(record, BIN, osr=4), abs=0.01)


@pytest.mark.parametrize("frequency_bin", [BIN + 0.3, BIN + 0.05, BIN - 0.05, BIN + 2])
def test_tone_off_its_bin_fails(frequency_bin):
    with pytest.raises(MeasureError):
        spectrum.sqnr_db(tone(frequency_bin) + white(), BIN, osr=4)


def test_tone_outside_the_band_fails():
    with pytest.raises(MeasureError):
        spectrum.sqnr_db(tone(301) + white(), 301, osr=128)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def test_full_scale_sine_is_0_dbfs():
    frequencies, levels = spectrum.spectrum_dbfs(tone(amplitude=1.0), sample_rate=1e6)
    assert len(frequencies) == COUNT // 2 + 1
    assert frequencies[BIN] == pytest.approx(BIN * 1e6 / COUNT)
    assert levels[BIN] == pytest.approx(0.0, abs=1e-6)
    assert levels[BIN + 1] == pytest.approx(20 * math.log10(0.5), abs=1e-6)


def test_half_scale_tone_level():
    assert spectrum.tone_dbfs(tone(amplitude=0.5)) == pytest.approx(20 * math.log10(0.5), abs=1e-6)


def test_spectrum_file(tmp_path):
    frequencies, levels = spectrum.spectrum_dbfs(tone(), sample_rate=1e6)
    path = tmp_path / "spectrum.txt"
    spectrum.write_spectrum(path, frequencies, levels)
    lines = path.read_text().splitlines()
    assert lines[0] == "frequency magnitude_dbfs"
    assert len(lines) == COUNT // 2 + 2
    assert [float(word) for word in lines[BIN + 1].split()] == pytest.approx([frequencies[BIN], levels[BIN]], rel=1e-6)


# ------------------------------------------------------------------------------
# Ideal loop
# ------------------------------------------------------------------------------

def test_ideal_loop_is_second_order():
    decisions = spectrum.ideal_loop()
    assert set(decisions) == {-1.0, 1.0}
    assert spectrum.tone_dbfs(decisions) == pytest.approx(20 * math.log10(spectrum.AMPLITUDE / spectrum.FULL_SCALE), abs=0.1)

    # Second-order shaping gains 15 dB for each doubling of the ratio
    gains = [spectrum.sqnr_db(decisions, spectrum.TONE_BIN, osr) for osr in (32, 64, 128)]
    assert 13 < gains[1] - gains[0] < 17 and 13 < gains[2] - gains[1] < 17
    assert 80 < gains[2] < 88


# ------------------------------------------------------------------------------
# Decisions file
# ------------------------------------------------------------------------------

def write_decisions(path, decisions):
    path.write_text("".join("+1\n" if value > 0 else "-1\n" for value in decisions))


def test_command_line(tmp_path, capsys):
    path = tmp_path / "decisions.txt"
    write_decisions(path, spectrum.ideal_loop())
    spectrum.main([str(path)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sqnr_db"]) == pytest.approx(float(printed["sqnr_ideal_db"]), abs=1e-3)
    assert 80 < float(printed["sqnr_db"]) < 88
    assert (tmp_path / "spectrum.txt").read_text().startswith("frequency magnitude_dbfs\n")


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        spectrum.read_decisions(tmp_path / "decisions.txt")


@pytest.mark.parametrize("text", ["", "+1\n0\n-1\n", "+1\n-1\nx\n", "+1\n+1 -1\n", "+1\n0.5\n"])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "decisions.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        spectrum.read_decisions(path)


def test_short_file(tmp_path):
    path = tmp_path / "decisions.txt"
    write_decisions(path, spectrum.ideal_loop()[:-1])
    with pytest.raises(MeasureError):
        spectrum.read_decisions(path, COUNT)
    with pytest.raises(MeasureError):
        spectrum.main([str(path)])
