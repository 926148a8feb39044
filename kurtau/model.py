# ==============================================================================
# model.py : behavioural model of the kurtau oscillator and counter
# ==============================================================================
"""Ring oscillation, comparator delay, count quantization and count jitter.

The ring is int1 -> int2 -> inverter -> int1. Each stage is an OTA with an
admittance Yi into its virtual ground and Yf back from its output, so that

    H = -Yi / (Yf + G + (Yt + G + Yin) / A)

where Yt is every admittance at the virtual ground with the other ports at ac
ground, Yin the OTA's own input admittance, A its open-loop gain on its real
load and G the limiter's large-signal conductance (the integrators only). The
oscillation is the root of L(jw, G) = H1 H2 H3 = 1 in w and G together: its
magnitude sets the frequency and G balances the phase, which the ring never
balances by itself.
"""

import math
import warnings
from dataclasses import dataclass

import numpy as np

import kurtau

CLOCK_HZ = 32e6
COUNTED_CYCLES = 8
CODES = range(48, 128)


class ModelError(ValueError):
    """A parameter is missing or out of range, or the ring has no oscillation."""


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite ({value!r})")
    return float(value)


# ------------------------------------------------------------------------------
# Amplifier
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Ota:
    """A(s) = a0 (1 - s/wz) / ((1 + s/wp1)(1 + s/wp2)), angular frequencies in rad/s.

    wz is negative for a zero in the left half-plane. A very large |wz| means no zero.
    """
    a0: float
    wp1: float
    wp2: float
    wz: float

    def __post_init__(self):
        for name in ("a0", "wp1", "wp2", "wz"):
            _finite(name, getattr(self, name))
        if self.a0 <= 0 or self.wp1 <= 0 or self.wp2 <= 0 or self.wz == 0:
            raise ModelError(f"an OTA needs a positive gain and poles and a zero that is not 0: {self}")

    def gain(self, w):
        s = 1j * np.asarray(w, float)
        return self.a0 * (1 - s / self.wz) / ((1 + s / self.wp1) * (1 + s / self.wp2))

    @property
    def gbw_hz(self):
        """|A| x f at 1 MHz, the gain-bandwidth product where the ring's loops cross over."""
        return float(abs(self.gain(2 * math.pi * 1e6)) * 1e6)


IDEAL_OTA = Ota(a0=1e12, wp1=1.0, wp2=1e30, wz=-1e30)


# ln a0, ln wp1, ln wp2 and 1/wz are held to a gain of 1 to 1e9, poles from
# 100 Hz to 100 GHz and zeros beyond 1 MHz.
BOUNDS = (np.array([0.0, math.log(2 * math.pi * 1e2), math.log(2 * math.pi * 1e2), -1 / (2 * math.pi * 1e6)]),
          np.array([math.log(1e9), math.log(2 * math.pi * 1e11), math.log(2 * math.pi * 1e11), 1 / (2 * math.pi * 1e6)]))


