# =============================================================================
# test_spectrum.py
# Coherent sine figures on records of known content
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import spectrum  # noqa: E402

SAMPLES = 4096
CYCLES = 41


def phase():
    return 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES


def test_quantised_sine_gives_the_quantisation_limit():
    amplitude = 60.0
    codes = np.floor(200 + amplitude * np.sin(phase() + 0.3))
    expected = 10 * math.log10((amplitude ** 2 / 2) / (1 / 12))
    assert spectrum.figures(codes, CYCLES)["sndr_db"] == pytest.approx(expected, abs=0.5)


def test_second_and_third_harmonics_are_read_apart():
    codes = 100 * np.sin(phase()) + 2 * np.sin(2 * phase()) - 0.5 * np.cos(3 * phase())
    result = spectrum.figures(codes, CYCLES)
    assert result["hd2_db"] == pytest.approx(20 * math.log10(0.02), abs=0.01)
    assert result["hd3_db"] == pytest.approx(20 * math.log10(0.005), abs=0.01)
    assert result["thd_db"] == pytest.approx(10 * math.log10(0.02 ** 2 + 0.005 ** 2), abs=0.01)
    assert result["amplitude"] == pytest.approx(100, rel=1e-6)


def test_aliased_harmonic_is_found_at_its_folded_bin():
    samples, cycles = 64, 13
    angle = 2 * np.pi * cycles * np.arange(samples) / samples
    codes = 50 * np.sin(angle) + 1 * np.sin(3 * angle)
    assert spectrum.folded_bin(3, cycles, samples) == 25
    assert spectrum.figures(codes, cycles)["hd3_db"] == pytest.approx(20 * math.log10(0.02), abs=0.01)


def test_enob_follows_sndr():
    codes = 100 * np.sin(phase()) + np.random.default_rng(1).normal(0, 1, SAMPLES)
    result = spectrum.figures(codes, CYCLES)
    assert result["enob"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02)
    assert result["sndr_db"] == pytest.approx(10 * math.log10(5000), abs=0.3)


def test_coherent_inputs_span_the_level():
    inputs = spectrum.coherent_inputs(SAMPLES, CYCLES, -1.0)
    assert inputs.max() == pytest.approx(0.9 + 0.4 * 10 ** (-1 / 20), abs=1e-4)
    assert inputs.min() == pytest.approx(0.9 - 0.4 * 10 ** (-1 / 20), abs=1e-4)


@pytest.mark.parametrize("codes, cycles", [
    ([], CYCLES),
    (np.full(SAMPLES, np.nan), CYCLES),
    (np.ones(SAMPLES), CYCLES),
    (np.sin(2 * np.pi * 40 * np.arange(SAMPLES) / SAMPLES), 40),
    (np.sin(phase()), SAMPLES // 2 + 1),
])
def test_garbled_records_fail(codes, cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.figures(codes, cycles)


def test_repeating_sine_is_refused():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.coherent_inputs(64, 16, -1.0)


def test_dbfs_spectrum_places_the_sine_and_a_harmonic():
    codes = 100 * np.sin(phase()) + 1 * np.sin(5 * phase())
    shares, level = spectrum.dbfs_spectrum(codes, CYCLES, -1.0)
    assert shares[CYCLES - 1] == pytest.approx(CYCLES / SAMPLES)
    assert level[CYCLES - 1] == pytest.approx(-1.0, abs=1e-9)
    assert level[5 * CYCLES - 1] == pytest.approx(-41.0, abs=0.01)
    assert np.max(np.delete(level, [CYCLES - 1, 5 * CYCLES - 1])) < -150


def test_dbfs_spectrum_of_a_garbled_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dbfs_spectrum([1.0, float("nan")] * 8, 3, -1.0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dbfs_spectrum(np.zeros(SAMPLES), CYCLES, -1.0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dbfs_spectrum(100 * np.sin(phase()), 2 * CYCLES, -1.0)
