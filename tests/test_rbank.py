# ==============================================================================
# test_rbank.py : resistor bank figures on banks with known errors
# ==============================================================================
import numpy as np
import pytest

from kurtau import measure, rbank

VDD = 1.8
LEG_US = 48.5
CODES = np.arange(128)
IDEAL = [1, 2, 4, 8, 16, 32, 64]


def binary(weights, g0=0.0002, leg=LEG_US):
    """Conductance at every code of a bank whose bit k holds weights[k] legs."""
    on = (CODES[:, None] >> np.arange(7)) & 1
    return g0 + leg * (on @ np.asarray(weights, float))


def table_lines(conductance, shares=(0.16, 0.15), levels=None):
    """A bench table as ngspice's wrdata writes it."""
    levels = VDD * ((CODES[:, None] >> np.arange(7)) & 1) if levels is None else levels
    names = ["code", "g", "share0_pct", "share6_pct"] + [f"b{bit}" for bit in range(7)]
    lines = [" ".join(f"{name:<16}" for name in names)]
    for code in CODES:
        row = [float(code), conductance[code], *shares] + list(levels[code])
        lines.append(" " + " ".join(f"{value: .9e}" for value in row))
    return lines


def write_table(folder, lines):
    path = folder / "rbank.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_bank(tmp_path):
    figures = rbank.figures(rbank.read(write_table(tmp_path, table_lines(binary(IDEAL))), VDD))
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["superposition_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["lsb_us"] == pytest.approx(LEG_US)
    assert figures["r64_ohm"] == pytest.approx(1e6 / (64 * LEG_US + 0.0002))
    assert figures["g0_us"] == pytest.approx(0.0002)


def test_bit_3_with_a_narrow_switch_is_light():
    # bit 3's legs 1% weak: step 7 -> 8 is 7.92 - 7 legs, with an LSB of 126.92/127 legs
    weights = list(IDEAL)
    weights[3] = 8 * 0.99
    conductance = binary(weights)
    dnl = np.diff(conductance) / (conductance[-1] - conductance[0]) * 127 - 1
    assert dnl[7] == pytest.approx(0.92 * 127 / 126.92 - 1)
    assert rbank.figures({"g": conductance, "share0_pct": [0.1], "share6_pct": [0.1]})["dnl_lsb"] == \
        pytest.approx(1.08 * 127 / 126.92 - 1)


def test_resistance_at_a_code_is_the_reciprocal_of_the_superposed_conductance():
    singles = [0.0002 + LEG_US * 2 ** bit for bit in range(7)]
    assert rbank.resistance(0.0002, singles, 53) == pytest.approx(1 / (0.0002 + 53 * LEG_US))
    assert rbank.resistance(0.0002, singles, 106) == pytest.approx(0.5 * rbank.resistance(0.0002, singles, 53), rel=1e-6)


def test_superposition_error_of_coupled_bits():
    # bits 5 and 6 together draw one leg more than apart
    conductance = binary(IDEAL)
    conductance[96:] += LEG_US
    assert rbank.superposition_lsb(conductance) == pytest.approx(127 / 128, rel=1e-6)


# ------------------------------------------------------------------------------
# Worst of two shares, both orders
# ------------------------------------------------------------------------------

def test_share_takes_the_larger_of_the_two_legs(tmp_path):
    for shares, larger in (((0.26, 0.21), 0.26), ((0.21, 0.26), 0.26)):
        table = rbank.read(write_table(tmp_path, table_lines(binary(IDEAL), shares)), VDD)
        assert rbank.figures(table)["share_pct"] == pytest.approx(larger)


# ------------------------------------------------------------------------------
# Missing and garbled tables
# ------------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        rbank.read(tmp_path / "rbank.dat", VDD)


def test_failed_operating_point_fails(tmp_path):
    conductance = binary(IDEAL)
    conductance[77] = -1
    with pytest.raises(measure.MeasureError, match="77"):
        rbank.read(write_table(tmp_path, table_lines(conductance)), VDD)


def test_code_line_not_set_fails(tmp_path):
    levels = VDD * ((CODES[:, None] >> np.arange(7)) & 1)
    levels[40, 3] = 0.5 * VDD
    with pytest.raises(measure.MeasureError, match="b3"):
        rbank.read(write_table(tmp_path, table_lines(binary(IDEAL), levels=levels)), VDD)


def test_codes_out_of_order_fail(tmp_path):
    lines = table_lines(binary(IDEAL))
    lines[5], lines[6] = lines[6], lines[5]
    with pytest.raises(measure.MeasureError):
        rbank.read(write_table(tmp_path, lines), VDD)


def test_truncated_table_fails(tmp_path):
    lines = table_lines(binary(IDEAL))[:-3]
    with pytest.raises(measure.MeasureError):
        rbank.read(write_table(tmp_path, lines), VDD)


def test_garbled_line_fails(tmp_path):
    lines = table_lines(binary(IDEAL))
    lines[30] = lines[30].replace("e", "x", 1)
    with pytest.raises(measure.MeasureError):
        rbank.read(write_table(tmp_path, lines), VDD)