def fit_ota(frequency, gain, steps=200):
    """Two poles and a zero fitted to a measured open-loop gain, in log(A), by Levenberg-Marquardt.

    The unknowns are ln a0, ln wp1, ln wp2 and 1/wz, so that each decade counts alike and a
    zero may fall in either half-plane or vanish.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.size < 6 or frequency.shape != gain.shape or np.any(np.diff(frequency) <= 0):
        raise ModelError("an OTA fit needs six or more rising frequencies, each with a gain")
    if not (np.all(np.isfinite(gain)) and np.all(np.abs(gain) > 0)):
        raise ModelError("an OTA's gain is zero or not finite")
    w = 2 * math.pi * frequency
    if abs(gain[-1]) >= abs(gain[0]):
        raise ModelError("an OTA's gain does not fall with frequency")

    def shape(theta):
        a0, wp1, wp2 = np.exp(theta[:3])
        s = 1j * w
        return a0 * (1 - s * theta[3]) / ((1 + s / wp1) * (1 + s / wp2))

    def residual(theta):
        error = np.log(shape(theta) / gain)
        return np.concatenate([error.real, error.imag])

    # Start from a single pole through the lowest point and a second pole far above GBW.
    gbw = abs(gain[0]) * w[0]
    phase = -np.angle(gain[0])
    wp1 = w[0] / max(math.tan(min(max(phase, 0.05), 1.5)), 1e-3)
    a0 = abs(gain[0]) * abs(1 + 1j * w[0] / wp1)
    theta = np.clip([math.log(a0), math.log(wp1), math.log(max(10 * gbw, 10 * w[-1])), 0.0], BOUNDS[0], BOUNDS[1])
    scale = np.array([1.0, 1.0, 1.0, 1 / w[-1]])
    damping = 1e-3
    cost = float(np.sum(residual(theta) ** 2))
    for _ in range(steps):
        r = residual(theta)
        jacobian = np.empty((r.size, 4))
        for k in range(4):
            step = np.zeros(4)
            step[k] = 1e-6 * scale[k]
            jacobian[:, k] = (residual(theta + step) - residual(theta - step)) / 2e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        for _ in range(20):
            try:
                delta = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            except np.linalg.LinAlgError:
                raise ModelError("the OTA fit is singular") from None
            trial = np.clip(theta + delta * scale, BOUNDS[0], BOUNDS[1])
            trial_cost = float(np.sum(residual(trial) ** 2))
            if trial_cost < cost:
                theta, cost, damping, improved = trial, trial_cost, max(damping / 3, 1e-9), True
                break
            damping *= 4
        if not improved or np.max(np.abs(delta)) < 1e-10:
            break
    if not math.isfinite(cost):
        raise ModelError("the OTA fit did not converge")
    a0, wp1, wp2 = np.exp(theta[:3])
    wp1, wp2 = sorted((float(wp1), float(wp2)))
    wz = 1 / theta[3] if theta[3] != 0 else 1e30
    return Ota(a0=float(a0), wp1=wp1, wp2=wp2, wz=float(wz))


def fit_error(ota, frequency, gain):
    """Largest relative error of 1/A between the fit and the measurement, where 1/A enters the ring."""
    fitted = ota.gain(2 * math.pi * np.asarray(frequency, float))
    gain = np.asarray(gain, complex)
    return float(np.max(np.abs(gain / fitted - 1)))


# ------------------------------------------------------------------------------
# Admittances of the drawn core
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Admittance:
    """A measured admittance Y(f), interpolated linearly between its frequencies."""
    frequency: tuple
    value: tuple

    def __post_init__(self):
        frequency = np.asarray(self.frequency, float)
        value = np.asarray(self.value, complex)
        if frequency.size < 2 or frequency.shape != value.shape or np.any(np.diff(frequency) <= 0):
            raise ModelError("an admittance needs two or more rising frequencies, each with a value")
        if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(value))):
            raise ModelError("an admittance holds a value that is not finite")

    @classmethod
    def of(cls, frequency, value):
        return cls(tuple(float(f) for f in frequency), tuple(complex(v) for v in value))

    @classmethod
    def capacitor(cls, farad, frequency=(1e3, 1e9)):
        return cls.of(frequency, [2j * math.pi * f * farad for f in frequency])

    @classmethod
    def resistor(cls, ohm, frequency=(1e3, 1e9)):
        return cls.of(frequency, [1 / ohm] * len(frequency))

    def __call__(self, w):
        f = w / (2 * math.pi)
        if not self.frequency[0] * (1 - 1e-9) <= f <= self.frequency[-1] * (1 + 1e-9):
            raise ModelError(f"{f:.4g} Hz is outside the measured {self.frequency[0]:.4g} to {self.frequency[-1]:.4g} Hz")
        value = np.asarray(self.value)
        return complex(np.interp(f, self.frequency, value.real) + 1j * np.interp(f, self.frequency, value.imag))


def add(*admittances):
    grid = sorted(set().union(*(a.frequency for a in admittances)))
    low, high = max(a.frequency[0] for a in admittances), min(a.frequency[-1] for a in admittances)
    grid = [f for f in grid if low <= f <= high]
    return Admittance.of(grid, [sum(a(2 * math.pi * f) for a in admittances) for f in grid])


@dataclass(frozen=True)
class Stage:
    """One OTA stage of the ring: input, feedback and total admittance at its virtual ground."""
    y_in: Admittance
    y_feedback: Admittance
    y_total: Admittance
    ota: Ota
    limited: bool

    def gain(self, w, conductance):
        g = conductance if self.limited else 0.0
        yi, yf, yt = self.y_in(w), self.y_feedback(w) + g, self.y_total(w) + g
        return -yi / (yf + yt / complex(self.ota.gain(w)))


@dataclass(frozen=True)
class Ring:
    stages: tuple

    def loop_gain(self, w, conductance):
        product = 1 + 0j
        for stage in self.stages:
            product *= stage.gain(w, conductance)
        return product


def ideal_ring(r, c, c3=0.0, c4=0.0, ota=IDEAL_OTA):
    """Ring of ideal parts: integrators of R and C, an inverter of R || C3 into R || C4."""
    integrator = Stage(Admittance.resistor(r), Admittance.capacitor(c),
                       add(Admittance.resistor(r), Admittance.capacitor(c)), ota, True)
    y3 = add(Admittance.resistor(r), Admittance.capacitor(c3)) if c3 else Admittance.resistor(r)
    y4 = add(Admittance.resistor(r), Admittance.capacitor(c4)) if c4 else Admittance.resistor(r)
    inverter = Stage(y3, y4, add(y3, y4), ota, False)
    return Ring((integrator, integrator, inverter))


# ------------------------------------------------------------------------------
# Oscillation
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Oscillation:
    w: float
    conductance: float

    @property
    def frequency(self):
        return self.w / (2 * math.pi)

    @property
    def period(self):
        return 2 * math.pi / self.w


def oscillation(ring, w_start, g_scale, tolerance=1e-12, steps=60):
    """Root of L(jw, G) = 1 by Newton's method on (w, G), from w_start and G = 0.

    g_scale is a conductance of the order of w C, which makes the two unknowns alike in size.
    """
    x = np.array([1.0, 0.0])

    def residual(x):
        value = ring.loop_gain(x[0] * w_start, x[1] * g_scale) - 1
        return np.array([value.real, value.imag])

    for _ in range(steps):
        r = residual(x)
        if np.max(np.abs(r)) < tolerance:
            return Oscillation(w=float(x[0] * w_start), conductance=float(x[1] * g_scale))
        jacobian = np.empty((2, 2))
        for k, h in enumerate((1e-7, 1e-7)):
            step = np.zeros(2)
            step[k] = h
            jacobian[:, k] = (residual(x + step) - residual(x - step)) / (2 * h)
        try:
            delta = np.linalg.solve(jacobian, -r)
        except np.linalg.LinAlgError:
            raise ModelError("the loop gain's Jacobian is singular, so the ring has no isolated oscillation") from None
        x = x + np.clip(delta, -0.2, 0.2)
        if x[0] <= 0:
            raise ModelError("the oscillation search left positive frequencies")
    raise ModelError(f"no oscillation within {steps} steps (residual {np.max(np.abs(residual(x))):.3g})")


# ------------------------------------------------------------------------------
# Comparator and counter
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparator:
    """Delay from the inputs' zero crossing to the sampled edge, t0 + k / slope."""
    t0: float
    k: float

    @classmethod
    def from_two(cls, slope_a, delay_a, slope_b, delay_b):
        slope_a, slope_b = _finite("slope", slope_a), _finite("slope", slope_b)
        if slope_a <= 0 or slope_b <= 0 or slope_a == slope_b:
            raise ModelError("the comparator's delay needs two different positive slopes")
        k = (delay_a - delay_b) / (1 / slope_a - 1 / slope_b)
        return cls(t0=float(delay_a - k / slope_a), k=float(k))

    def delay(self, slope):
        if slope <= 0:
            raise ModelError("a crossing needs a positive slope")
        return self.t0 + self.k / slope


