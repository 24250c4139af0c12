"""Phase-domain model of the injection-locked ring, one step a reference cycle."""

import math
import os
from dataclasses import dataclass, field
from typing import NamedTuple

import numpy as np

from .waveform import MeasurementError

F_REF = 400e6
RATIOS = (14, 15, 16)
RATIO_VARIABLE = "TUMICLK_N"


def division_ratio(value=None):
    """N as TUMICLK_N gives it, 16 where it is unset or empty."""
    value = os.environ.get(RATIO_VARIABLE) if value is None else value
    if value is None or str(value).strip() == "":
        return RATIOS[-1]
    try:
        ratio = int(str(value).strip())
    except ValueError:
        ratio = None
    if ratio not in RATIOS:
        raise MeasurementError(f"{RATIO_VARIABLE}={value!r} is no division ratio, expected 14, 15 or 16")
    return ratio


N = division_ratio()
JITTER_BAND = (10e3, 200e6)
REST_DRIFT = 0.1


def _finite(name, *values):
    for value in values:
        if not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
            raise MeasurementError(f"{name} is {value!r}, not a finite number")


@dataclass(frozen=True)
class Ring:
    """Ring frequency against the fine code in the measured bands; any other band by the band ratio.

    band, codes and hertz are one measured band, and others holds any further ones as (band, codes,
    hertz). Within a measured band the period is linear in the code between measured codes and
    beyond the end ones, because every fine unit adds the same capacitance. Any other band is the
    nearest measured band, the lower one of two as near, scaled by ratio a band.
    """
    band: int
    codes: tuple
    hertz: tuple
    ratio: float = 1.05
    others: tuple = ()

    def __post_init__(self):
        try:
            others = tuple((band, tuple(codes), tuple(hertz)) for band, codes, hertz in self.others)
        except (TypeError, ValueError):
            raise MeasurementError("each further ring band needs a band, its codes and their frequencies") from None
        object.__setattr__(self, "others", others)
        bands = [self.band] + [band for band, _, _ in others]
        if any(isinstance(band, bool) or not isinstance(band, (int, np.integer)) for band in bands):
            raise MeasurementError(f"ring bands {bands} are not all whole numbers")
        if len(set(bands)) != len(bands):
            raise MeasurementError(f"ring band measured twice among {bands}")
        for _, codes, hertz in self._measured():
            codes = np.asarray(codes, dtype=float)
            hertz = np.asarray(hertz, dtype=float)
            if codes.ndim != 1 or codes.size < 2 or codes.shape != hertz.shape:
                raise MeasurementError("the ring needs two measured codes or more, each with a frequency")
            if (not np.all(np.isfinite(codes)) or not np.all(np.isfinite(hertz)) or np.any(hertz <= 0)
                    or np.any(np.diff(codes) <= 0)):
                raise MeasurementError("ring codes must rise and frequencies must be positive")
        _finite("the band ratio", self.ratio)
        if self.ratio <= 1:
            raise MeasurementError(f"band ratio {self.ratio} does not raise the frequency")
        ordered = sorted(bands)
        for lower, upper in zip(ordered[:-1], ordered[1:]):
            if self.period(upper, 256) >= self.period(lower, 256):
                raise MeasurementError(f"band {upper} is measured no faster than band {lower} at mid-scale")

    def _measured(self):
        return ((self.band, self.codes, self.hertz),) + self.others

    def _line(self, band):
        """(measured band, codes, periods) of the measured band nearest band, the lower of two as near."""
        measured, codes, hertz = min(self._measured(), key=lambda entry: (abs(entry[0] - band), entry[0]))
        return measured, np.asarray(codes, dtype=float), 1 / np.asarray(hertz, dtype=float)

    def period(self, band, code):
        measured, codes, periods = self._line(band)
        if code <= codes[0]:
            low, high = 0, 1
        elif code >= codes[-1]:
            low, high = -2, -1
        else:
            high = int(np.searchsorted(codes, code))
            low = high - 1
        slope = (periods[high] - periods[low]) / (codes[high] - codes[low])
        return (periods[low] + slope * (code - codes[low])) / self.ratio ** (band - measured)

    def frequency(self, band, code):
        return 1 / self.period(band, code)

    def code(self, band, hertz):
        """Fine code, with a fraction, at which band runs at hertz, on the same lines as period."""
        _finite("the frequency", hertz)
        if hertz <= 0:
            raise MeasurementError(f"no fine code runs at {hertz} Hz")
        measured, codes, periods = self._line(band)
        if np.any(np.diff(periods) >= 0):
            raise MeasurementError(f"a higher fine code does not raise band {measured}'s frequency")
        wanted = self.ratio ** (band - measured) / hertz
        low = int(np.clip(np.searchsorted(-periods, -wanted) - 1, 0, codes.size - 2))
        slope = (periods[low + 1] - periods[low]) / (codes[low + 1] - codes[low])
        return float(codes[low] + (wanted - periods[low]) / slope)


