# ==============================================================================
# __init__.py : firmware arithmetic of the kurtau benchmark
# ==============================================================================
"""Lambda, gamma and the new bank codes, as firmware forms them from the two counts."""

import math
import numbers
import warnings

CODE_MAX = 127
CODE_MIN = 1


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be finite and positive, not {value!r}")
    return float(value)


def lam(mim, mim_nom, mos, mos_nom):
    """Benchmark value lambda = (mim_nom / mim) (mos / mos_nom)."""
    mim, mim_nom = _positive("mim", mim), _positive("mim_nom", mim_nom)
    mos, mos_nom = _positive("mos", mos), _positive("mos_nom", mos_nom)
    return (mim_nom / mim) * (mos / mos_nom)


def round_half_up(value):
    """Round to the nearest integer, halves away from zero for positive values.

    Python's round() rounds halves to even, which firmware must not copy.
    """
    return math.floor(value + 0.5)


def gamma(mos, mos_nom):
    """Resistor benchmark gamma = mos / mos_nom, R_test / R_nom from the MOS count alone."""
    return _positive("mos", mos) / _positive("mos_nom", mos_nom)


def _scaled(name, factor, n):
    factor = _positive(name, factor)
    if isinstance(n, bool) or not isinstance(n, numbers.Integral) or not CODE_MIN <= n <= CODE_MAX:
        raise ValueError(f"n must be a whole number from {CODE_MIN} to {CODE_MAX}, not {n!r}")
    wanted = round_half_up(factor * n)
    if wanted > CODE_MAX:
        warnings.warn(f"code {wanted} is beyond the bank, so it saturates at {CODE_MAX}", RuntimeWarning, stacklevel=3)
        return CODE_MAX
    if wanted < CODE_MIN:
        warnings.warn(f"code {wanted} is below the bank, so it saturates at {CODE_MIN}", RuntimeWarning, stacklevel=3)
        return CODE_MIN
    return wanted


def code(lam, n):
    """New MIM bank code M = round(lambda n), held to the bank's range 1 to 127."""
    return _scaled("lam", lam, n)


def rcode(gamma, n):
    """New resistor bank code round(gamma n), held to the bank's range 1 to 127.

    The bank is parallel, so its resistance goes as R_unit / code, and a code
    scaled by R_test / R_nom holds the resistance at its typical value.
    """
    return _scaled("gamma", gamma, n)
