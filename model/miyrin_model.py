#!/usr/bin/env python3
# =============================================================================
# miyrin_model.py
# Behavioural model of the converter from its block runs
# =============================================================================

import dataclasses
import math

import numpy as np

import spectrum

BOLTZMANN = 1.380649e-23
STATES = 34
FULL_COUNT = 511

CURVE_DEGREE = 5
PEDESTAL_DEGREE = 2
BOUNDARY_DEGREE = 2
MINIMUM_RUNS = CURVE_DEGREE + 4

RUN_KEYS = ("input", "held", "phase", "code", "lap_ns")
BLOCK_KEYS = ("temperature_c", "hold_capacitance_f", "fall_noise_a2_hz", "fall_current_a",
              "rise_noise_a2_hz", "rise_current_a", "starve_vth_sigma_v", "pullup_vth_sigma_v",
              "pullup_overdrive_v")

# Sine test of the sndr rows
SAMPLE_RATE = 100e3
SINE_FREQUENCY = 1e3
SINE_SAMPLES = 4096
LEVEL_DBFS = -1.0
SEED = 1


class ModelError(Exception):
    pass


def sine_cycles(samples=SINE_SAMPLES):
    """Odd cycle count nearest the test frequency, so every sample is a new phase."""
    cycles = round(SINE_FREQUENCY * samples / SAMPLE_RATE)
    return cycles if cycles % 2 else cycles + 1


# -----------------------------------------------------------------------------
# Sine through a curve
# -----------------------------------------------------------------------------

def curve_distortion(inputs, states, samples=SINE_SAMPLES):
    """Harmonics of the sine test through a curve of states against input, unquantised.

    The points are fitted as the model fits its own curve. They must rise
    with the input and cover the sine's swing, because the fit is not
    trusted outside them.
    """
    try:
        inputs = np.array(inputs, dtype=float)
        states = np.array(states, dtype=float)
    except (TypeError, ValueError):
        raise ModelError("curve points are not numbers")
    if inputs.ndim != 1 or inputs.shape != states.shape:
        raise ModelError("curve inputs and states differ in shape")
    if len(inputs) < MINIMUM_RUNS:
        raise ModelError(f"need {MINIMUM_RUNS} or more curve points, got {len(inputs)}")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(states))):
        raise ModelError("curve points are not finite")
    order = np.argsort(inputs)
    inputs, states = inputs[order], states[order]
    if np.any(np.diff(inputs) <= 0):
        raise ModelError("two curve points at one input")
    if np.any(np.diff(states) <= 0):
        raise ModelError("the curve does not rise with the input")

    cycles = sine_cycles(samples)
    sine = spectrum.coherent_inputs(samples, cycles, LEVEL_DBFS)
    if sine.min() < inputs[0] or sine.max() > inputs[-1]:
        raise ModelError(f"curve points from {inputs[0]} to {inputs[-1]} V do not cover the sine")
    curve = np.polynomial.Polynomial.fit(inputs, states, CURVE_DEGREE)
    try:
        figures = spectrum.figures(curve(sine), cycles)
    except spectrum.SpectrumError as error:
        raise ModelError(f"curve sine: {error}")
    return {key: figures[key] for key in ("thd_db", "hd2_db", "hd3_db")}


# -----------------------------------------------------------------------------
# Block runs
# -----------------------------------------------------------------------------

def _number(record, key, where):
    value = record.get(key) if isinstance(record, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} is missing or not a number")
    return float(value)


def _boundaries(run, where):
    value = run.get("boundaries") if isinstance(run, dict) else None
    try:
        places = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{where}: boundaries are not numbers")
    if places.shape != (STATES,) or not np.all(np.isfinite(places)):
        raise ModelError(f"{where}: boundaries are not {STATES} numbers")
    if places[0] != 0 or np.any(np.diff(places) <= 0) or places[-1] >= STATES:
        raise ModelError(f"{where}: boundaries do not rise from 0 within a lap")
    return places


def check_runs(runs):
    """Block runs as numbers, sorted by input, at least enough for the fits."""
    if not isinstance(runs, list) or len(runs) < MINIMUM_RUNS:
        raise ModelError(f"need {MINIMUM_RUNS} or more block runs")
    checked = []
    for index, run in enumerate(runs):
        record = {key: _number(run, key, f"block run {index}") for key in RUN_KEYS}
        record["boundaries"] = _boundaries(run, f"block run {index}")
        checked.append(record)
    checked.sort(key=lambda run: run["input"])
    inputs = [run["input"] for run in checked]
    if len(set(inputs)) != len(inputs):
        raise ModelError("two block runs at one input")
    phases = [run["phase"] for run in checked]
    if any(later <= earlier for earlier, later in zip(phases, phases[1:])):
        raise ModelError("the block runs' phase does not rise with the input")
    return checked