@dataclass(frozen=True)
class Latches:
    """Where x0, x1 and x2 cross their latches' thresholds, s after x0's rising crossing.

    rise[i] and fall[i] are node i's crossings within one ring period. A latch reads 1 when its
    node is above threshold at the sampling instant.
    """
    period: float
    rise: tuple
    fall: tuple

    def __post_init__(self):
        _finite("the ring period", self.period)
        if self.period <= 0 or len(self.rise) != 3 or len(self.fall) != 3:
            raise MeasurementError("latches need a period and three rising and three falling instants")
        _finite("a latch instant", *self.rise, *self.fall)

    @classmethod
    def ideal(cls, period):
        """Equal stage delays: x1 falls a sixth of a period after x0 rises, x2 rises a third after."""
        return cls(period, (0.0, 4 * period / 6, 2 * period / 6), (period / 2, period / 6, 5 * period / 6))

    def sample(self, instant):
        """Latch outputs (bb0, bb1, bb2) for a sample instant s after x0's rising crossing."""
        bits = []
        for rise, fall in zip(self.rise, self.fall):
            high = (fall - rise) % self.period
            bits.append(int((instant - rise) % self.period < high))
        return tuple(bits)


@dataclass(frozen=True)
class Injection:
    """Per-pulse correction: an edge e seconds late before a pulse is e - g(e) late after it.

    g is measured at single pulses over a whole ring period (errors, shifts) and repeats every
    period. Without a table, g is the sine of slope beta at both lock points, the rising edge
    at 0 and the falling edge half a period away.
    """
    beta: float
    period: float
    errors: tuple = ()
    shifts: tuple = ()

    def __post_init__(self):
        _finite("beta", self.beta)
        _finite("the ring period", self.period)
        if not 0 < self.beta < 2:
            raise MeasurementError(f"beta {self.beta} gives no stable lock")
        if self.period <= 0:
            raise MeasurementError("the ring period must be positive")
        if len(self.errors) != len(self.shifts) or 0 < len(self.errors) < 4:
            raise MeasurementError("the injection table needs four points or more, each with a shift")
        if len(self.errors):
            _finite("an injection point", *self.errors, *self.shifts)

    @classmethod
    def linear(cls, beta, period):
        """g of slope beta out to an eighth of a period either side of each lock point, then back to
        zero at the unstable points a quarter period away. A phase step of up to an eighth of a
        period, which gives beta, sees exactly that slope."""
        errors = np.arange(16) * period / 16
        folded = errors - period / 2 * np.round(2 * errors / period)
        reach = period / 8
        shifts = beta * np.where(np.abs(folded) <= reach, folded, np.sign(folded) * (2 * reach - np.abs(folded)))
        return cls(beta, period, tuple(errors), tuple(shifts))

    def g(self, error):
        if not len(self.errors):
            return self.beta * self.period / (4 * math.pi) * math.sin(4 * math.pi * error / self.period)
        return float(np.interp(error, self.errors, self.shifts, period=self.period))


