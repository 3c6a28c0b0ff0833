# Gated ring error model

import json
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator

from phase import wrap

# Static rail sweep and record
SWEEP_FIRST = 0.90
SWEEP_LAST = 1.32
SWEEP_STEP = 0.5e-3
WINDOWS = 4096
CALIBRATION_POINTS = 15

# Windows open at 500 MHz
WINDOW_PERIOD = 2e-9

# Phase tables over one ring period
GRID = np.arange(96) / 96
MIN_PHASES = 6
MAX_GAP = 0.25

JITTER_SEED = 7


class ModelError(Exception):
    """Characterisation data that the model cannot use."""


class Curve:
    """A scipy interpolator through points with rising x that refuses to extrapolate."""

    def __init__(self, make, x, y, least):
        x, y = np.asarray(x, float), np.asarray(y, float)
        if len(x) < least or len(x) != len(y) or np.any(np.diff(x) <= 0):
            raise ModelError(f"curve points must number {least} or more, with x rising")
        self.x, self.curve = x, make(x, y)

    def __call__(self, value):
        value = np.asarray(value, float)
        if np.any(value < self.x[0] - 1e-9) or np.any(value > self.x[-1] + 1e-9):
            raise ModelError(f"curve asked outside {self.x[0]} to {self.x[-1]}")
        return self.curve(np.clip(value, self.x[0], self.x[-1]))


def spline(x, y):
    """Natural cubic spline."""
    return Curve(lambda x, y: CubicSpline(x, y, bc_type="natural"), x, y, 3)


def monotone_cubic(x, y):
    """Piecewise cubic that keeps each interval monotone (scipy's PCHIP)."""
    return Curve(PchipInterpolator, x, y, 2)


class PhaseTable:
    """A function over one ring period, periodic and linear between measured phases, sampled on a fixed grid."""

    def __init__(self, phases, values):
        phases, values = np.asarray(phases, float) % 1.0, np.asarray(values, float)
        if len(phases) < MIN_PHASES or len(phases) != len(values):
            raise ModelError(f"{len(phases)} phases are too few for a table over one period")
        order = np.argsort(phases)
        ordered = phases[order]
        gap = max(np.max(np.diff(ordered)), 1.0 - ordered[-1] + ordered[0])
        if gap > MAX_GAP:
            raise ModelError(f"the phases leave a gap of {gap:.2f} periods")
        self.values = np.interp(GRID, ordered, values[order], period=1.0)

    def __call__(self, phases):
        return table_value(self.values[None, :], np.atleast_1d(phases))


def table_value(tables, phases):
    """Each row's table at its own phase, linear between grid points."""
    position = (np.asarray(phases, float) % 1.0) * len(GRID)
    lower = np.floor(position).astype(int) % len(GRID)
    fraction = position - np.floor(position)
    rows = np.arange(tables.shape[0]) if tables.shape[0] > 1 else np.zeros(len(lower), dtype=int)
    return (1 - fraction) * tables[rows, lower] + fraction * tables[rows, (lower + 1) % len(GRID)]