def check_blocks(blocks):
    checked = {key: _number(blocks, key, "block figures") for key in BLOCK_KEYS}
    for key in ("hold_capacitance_f", "fall_current_a", "rise_current_a", "pullup_overdrive_v"):
        if checked[key] <= 0:
            raise ModelError(f"block figures: {key} is not positive")
    for key in ("fall_noise_a2_hz", "rise_noise_a2_hz", "starve_vth_sigma_v", "pullup_vth_sigma_v"):
        if checked[key] < 0:
            raise ModelError(f"block figures: {key} is negative")
    return checked


# -----------------------------------------------------------------------------
# Model
# -----------------------------------------------------------------------------

@dataclasses.dataclass
class Model:
    runs: list
    blocks: dict
    seed: int = SEED

    def __post_init__(self):
        self.runs = check_runs(self.runs)
        self.blocks = check_blocks(self.blocks)
        inputs = np.array([run["input"] for run in self.runs])
        held = np.array([run["held"] for run in self.runs])
        phase = np.array([run["phase"] for run in self.runs])
        places = np.array([run["boundaries"] for run in self.runs])
        self.span = (inputs[0], inputs[-1])

        # held voltage: pedestal and kickback of the hold node (block runs)
        self.pedestal = np.polynomial.Polynomial.fit(inputs, held - inputs, PEDESTAL_DEGREE)

        # states passed by the latches' capture against held voltage (block runs)
        self.curve = np.polynomial.Polynomial.fit(held, phase, CURVE_DEGREE)
        self.slope = self.curve.deriv()

        # lap time, for the window's jitter (block runs)
        self.lap = np.polynomial.Polynomial.fit(held, [run["lap_ns"] * 1e-9 for run in self.runs],
                                                 BOUNDARY_DEGREE)

        # start of each place in the lap as the latches read it (block runs)
        self.places = [np.polynomial.Polynomial.fit(held, places[:, place], BOUNDARY_DEGREE)
                       for place in range(1, STATES)]

        # Starved states are taken as the wider of the two kinds that
        # alternate, whose width a falling node's starved current sets
        widths = np.diff(np.concatenate([places, np.full((len(held), 1), STATES)], axis=1), axis=1)
        even_wider = widths[:, 0::2].mean() > widths[:, 1::2].mean()
        self.starved = np.array([(place % 2 == 0) == even_wider for place in range(STATES)])

        # state widths of one die, one draw a place
        rng = np.random.default_rng(self.seed)
        self.mismatch = rng.standard_normal(STATES)
        self.noise_seed = self.seed + 1

    # -- held voltage ---------------------------------------------------------

    def kt_c_sigma(self):
        """Sampled noise of the hold capacitor (kT/C)."""
        kelvin = self.blocks["temperature_c"] + 273.15
        return math.sqrt(BOLTZMANN * kelvin / self.blocks["hold_capacitance_f"])

    def held(self, vin, rng=None):
        """Input plus pedestal and kickback, plus kT/C noise when rng is given."""
        vin = np.asarray(vin, dtype=float)
        value = vin + self.pedestal(vin)
        if rng is not None:
            value = value + self.kt_c_sigma() * rng.standard_normal(vin.shape)
        return value

    # -- states passed --------------------------------------------------------

    def state_width_sigmas(self, vhold):
        """Relative width spread of starved and pulled-up states from the kit's threshold mismatch.

        A starved state's current is set by the starving native, whose
        threshold offset acts as an offset of the held voltage, so its width
        spreads as the log slope of the curve. A pulled-up state's current
        comes from two lvt pfets in parallel in square law.
        """
        vhold = np.asarray(vhold, dtype=float)
        starved = self.blocks["starve_vth_sigma_v"] * self.slope(vhold) / self.curve(vhold)
        pulled_up = (2 * self.blocks["pullup_vth_sigma_v"] / math.sqrt(2)
                     / self.blocks["pullup_overdrive_v"])
        return starved, np.full_like(vhold, pulled_up)

    def boundaries(self, vhold):
        """Start of each place of a lap in states, for each held voltage (rows)."""
        vhold = np.atleast_1d(np.asarray(vhold, dtype=float))
        starts = np.stack([np.zeros_like(vhold)] + [place(vhold) for place in self.places], axis=1)
        widths = np.diff(np.concatenate([starts, np.full((len(vhold), 1), STATES)], axis=1), axis=1)
        starved, pulled_up = self.state_width_sigmas(vhold)
        spread = np.where(self.starved[None, :], starved[:, None], pulled_up[:, None])
        widths = widths * (1 + spread * self.mismatch[None, :])
        widths *= STATES / widths.sum(axis=1, keepdims=True)
        return np.concatenate([np.zeros((len(vhold), 1)), np.cumsum(widths, axis=1)[:, :-1]], axis=1)

    def jitter_sigma(self, vhold):
        """States of rms jitter at the capture, summed over the window's states.

        Each state's time error is the noise charge over the state against
        the current that sets it, sigma_t^2 = S_i t / (2 I^2), from .noise of
        one element at its trip point. Starved and pulled-up states add over
        their share of the window.
        """
        vhold = np.atleast_1d(np.asarray(vhold, dtype=float))
        lap = self.lap(vhold)
        window = self.curve(vhold) * lap / STATES
        widths = np.diff(np.concatenate([self.boundaries(vhold), np.full((len(vhold), 1), STATES)], axis=1),
                         axis=1)
        starved_share = widths[:, self.starved].sum(axis=1) / STATES
        starved = self.blocks["fall_noise_a2_hz"] * starved_share * window / (2 * self.blocks["fall_current_a"] ** 2)
        pulled_up = (self.blocks["rise_noise_a2_hz"] * (1 - starved_share) * window
                     / (2 * self.blocks["rise_current_a"] ** 2))
        return np.sqrt(starved + pulled_up) * STATES / lap

    def phase(self, vhold, rng=None):
        """States passed by the capture, plus the window's jitter when rng is given."""
        vhold = np.asarray(vhold, dtype=float)
        value = self.curve(vhold)
        if rng is not None:
            value = value + self.jitter_sigma(vhold) * rng.standard_normal(vhold.shape)
        return value

    # -- decode ---------------------------------------------------------------

    def decode(self, vhold, phase):
        """9-bit count: laps and the place within the lap."""
        phase = np.atleast_1d(np.asarray(phase, dtype=float))
        laps = np.floor(phase / STATES)
        within = phase - laps * STATES
        places = (self.boundaries(vhold) <= within[:, None]).sum(axis=1) - 1
        return np.clip(STATES * laps + places, 0, FULL_COUNT).astype(int)

    def convert(self, vin, rng=None):
        vhold = self.held(np.atleast_1d(vin), rng)
        return self.decode(vhold, self.phase(vhold, rng))

    def reproduced(self):
        """Block runs whose own held voltage and phase decode to their code."""
        return sum(int(self.decode([run["held"]], [run["phase"]])[0]) == int(run["code"]) for run in self.runs)

    # -- figures --------------------------------------------------------------

    def sine_codes(self, samples=SINE_SAMPLES):
        rng = np.random.default_rng(self.noise_seed)
        inputs = spectrum.coherent_inputs(samples, sine_cycles(samples), LEVEL_DBFS)
        return self.convert(inputs, rng)

    def sine_figures(self, samples=SINE_SAMPLES):
        return spectrum.figures(self.sine_codes(samples), sine_cycles(samples))

    def transitions(self, points=40001):
        """Input voltages at which the noiseless code steps, by code."""
        inputs = np.linspace(self.span[0], self.span[1], points)
        codes = self.convert(inputs)
        steps = np.nonzero(np.diff(codes))[0]
        if np.any(np.diff(codes) < 0):
            raise ModelError("the noiseless code falls with a rising input")
        return {int(codes[index + 1]): float(inputs[index] + inputs[index + 1]) / 2 for index in steps}

    def linearity(self):
        """Largest DNL and INL in LSB, end points, over the codes inside the range."""
        steps = self.transitions()
        codes = sorted(steps)
        if len(codes) < 3 or codes[-1] - codes[0] != len(codes) - 1:
            raise ModelError("missing codes in the noiseless transfer")
        levels = np.array([steps[code] for code in codes])
        lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
        dnl = np.diff(levels) / lsb - 1
        inl = (levels - (levels[0] + lsb * np.arange(len(levels)))) / lsb
        return {"dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl))),
                "dnl": dnl, "inl": inl}

    def mid_code(self, vin):
        """Noiseless code at one input."""
        return int(self.convert([vin])[0])