def clock_edges_after(time, phase, clock_hz=CLOCK_HZ):
    """Index of the first clock rising edge (at phase + n / clock_hz) after time."""
    return math.floor((time - phase) * clock_hz) + 1


def count(start, period, phase, cycles=COUNTED_CYCLES, clock_hz=CLOCK_HZ, jitter=(0.0, 0.0)):
    """Clock cycles between the sampled comparator edges that frame cycles periods."""
    end = start + cycles * period + jitter[1]
    return clock_edges_after(end, phase, clock_hz) - clock_edges_after(start + jitter[0], phase, clock_hz)


def count_jitter(density, amplitude, period, cycles=COUNTED_CYCLES):
    """Estimate of the rms time error that a count window of cycles periods gathers.

    Noise of density S (V^2/Hz, referred to an integrator's output near the oscillation)
    moves the phase of an oscillation of amplitude A as a random walk, so the error grows as
    sqrt(t S / (2 A^2)) over a time t. ngspice devices are silent in a transient, so this
    stands in for the jitter that the transistor runs cannot show.
    """
    if density < 0 or amplitude <= 0 or period <= 0:
        raise ModelError("count jitter needs a density of 0 or more, and a positive amplitude and period")
    return math.sqrt(cycles * period * density / (2 * amplitude ** 2))


