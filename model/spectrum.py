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


def figures(codes, cycles):
    """SNDR, THD, HD2, HD3 (dB) and ENOB of a coherent record of codes.

    No window: the record holds a whole number of cycles, so the sine
    falls in one bin and every other bin but DC is noise or distortion.
    """
    codes = np.asarray(codes, float)
    samples = len(codes)
    if codes.ndim != 1 or samples < 8 or not np.all(np.isfinite(codes)):
        raise SpectrumError("the record is not a list of finite codes")
    if math.gcd(samples, cycles) != 1 or not 0 < cycles < samples / 2:
        raise SpectrumError(f"{cycles} cycles in {samples} samples is not coherent")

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
