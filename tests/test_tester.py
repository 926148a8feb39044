# ==============================================================================
# test_tester.py : parser of the test-mode record
# ==============================================================================
import pytest

from kurtau.tester import Counts, parse

# Written out by hand, field by field: start, VALID ERROR OVERFLOW, count_mos,
# count_mim, parity
TYPICAL  = "1" "100" "1000000101" "1000001101" "1"
LOW_HIGH = "1" "100" "0000000011" "1111111100" "0"
HIGH_LOW = "1" "100" "1111111100" "0000000011" "0"


def compose(mos, mim, valid=1, error=0, overflow=0, start=1):
    bits = f"{start}{valid}{error}{overflow}{mos:010b}{mim:010b}"
    return bits + str(bits.count("1") % 2)


def flip(record, position):
    index = position - 1
    return record[:index] + "10"[int(record[index])] + record[index + 1:]


# Good records

def test_typical_record():
    assert parse(TYPICAL) == Counts(count_mos=517, count_mim=525)


def test_unequal_counts_in_both_orders():
    assert parse(LOW_HIGH) == (3, 1020)
    assert parse(HIGH_LOW) == (1020, 3)


def test_fields_by_name():
    counts = parse(LOW_HIGH)
    assert counts.count_mos == 3
    assert counts.count_mim == 1020


def test_sequences_of_ints():
    assert parse([int(bit) for bit in TYPICAL]) == (517, 525)
    assert parse(tuple(int(bit) for bit in HIGH_LOW)) == (1020, 3)


def test_composed_records_round_trip():
    for mos, mim in [(1, 1022), (1022, 1), (512, 511), (300, 700)]:
        assert parse(compose(mos, mim)) == (mos, mim)


# Framing

@pytest.mark.parametrize("record", [TYPICAL[:24], TYPICAL[:17], TYPICAL[:1], ""])
def test_truncated(record):
    with pytest.raises(ValueError, match="truncated"):
        parse(record)


@pytest.mark.parametrize("record", [TYPICAL + "0", TYPICAL + "00", "0" + TYPICAL])
def test_too_long(record):
    with pytest.raises(ValueError, match="too long"):
        parse(record)


def test_start_bit_0():
    with pytest.raises(ValueError, match="start bit"):
        parse(compose(517, 525, start=0))


@pytest.mark.parametrize("position", [2, 3, 5, 14, 15, 20, 24, 25])
def test_parity_error(position):
    with pytest.raises(ValueError, match="parity"):
        parse(flip(TYPICAL, position))


# Garbled input

@pytest.mark.parametrize("record", [
    TYPICAL[:9] + "x" + TYPICAL[10:],
    TYPICAL[:9] + "2" + TYPICAL[10:],
    TYPICAL[:12] + " " + TYPICAL[13:],
    " " + TYPICAL,
    TYPICAL.replace("1", "I"),
])
def test_other_characters(record):
    with pytest.raises(ValueError, match="other than 0 and 1"):
        parse(record)


@pytest.mark.parametrize("bad", [2, -1, True, 1.0, "1", None])
def test_other_values_in_a_sequence(bad):
    record = [int(bit) for bit in TYPICAL]
    record[6] = bad
    with pytest.raises(ValueError, match="bit 7"):
        parse(record)


@pytest.mark.parametrize("record", [None, 0x1902C1B, TYPICAL.encode(), bytes(int(bit) for bit in TYPICAL),
                                    {int(bit) for bit in TYPICAL}])
def test_wrong_type(record):
    with pytest.raises(ValueError, match="not"):
        parse(record)


# Status

@pytest.mark.parametrize("status, reason", [
    ({"valid": 0}, "VALID low"),
    ({"error": 1}, "ERROR high"),
    ({"overflow": 1}, "OVERFLOW high"),
    ({"valid": 0, "error": 1}, "VALID low, ERROR high"),
])
def test_status(status, reason):
    with pytest.raises(ValueError, match=reason):
        parse(compose(517, 525, **status))


# Counts

@pytest.mark.parametrize("mos, mim, reason", [
    (0, 525, "count_mos 0"),
    (1023, 525, "count_mos 1023"),
    (517, 0, "count_mim 0"),
    (517, 1023, "count_mim 1023"),
])
def test_count_out_of_range(mos, mim, reason):
    with pytest.raises(ValueError, match=reason):
        parse(compose(mos, mim))
