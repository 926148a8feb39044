# ==============================================================================
# tester.py : parser of the test-mode record
# ==============================================================================
"""The two counts from the 25-bit record that kurtau_seq shifts out on SDO."""

import numbers
from collections.abc import Sequence
from typing import NamedTuple

RECORD_BITS = 25
COUNT_BITS  = 10
COUNT_FULL  = (1 << COUNT_BITS) - 1


class Counts(NamedTuple):
    count_mos: int
    count_mim: int


def _bits(record):
    if isinstance(record, str):
        values = list(record)
        if any(value not in "01" for value in values):
            raise ValueError(f"record {record!r} holds characters other than 0 and 1")
        return [int(value) for value in values]

    if isinstance(record, (bytes, bytearray)) or not isinstance(record, Sequence):
        raise ValueError(f"a record is a string or a sequence of 0 and 1, not {type(record).__name__}")

    bits = []
    for position, value in enumerate(record, start=1):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value not in (0, 1):
            raise ValueError(f"record bit {position} is {value!r}, not 0 or 1")
        bits.append(int(value))
    return bits


def _field(bits):
    value = 0
    for bit in bits:
        value = (value << 1) | bit
    return value


def parse(record):
    """Counts of a good record, given in shift order, start bit first.

    Raises ValueError for a record that is truncated, too long or garbled,
    that fails its start bit or even parity, whose status is not VALID alone,
    or whose count is 0 or full scale.
    """
    bits = _bits(record)

    # Framing
    if len(bits) < RECORD_BITS:
        raise ValueError(f"record truncated: {len(bits)} bits of {RECORD_BITS}")
    if len(bits) > RECORD_BITS:
        raise ValueError(f"record too long: {len(bits)} bits of {RECORD_BITS}")
    if bits[0] != 1:
        raise ValueError("record start bit is 0")
    if sum(bits) % 2:
        raise ValueError("record parity error")

    # Status
    valid, error, overflow = bits[1:4]
    faults = []
    if not valid:
        faults.append("VALID low")
    if error:
        faults.append("ERROR high")
    if overflow:
        faults.append("OVERFLOW high")
    if faults:
        raise ValueError("record status " + ", ".join(faults))

    # Counts
    counts = Counts(count_mos=_field(bits[4:14]), count_mim=_field(bits[14:24]))
    for name, value in counts._asdict().items():
        if not 0 < value < COUNT_FULL:
            raise ValueError(f"{name} {value} is outside 1 to {COUNT_FULL - 1}")
    return counts