@dataclass(frozen=True)
class Params:
    """Everything the plant needs at one corner.

    t_off0 is samp_ck at dly code 0 against the injection's neutral point, and each dly code
    delays it by trim_step. neutral places the neutral point after the reference edge, for
    scheduling only.
    """
    ring: Ring
    injection: Injection
    latches: Latches
    t_off0: float
    trim_step: float
    neutral: float = 60e-12
    f_ref: float = F_REF

    def __post_init__(self):
        _finite("t_off0", self.t_off0)
        _finite("the trim step", self.trim_step)
        _finite("the reference frequency", self.f_ref)
        if self.trim_step <= 0 or self.f_ref <= 0:
            raise MeasurementError("the trim step and the reference frequency must be positive")

    def t_off(self, dly):
        return self.t_off0 + dly * self.trim_step


class Cycle(NamedTuple):
    error: float        # e before this cycle's pulse, s
    bits: tuple         # (bb0, bb1, bb2) sampled this cycle
    edges: list         # x0 rising edges until the next pulse, s after the neutral point
    divider: list       # div_ck rising edges among them, s after the neutral point
    code: float         # fine code the ring ran at


def epsilon(params, band, fine, n=N):
    """Relative period error of the free-running ring at a code: positive when it runs slow."""
    return n * params.ring.period(band, fine) * params.f_ref - 1


def polarity(value):
    """An edge polarity as a bool: True, False, 1 or 0, and nothing else."""
    if isinstance(value, (bool, np.bool_)):
        return bool(value)
    if isinstance(value, (int, np.integer)) and value in (0, 1):
        return bool(value)
    raise MeasurementError(f"the edge polarity is {value!r}, not a bool or 0 or 1")


class Plant:
    """The ring, its injection and latches, stepped once a reference cycle.

        e[k+1] = e[k] - g(e[k] - r[k]) + eps(code) Tref + n_ring[k]

    with e the x0 edge's error just before a pulse, r the reference's timing error and n_ring the
    ring's own timing noise over a cycle. e is wrapped to within half a ring period of the lock
    point the plant starts at: the rising one at 0, or with falling the falling one half a period
    away. The divider counts x0 edges and rises on every n-th.
    """

    def __init__(self, params, error=0.0, count=0, falling=False):
        self.params = params
        self.error = float(error)
        self.count = int(count)
        self.falling = polarity(falling)

    def cycle(self, band, fine, inj_en, dly, n=N, reference=0.0, noise=0.0):
        params = self.params
        t_ref = 1 / params.f_ref
        period = params.ring.period(band, fine)
        error = self.error
        bits = params.latches.sample(params.t_off(dly) - error)

        after = error - params.injection.g(error - reference) if inj_en else error
        drifted = after + epsilon(params, band, fine, n) * t_ref + noise
        # A wrap about the rising point would cut the circle exactly where a falling lock rests, and
        # the edge would read half a period early and late in turn.
        centre = period / 2 if self.falling else 0.0
        following = drifted - period * math.floor((drifted - centre) / period + 0.5)
        edges = int(round(n - (drifted - following) / period))

        times, rises = [], []
        for index in range(edges):
            times.append(after + index * period)
            self.count += 1
            if self.count >= n:
                self.count = 0
                rises.append(times[-1])
        self.error = following
        return Cycle(error, bits, times, rises, fine)


# loop dynamics