# ------------------------------------------------------------------------------
# Firmware figures
# ------------------------------------------------------------------------------

def tracking_error_pct(count_mos, count_mim, target, c_mos_ratio, c_rep_ratio, nominals):
    """Bank at code(lambda, target) against target typical units x Cmos/Cmos_nom, in percent."""
    lam = kurtau.lam(count_mim, nominals["mim"], count_mos, nominals["mos"])
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        code = kurtau.code(lam, target)
    return 100 * (code / target * c_rep_ratio / c_mos_ratio - 1)


def gamma_terms(cycles_mos, count_mos, mos_nom, c_mos_ratio, r_ratio, target=64):
    """Gamma's error against the ring resistance, and what it is made of, in percent.

    The MOS count goes as R C_mos (1 + alpha), so

        gamma / (R/R_nom) = (C_mos/C_mos_nom) ((1 + alpha)/(1 + alpha_nom)) (count/cycles)

    with the last factor the count's quantization. The resistor bank at
    rcode(gamma, target) then stands at (R/R_nom) target / code of its typical
    value, less its switch's change.
    """
    for name, value in (("cycles_mos", cycles_mos), ("count_mos", count_mos), ("mos_nom", mos_nom),
                        ("c_mos_ratio", c_mos_ratio), ("r_ratio", r_ratio)):
        _finite(name, value)
        if value <= 0:
            raise ModelError(f"{name} must be positive, not {value}")
    gamma = count_mos / mos_nom
    total = gamma / r_ratio
    quantization = count_mos / cycles_mos
    alpha = total / (c_mos_ratio * quantization)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", RuntimeWarning)
        code = kurtau.rcode(gamma, target)
    rounding = target * gamma / code
    return {"gamma_err_pct": 100 * (total - 1), "gamma_ref_pct": 100 * (c_mos_ratio - 1),
            "gamma_alpha_pct": 100 * (alpha - 1), "gamma_count_pct": 100 * (quantization - 1),
            "rcode_round_pct": 100 * (rounding - 1), "rbank_expected_pct": 100 * (rounding / total - 1)}


def worst(values):
    """The value of largest magnitude; the first of equal magnitudes."""
    values = list(values)
    if not values:
        raise ModelError("no values to pick the worst from")
    return max(values, key=abs)

