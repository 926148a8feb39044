# ==============================================================================
# rbank.py : linearity figures of the resistor bank over its codes
# ==============================================================================
"""Run as python3 -m kurtau.rbank after benches/rbank.sp, with SIGNOFF_DIR and SIGNOFF_VDD set."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from kurtau import bank, measure

BITS = bank.BITS
CODES = bank.CODES
MSB_CODE = bank.MSB_CODE

# The table marks a code whose operating point failed with -1, which no
# conductance in uS or share in percent can be.
UNMEASURED = -0.5


# ------------------------------------------------------------------------------
# Conductance over the codes
# ------------------------------------------------------------------------------
# The bank is parallel, so its conductance, not its resistance, is linear in
# the code, and the bank module's transfer functions serve unchanged.

def at_code(g0, bits, code):
    """Conductance at a code from code 0 and the runs with one bit on."""
    return bank.at_code(g0, bits, code)


def resistance(g0, bits, code):
    """Resistance at a code, in the reciprocal unit of the conductances."""
    conductance = at_code(g0, bits, code)
    if not conductance > 0:
        raise measure.MeasureError(f"the bank conducts nothing at code {code}")
    return 1 / conductance


def superposition_lsb(conductance):
    """Largest |G(M) - G_super(M)| in LSB, with G_super from code 0 and the single-bit codes."""
    return bank.superposition_error(conductance) / bank.lsb(conductance)


def figures(table):
    """Every figure of the resistor bank testbench from its table (kurtau.rbank.read)."""
    conductance = table["g"]
    return {"dnl_lsb": bank.worst(bank.dnl(conductance)),
            "inl_lsb": bank.worst(bank.inl(conductance)),
            "superposition_lsb": superposition_lsb(conductance),
            "g0_us": float(conductance[0]),
            "lsb_us": bank.lsb(conductance),
            "r64_ohm": 1e6 / float(conductance[MSB_CODE]),
            "share_pct": max(float(table["share0_pct"][-1]), float(table["share6_pct"][-1]))}


# ------------------------------------------------------------------------------
# Testbench table
# ------------------------------------------------------------------------------

def read(path, supply):
    """The bench's table, checked to hold every code once with its code lines set.

    Each row holds the code, the conductance in uS, the switch shares of bit 0's
    and bit 6's first legs in percent, and the code lines b0 to b6 in volts.
    """
    columns = measure.read_wrdata(path)
    names = ["code", "g", "share0_pct", "share6_pct"] + [f"b{bit}" for bit in range(BITS)]
    table = {name: measure.column(columns, name) for name in names}
    if not np.array_equal(table["code"], np.arange(CODES)):
        raise measure.MeasureError(f"{path} does not hold codes 0 to {CODES - 1} once each, in order")
    for name in ("g", "share0_pct", "share6_pct"):
        unmeasured = np.nonzero(table[name] <= UNMEASURED)[0]
        if unmeasured.size:
            raise measure.MeasureError(f"{path} has no {name} at codes {unmeasured.tolist()}")
    for bit in range(BITS):
        wanted = (np.arange(CODES) >> bit) & 1
        wrong = np.nonzero(np.abs(table[f"b{bit}"] - wanted * supply) > bank.LEVEL_MARGIN * supply)[0]
        if wrong.size:
            raise measure.MeasureError(f"code line b{bit} is not at its level at codes {wrong.tolist()}")
    return table


def rbank(folder, supply):
    return figures(read(Path(folder) / "rbank.dat", supply))


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    if argv:
        print("usage: python3 -m kurtau.rbank", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("post rbank: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    try:
        printed = rbank(folder, supply)
    except measure.MeasureError as error:
        print(f"post rbank: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.9g}" if math.isfinite(value) else f"{name} = nan")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
