# ==============================================================================
# bank.py : linearity figures of the MIM bank over its codes
# ==============================================================================
"""Run as python3 -m kurtau.bank after benches/bank.sp, with SIGNOFF_DIR and SIGNOFF_VDD set."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from kurtau import measure

BITS = 7
CODES = 1 << BITS
MSB_CODE = 1 << (BITS - 1)

# An off bit's plate reaches top through its switch's drain junction, so the
# off bits' capacitance is split as the switches' drain areas (ad) in the bank's
# netlist. The six lower switches hold 8.52 of the 14.32 um2, more than their
# width share, because bits 5 and 6 share drains between fingers. The split
# leaves out perimeter and overlap, and reads about 6% high against C(64) - C_rep
# on the schematic.
SWITCH_DRAIN_UM2 = (0.18125, 0.3625, 0.725, 1.45, 2.9, 2.9, 5.8)
LOWER_DRAIN_SHARE = sum(SWITCH_DRAIN_UM2[:-1]) / sum(SWITCH_DRAIN_UM2)

# A code line counts as set or cleared within 10% of its rail.
LEVEL_MARGIN = 0.1


# ------------------------------------------------------------------------------
# Superposition over the bits
# ------------------------------------------------------------------------------

def superposed(c0, bits):
    """Capacitance at every code from code 0 and the runs with one bit on.

    bits[k] is the whole bank's capacitance with bit k alone on, so each bit adds
    bits[k] - c0 to code 0.
    """
    steps = np.asarray(bits, float) - c0
    if steps.shape != (BITS,):
        raise measure.MeasureError(f"superposition needs {BITS} single-bit capacitances, not {steps.size}")
    codes = np.arange(CODES)
    on = (codes[:, None] >> np.arange(BITS)) & 1
    return c0 + on @ steps


def at_code(c0, bits, code):
    if not 0 <= code < CODES or code != int(code):
        raise measure.MeasureError(f"code {code} is outside 0 to {CODES - 1}")
    return float(superposed(c0, bits)[int(code)])


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def _transfer(capacitance):
    capacitance = np.asarray(capacitance, float)
    if capacitance.shape != (CODES,) or not np.all(np.isfinite(capacitance)):
        raise measure.MeasureError(f"a transfer needs {CODES} finite capacitances")
    return capacitance


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, float)
    return float(errors[np.argmax(np.abs(errors))])


def lsb(capacitance):
    capacitance = _transfer(capacitance)
    step = (capacitance[-1] - capacitance[0]) / (CODES - 1)
    if not step > 0:
        raise measure.MeasureError(f"the bank does not grow from code 0 to {CODES - 1}")
    return step


def dnl(capacitance):
    """DNL(M) = (C(M) - C(M-1))/LSB - 1 for codes 1 to 127."""
    capacitance = _transfer(capacitance)
    return np.diff(capacitance) / lsb(capacitance) - 1


def inl(capacitance):
    """INL(M) = (C(M) - C(0))/LSB - M, against the line through codes 0 and 127."""
    capacitance = _transfer(capacitance)
    return (capacitance - capacitance[0]) / lsb(capacitance) - np.arange(CODES)


def superposition_error(capacitance):
    """Largest |C(M) - C_super(M)|, with C_super from code 0 and the single-bit codes."""
    capacitance = _transfer(capacitance)
    singles = capacitance[1 << np.arange(BITS)]
    return float(np.max(np.abs(capacitance - superposed(capacitance[0], singles))))


def off_bits_at_msb(c0):
    """The six lower bits' off capacitance at code 64, from code 0 and their drain share."""
    return float(c0) * LOWER_DRAIN_SHARE


def figures(table):
    """Every figure of the bank testbench from its table (kurtau.bank.read)."""
    capacitance = table["c_ff"]
    return {"dnl_lsb": worst(dnl(capacitance)),
            "inl_lsb": worst(inl(capacitance)),
            "superposition_ff": superposition_error(capacitance),
            "p0_ff": float(capacitance[0]),
            "p64_ff": off_bits_at_msb(capacitance[0]),
            "c64_rep_ff": float(capacitance[MSB_CODE] - table["c_rep_ff"][MSB_CODE]),
            "lsb_ff": lsb(capacitance),
            "c64_ff": float(capacitance[MSB_CODE])}


# ------------------------------------------------------------------------------
# Testbench table
# ------------------------------------------------------------------------------

def read(path, supply):
    """The bench's table, checked to hold every code once with its code lines set.

    Each row holds the code, the bank's and the replica's capacitance in fF, and
    the voltages of the code lines b0 to b6 at the code's operating point.
    """
    columns = measure.read_wrdata(path)
    names = ["code", "c_ff", "c_rep_ff"] + [f"b{bit}" for bit in range(BITS)]
    table = {name: measure.column(columns, name) for name in names}
    if not np.array_equal(table["code"], np.arange(CODES)):
        raise measure.MeasureError(f"{path} does not hold codes 0 to {CODES - 1} once each, in order")
    for name in ("c_ff", "c_rep_ff"):
        unmeasured = np.nonzero(table[name] <= 0)[0]
        if unmeasured.size:
            raise measure.MeasureError(f"{path} has no {name} at codes {unmeasured.tolist()}")
    for bit in range(BITS):
        wanted = (np.arange(CODES) >> bit) & 1
        wrong = np.nonzero(np.abs(table[f"b{bit}"] - wanted * supply) > LEVEL_MARGIN * supply)[0]
        if wrong.size:
            raise measure.MeasureError(f"code line b{bit} is not at its level at codes {wrong.tolist()}")
    return table


def bank(folder, supply):
    return figures(read(Path(folder) / "bank.dat", supply))


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    if argv:
        print("usage: python3 -m kurtau.bank", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("post bank: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        printed = bank(folder, supply)
    except measure.MeasureError as error:
        print(f"post bank: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.9g}" if math.isfinite(value) else f"{name} = nan")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