def transfer(beta, frequency, f_ref=F_REF):
    """Reference-to-output phase transfer H = beta / (1 - (1 - beta) z^-1)."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / f_ref)
    return beta / (1 - (1 - beta) / z)


def bandwidth(beta, f_ref=F_REF):
    """-3 dB frequency of H, from |1 - (1 - beta) z^-1|^2 = 2 beta^2.

    Where H stays within 3 dB up to half the reference rate, the bandwidth is given as f_ref / 2.
    """
    _finite("beta", beta)
    if not 0 < beta < 2:
        raise MeasurementError(f"beta {beta} gives no stable lock")
    if beta == 1:
        return f_ref / 2
    cosine = (1 + (1 - beta) ** 2 - 2 * beta ** 2) / (2 * (1 - beta))
    if cosine <= -1 or beta > 1:
        return f_ref / 2
    return math.acos(min(cosine, 1.0)) * f_ref / (2 * math.pi)


def time_constant(beta):
    """Reference cycles for a phase error to fall to 1/e, with the linear correction beta."""
    if not 0 < beta < 1:
        raise MeasurementError(f"beta {beta} does not decay monotonically")
    return -1 / math.log(1 - beta)


def lock_error(beta, eps, f_ref=F_REF):
    """Where the edge rests before each pulse with a drift eps: e = eps Tref / beta."""
    return eps / (f_ref * beta)


def drift_spur_dbc(eps, n=N):
    """Reference spur of the sawtooth from a drift eps: 20 log10(N |eps|)."""
    _finite("eps", eps)
    if eps == 0:
        raise MeasurementError("no drift, so no sawtooth spur")
    return 20 * math.log10(n * abs(eps))


def settling_time(errors, tail=16):
    """Settling time constant in reference cycles: the phase error's fall to 1/e of its start.

    The distance is taken from the trajectory's own final value, the mean of its last tail
    cycles, and is linear between reference cycles, so a decay f + (e0 - f) (1 - beta)^k reads
    close to -1 / ln(1 - beta) whatever f is. The fall must come before the last tail cycles.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < tail + 2:
        raise MeasurementError(f"{errors.size} cycles, need {tail + 2} or more")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("non-finite phase error")
    distance = np.abs(errors - errors[-tail:].mean())
    target = distance[0] / math.e

    # A trajectory still on its way in would read too short a time constant against its tail.
    halves = np.array_split(errors[-tail:], 2)
    if abs(halves[0].mean() - halves[1].mean()) > REST_DRIFT * distance[0]:
        raise MeasurementError("the phase error still moves over its last cycles, so it has no final value")
    below = np.nonzero(distance <= target)[0]
    if distance[0] == 0 or below.size == 0 or below[0] >= errors.size - tail:
        raise MeasurementError("the phase error does not fall to 1/e of its start before the tail")
    k = int(below[0])
    return k - 1 + (distance[k - 1] - target) / (distance[k - 1] - distance[k])


# noise

def dbc_to_phase_psd(dbc_per_hz):
    """One-sided phase PSD in rad^2/Hz from a single-sideband level in dBc/Hz."""
    return 2 * 10 ** (np.asarray(dbc_per_hz, dtype=float) / 10)


def ring_offsets(frequency, n=N, f_ref=F_REF):
    """Offsets f_m = f + m f_ref (m = 0 .. n-1) of the ring's phase at its edges, shape (n, F).

    Read once a reference cycle, all of them fold onto f. Each is returned folded into the ring's
    own band, 0 to n f_ref / 2, where a one-sided PSD of the edges is defined.
    """
    offsets = np.asarray(frequency, dtype=float)[None, :] + np.arange(n)[:, None] * f_ref
    return np.minimum(offsets, n * f_ref - offsets)