class Ring:
    """The ring at one corner, from its block runs."""

    def __init__(self, data):
        try:
            rails = np.array(data["rails"], float)
            self.period = spline(rails, np.log(data["period"]))
            self.window = spline(rails, data["window"])
            self.rails = rails
            self.start_rails, self.start = rails, np.unwrap(2 * np.pi * np.array(data["start_phase"])) / (2 * np.pi)
            # crossings of phase 0 after clearing that make no TAP rise, measured in the free runs
            self.rises_lost = np.array(data["rises_lost"], float)
            if self.rises_lost.shape != rails.shape or not np.all(np.isin(self.rises_lost, (0, 1))):
                raise ModelError("rises_lost needs a 0 or a 1 at every rail point")
            self.rises_lost = self.rises_lost.astype(np.int64)

            # error of one window against the phase at which it closes, at each hold rail
            # The first window after a stretch leaves the ring held as the channel
            # leaves it, and the second window, from there, is the one measured.
            # Every window opens where the one before it closed, so timing gives
            # the opening and closing errors only as one sum. It is carried as
            # e_close, at the opening phase plus W/T: against the closing phase the
            # tables of the three hold rails agree, where against the opening phase
            # their harmonics turn with W/T and cancel between the rails (design
            # note "Window error in the ring model").
            self.hold_rails = np.array(data["hold_rails"], float)
            self.characterised_hold = float(data["hold_time"])
            closing, held_phases = [], []
            for rail, single, pair in zip(self.hold_rails, data["single"], data["pair"]):
                single, pair = np.array(single, float), np.array(pair, float)
                if single.shape != pair.shape or np.any(np.abs(wrap(single[:, 0] - pair[:, 0])) > 0.01):
                    raise ModelError(f"rail {rail}: single and pair runs do not close at the same phases")
                period = np.exp(self.period(rail))
                held = (single[:, 0] + single[:, 2] / period + single[:, 1]) % 1.0
                step = float(self.window(rail)) / period
                closing.append(PhaseTable(held + step, pair[:, 1] - single[:, 1]).values)
                held_phases.append(held)
            self.close_tables = np.array(closing)
            self.open_tables = np.zeros_like(self.close_tables)

            # drift per second of hold at the drift rail, from a longer hold before the second window
            drift = np.array(data["drift"], float)
            index = int(np.argmin(np.abs(self.hold_rails - data["drift_rail"])))
            pair = np.array(data["pair"][index], float)
            stride = len(pair) // len(drift)
            matched = pair[::stride][:len(drift)]
            if np.any(np.abs(wrap(matched[:, 0] - drift[:, 0])) > 0.01):
                raise ModelError("drift and pair runs do not close at the same phases")
            extra = (drift[:, 1] - matched[:, 1]) / (float(data["drift_hold"]) - self.characterised_hold)
            self.drift_table = PhaseTable(held_phases[index][::stride][:len(drift)], extra).values

            # jitter per transition, an estimate from one stage's noise
            noise_rails = np.array(data["noise_rails"], float)
            slope = np.interp(noise_rails, rails, data["slope"])
            self.noise_rails = noise_rails
            self.transition_jitter = np.array(data["noise_v"], float) / slope
        except (KeyError, TypeError, ValueError, IndexError) as error:
            raise ModelError(f"characterisation data: {error!r}") from None
        if (np.any(~np.isfinite(self.transition_jitter)) or np.any(~np.isfinite(self.open_tables))
                or np.any(~np.isfinite(self.close_tables)) or np.any(~np.isfinite(self.drift_table))):
            raise ModelError("characterisation data hold a value that is not finite")

    def tables_at(self, rail, tables):
        """Phase tables at each rail, linear between the hold rails."""
        rail = np.atleast_1d(np.asarray(rail, float))
        weight = np.interp(rail, self.hold_rails, np.arange(len(self.hold_rails)))
        lower = np.clip(np.floor(weight).astype(int), 0, len(self.hold_rails) - 2)
        fraction = (weight - lower)[:, None]
        return (1 - fraction) * tables[lower] + fraction * tables[lower + 1]

    def frequency_step(self, rail):
        """W / T(V): periods run in one window."""
        return self.window(rail) / np.exp(self.period(rail))

    def jitter(self, rail):
        """Phase jitter of one window in periods (an estimate): independent transitions add in power."""
        period = np.exp(self.period(rail))
        transitions = 6 * self.window(rail) / period
        return np.interp(rail, self.noise_rails, self.transition_jitter) * np.sqrt(transitions) / period

    def counts(self, rail, windows=WINDOWS, jitter=True, seed=JITTER_SEED):
        """TAP rises over a record of windows from the cleared ring, at each static rail.

        The cleared ring holds TAP high, so where the free runs found its first
        crossing of phase 0 making no rise, the count starts one lower; each
        rail takes the nearest characterised point's finding.
        """
        rail = np.atleast_1d(np.asarray(rail, float))
        nearest = np.argmin(np.abs(rail[:, None] - self.rails[None, :]), axis=1)
        step = self.frequency_step(rail)
        theta = np.interp(rail, self.start_rails, self.start)
        e_open = self.tables_at(rail, self.open_tables)
        e_close = self.tables_at(rail, self.close_tables)
        drift = self.drift_table[None, :] * (WINDOW_PERIOD - self.window(rail) - self.characterised_hold)[:, None]
        sigma = self.jitter(rail) if jitter else np.zeros_like(rail)
        random = np.random.default_rng(seed)
        count = -self.rises_lost[nearest]
        return advance(theta, step, e_open, e_close, drift, sigma, windows, random, count)[0]


def advance(theta, step, e_open, e_close, drift, sigma, windows, random, count):
    """The circle map over a record of windows, and the TAP rises it makes.

    theta(n+1) = theta(n) + W/T + e_open(theta(n)) + e_close(theta(n) + W/T), plus the
    hold drift at the closing phase and the jitter of one window. TAP rises
    once each time the phase passes 0, so the count is the number of whole
    periods between the first phase and the last.
    """
    start = theta
    for _ in range(windows):
        closing = theta + table_value(e_open, theta) + step
        theta = (closing + table_value(e_close, closing) + table_value(drift, closing)
                 + sigma * random.standard_normal(theta.shape))
    count += (np.floor(theta) - np.floor(start)).astype(np.int64)
    return count, theta


def sweep_rails():
    count = int(round((SWEEP_LAST - SWEEP_FIRST) / SWEEP_STEP)) + 1
    return SWEEP_FIRST + SWEEP_STEP * np.arange(count)


def calibration_rails():
    return np.linspace(SWEEP_FIRST, SWEEP_LAST, CALIBRATION_POINTS)


def calibrate(rails, counts):
    """Rail estimate from a count, by a monotone cubic through the calibration points."""
    counts = np.asarray(counts, float)
    if np.any(np.diff(counts) <= 0):
        raise ModelError(f"calibration counts do not rise: {counts.tolist()}")
    return monotone_cubic(counts, rails)


def insensitive_ranges(rails, counts, least=0.0):
    """(first, last) rail of every run of equal counts, wider than least volts."""
    ranges = []
    start = 0
    for index in range(1, len(counts) + 1):
        if index == len(counts) or counts[index] != counts[start]:
            if rails[index - 1] - rails[start] > least:
                ranges.append((float(rails[start]), float(rails[index - 1])))
            start = index
    return ranges


def voltage_error(ring):
    """Calibrated rail error over the static sweep, and the sweep itself."""
    rails = sweep_rails()
    counts = ring.counts(rails)
    calibration = np.searchsorted(rails, calibration_rails() - 1e-9)
    estimate = calibrate(rails[calibration], counts[calibration])
    estimated = estimate(np.clip(counts, counts[calibration][0], counts[calibration][-1]))
    error = estimated - rails
    widest = max((last - first for first, last in insensitive_ranges(rails, counts)), default=0.0)
    return {
        "rails": rails,
        "counts": counts,
        "error": error,
        "verr_rms_mv": 1e3 * float(np.sqrt(np.mean(error ** 2))),
        "insens_max_mv": 1e3 * widest,
        "ranges": insensitive_ranges(rails, counts, least=1.5e-3),
    }


def load(path):
    try:
        return Ring(json.loads(Path(path).read_text()))
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
