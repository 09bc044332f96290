#!/usr/bin/env python3
# =============================================================================
# spectrum.py
# Coherent sine test: SNDR, harmonics, ENOB
# =============================================================================

import math

import numpy as np

LOW, HIGH = 0.5, 1.3
HARMONICS = 9


class SpectrumError(Exception):
    pass


def sine_amplitude(level_dbfs):
    """Peak amplitude of a sine at the given level below the 0.5 to 1.3 V range."""
    return (HIGH - LOW) / 2 * 10 ** (level_dbfs / 20)


def coherent_inputs(samples, cycles, level_dbfs, phase=0.0):
    """Held inputs of a coherent sine: sample n at n/fs, centred in the range."""
    if samples < 8 or cycles < 1 or 2 * cycles >= samples:
        raise SpectrumError(f"{cycles} cycles in {samples} samples is no coherent test")
    if math.gcd(samples, cycles) != 1:
        raise SpectrumError(f"{cycles} cycles in {samples} samples repeat codes: they must be coprime")
    index = np.arange(samples)
    return (LOW + HIGH) / 2 + sine_amplitude(level_dbfs) * np.sin(2 * np.pi * cycles * index / samples + phase)


def folded_bin(harmonic, cycles, samples):
    """Bin of a harmonic after aliasing into 0 to fs/2."""
    position = (harmonic * cycles) % samples
    return min(position, samples - position)


def checked_record(codes, cycles):
    """Codes as floats, or SpectrumError unless they are one coherent record."""
    try:
        codes = np.asarray(codes, float)
    except (TypeError, ValueError):
        raise SpectrumError("the record is not a list of finite codes")
    if codes.ndim != 1 or len(codes) < 8 or not np.all(np.isfinite(codes)):
        raise SpectrumError("the record is not a list of finite codes")
    if math.gcd(len(codes), cycles) != 1 or not 0 < cycles < len(codes) / 2:
        raise SpectrumError(f"{cycles} cycles in {len(codes)} samples is not coherent")
    return codes


def figures(codes, cycles):
    """SNDR, THD, HD2, HD3 (dB) and ENOB of a coherent record of codes.

    No window: the record holds a whole number of cycles, so the sine
    falls in one bin and every other bin but DC is noise or distortion.
    """
    codes = checked_record(codes, cycles)
    samples = len(codes)

    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[cycles]
    if not signal > 0:
        raise SpectrumError("the record holds no sine at its bin")
    rest = power.sum() - signal

    harmonic_bins = {order: folded_bin(order, cycles, samples) for order in range(2, HARMONICS + 1)}
    harmonic_power = {order: power[position] for order, position in harmonic_bins.items()
                      if position not in (0, cycles)}
    distortion = sum(power[position] for position in set(harmonic_bins.values()) if position not in (0, cycles))

    def decibel(ratio):
        return 10 * math.log10(ratio) if ratio > 0 else -math.inf

    sndr = -decibel(rest / signal)
    return {
        "sndr_db": sndr,
        "enob": (sndr - 1.76) / 6.02,
        "thd_db": decibel(distortion / signal),
        "hd2_db": decibel(harmonic_power.get(2, 0.0) / signal),
        "hd3_db": decibel(harmonic_power.get(3, 0.0) / signal),
        "amplitude": 2 * math.sqrt(signal) / samples,
    }


def dbfs_spectrum(codes, cycles, level_dbfs):
    """Frequency bins and their level in dBFS of a coherent record of a sine at level_dbfs.

    Full scale is the converter's own: the sine's amplitude in codes raised
    by its level below the input range, so the sine's bin reads level_dbfs.
    Bins run from DC (left out) to half the sample rate, as shares of it.
    """
    codes = checked_record(codes, cycles)
    samples = len(codes)

    amplitude = 2 * np.abs(np.fft.rfft(codes - codes.mean())) / samples
    if samples % 2 == 0:
        amplitude[-1] /= 2
    if not amplitude[cycles] > 0:
        raise SpectrumError("the record holds no sine at its bin")
    full_scale = amplitude[cycles] / 10 ** (level_dbfs / 20)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude[1:] / full_scale)
    return np.arange(1, len(amplitude)) / samples, level