def edge_psds(frequency, beta, s_ref, s_ring, n=N, f_ref=F_REF):
    """Phase PSD of each of the n output edges of a reference cycle, rad^2/Hz, shape (n, F).

    Edge j after a pulse is the free ring's phase x there, less the correction that the ring's phase
    at the pulses and the reference drive through H:

        y_j[k] = x[k N + j] - H x[k N] + H r[k]
        S_j(f) = |H|^2 N^2 S_ref(f) + sum_m |exp(2 pi i j f_m / (N f_ref)) - H(f)|^2 S_ring(f_m)

    with f_m = f + m f_ref for m = 0 .. N-1. s_ring is a function giving the one-sided PSD of x read
    at the ring's edges (rate N f_ref) at offsets up to N f_ref / 2. Edge 0 is the edge the pulse
    pulls.
    """
    frequency = np.asarray(frequency, dtype=float)
    _finite("beta", beta)
    if not 0 < beta < 2:
        raise MeasurementError(f"beta {beta} gives no stable lock")
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise MeasurementError(f"{n!r} edges a reference cycle")
    if frequency.ndim != 1 or frequency.size < 1 or not np.all(np.isfinite(frequency)):
        raise MeasurementError("the offsets must be a row of finite frequencies")
    if np.any(frequency <= 0) or np.any(frequency > f_ref / 2 * (1 + 1e-9)):
        raise MeasurementError(f"offsets from {frequency.min():.3g} to {frequency.max():.3g} Hz, "
                               f"not inside 0 to {f_ref / 2:.3g} Hz")
    reference = np.broadcast_to(np.asarray(s_ref, dtype=float), frequency.shape)
    offsets = ring_offsets(frequency, n, f_ref)
    ring = np.asarray(s_ring(offsets), dtype=float)
    if ring.shape != offsets.shape:
        raise MeasurementError(f"the ring PSD has shape {ring.shape} for offsets of shape {offsets.shape}")
    for name, values in (("reference", reference), ("ring", ring)):
        if not np.all(np.isfinite(values)) or np.any(values < 0):
            raise MeasurementError(f"the {name} PSD must be finite and positive")

    h = transfer(beta, frequency, f_ref)
    unfolded = frequency[None, :] + np.arange(n)[:, None] * f_ref
    edges = np.arange(n)[:, None, None]
    ring_part = (np.abs(np.exp(2j * np.pi * edges * unfolded / (n * f_ref)) - h) ** 2 * ring).sum(axis=1)
    return np.abs(h) ** 2 * n ** 2 * reference + ring_part


def output_psd(frequency, beta, s_ref, s_ring, n=N, f_ref=F_REF):
    """S_out = (1/N) sum_j S_j, the phase PSD averaged over the N edges of a cycle (edge_psds)."""
    return edge_psds(frequency, beta, s_ref, s_ring, n, f_ref).mean(axis=0)


def jitter_rms(frequency, s_phase, f_carrier, band=JITTER_BAND):
    """RMS jitter in s from a one-sided phase PSD, integrated over band by the trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    s_phase = np.asarray(s_phase, dtype=float)
    if frequency.shape != s_phase.shape or frequency.size < 2:
        raise MeasurementError("the phase noise needs two points or more, each with a frequency")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(s_phase)) or np.any(s_phase < 0):
        raise MeasurementError("frequencies must rise and the PSD must be finite and positive")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise MeasurementError(f"the PSD covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                               f"not {band[0]:.3g} to {band[1]:.3g} Hz")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    power = np.trapezoid(s_phase[inside], frequency[inside])
    return math.sqrt(power) / (2 * math.pi * f_carrier)


def worst_edge(frequency, psds, f_carrier, band=JITTER_BAND):
    """(edge, RMS jitter in s) of the edge with the most jitter, psds one row an edge."""
    psds = np.asarray(psds, dtype=float)
    if psds.ndim != 2 or psds.shape[0] < 1:
        raise MeasurementError(f"edge PSDs of shape {psds.shape}, need one row an edge")
    jitters = [jitter_rms(frequency, row, f_carrier, band) for row in psds]
    edge = int(np.argmax(jitters))
    return edge, jitters[edge]


# fixed-code runs

@dataclass
class Trace:
    errors: list = field(default_factory=list)
    bits: list = field(default_factory=list)


def run_fixed(params, band, fine, cycles, error=0.0, dly=16, inj_en=True, n=N, falling=False):
    """The plant at a held code, no logic: e before every pulse and the latch bits."""
    plant = Plant(params, error, falling=falling)
    trace = Trace()
    for _ in range(cycles):
        step = plant.cycle(band, fine, inj_en, dly, n)
        trace.errors.append(step.error)
        trace.bits.append(step.bits)
    return trace


def output_phase(errors, beta, eps, n=N, f_ref=F_REF, points=N):
    """Output edge error across each reference cycle: the jump of the pulse, then the drift.

    Edge j of cycle k sits at e_after[k] + j eps Tref / N, so a steady state gives a sawtooth of
    eps Tref peak to peak.
    """
    t_ref = 1 / f_ref
    result = []
    for error in errors:
        after = error - beta * error
        result += [after + j * eps * t_ref / points for j in range(points)]
    return np.array(result)
