# ==============================================================================
# test_bank.py : bank linearity figures on banks with known errors
# ==============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kurtau import bank, measure

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.8
UNIT_FF = 53.0
OFF_FF = 32.0
CODES = np.arange(128)


def binary(weights, c0=OFF_FF, unit=UNIT_FF):
    """Capacitance at every code of a bank whose bit k adds weights[k] units."""
    on = (CODES[:, None] >> np.arange(7)) & 1
    return c0 + unit * (on @ np.asarray(weights, float))


IDEAL = [1, 2, 4, 8, 16, 32, 64]


def heavy(bit, share=0.02):
    weights = list(IDEAL)
    weights[bit] *= 1 + share
    return weights


def table_lines(capacitance, replica=3395.0, levels=None):
    """A bench table as ngspice's wrdata writes it."""
    levels = VDD * ((CODES[:, None] >> np.arange(7)) & 1) if levels is None else levels
    names = ["code", "c_ff", "c_rep_ff"] + [f"b{bit}" for bit in range(7)]
    lines = [" ".join(f"{name:<16}" for name in names)]
    for code in CODES:
        row = [float(code), capacitance[code], replica] + list(levels[code])
        lines.append(" " + " ".join(f"{value: .9e}" for value in row))
    return lines


def write_table(folder, lines):
    path = Path(folder) / "bank.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_bank_is_linear():
    capacitance = binary(IDEAL)
    assert bank.lsb(capacitance) == pytest.approx(UNIT_FF)
    assert np.allclose(bank.dnl(capacitance), 0, atol=1e-12)
    assert np.allclose(bank.inl(capacitance), 0, atol=1e-12)
    assert bank.superposition_error(capacitance) == pytest.approx(0, abs=1e-9)


def test_heavy_bit_3_at_the_code_where_it_turns_on():
    capacitance = binary(heavy(3))
    # 7 -> 8 steps 8.16 - 7 = 1.16 units, and the LSB is 127.16/127 units
    lsb = UNIT_FF * 127.16 / 127
    assert bank.lsb(capacitance) == pytest.approx(lsb)
    assert bank.dnl(capacitance)[8 - 1] == pytest.approx(1.16 * 127 / 127.16 - 1)
    assert bank.dnl(capacitance)[8 - 1] == pytest.approx(0.15855, abs=1e-5)
    # 15 -> 16 gives the heavy bit back, and is the worst step
    assert bank.worst(bank.dnl(capacitance)) == pytest.approx(0.84 * 127 / 127.16 - 1)
    assert bank.inl(capacitance)[8] == pytest.approx(8.16 * 127 / 127.16 - 8)


def test_heavy_msb_gives_a_positive_dnl_and_a_light_msb_a_negative_one():
    assert bank.worst(bank.dnl(binary(heavy(6)))) == pytest.approx(2.28 * 127 / 128.28 - 1)
    assert bank.worst(bank.dnl(binary(heavy(6)))) == pytest.approx(1.25725, abs=1e-5)
    assert bank.worst(bank.dnl(binary(heavy(6, -0.02)))) == pytest.approx(-0.28 * 127 / 125.72 - 1)
    assert bank.worst(bank.inl(binary(heavy(6)))) == pytest.approx(63 * 127 / 128.28 - 63)


def test_lsb_follows_the_unit_and_not_the_offset():
    assert bank.lsb(binary(IDEAL, c0=10.0, unit=2 * UNIT_FF)) == pytest.approx(2 * UNIT_FF)


# ------------------------------------------------------------------------------
# Worst of signed errors, both orders
# ------------------------------------------------------------------------------

def steps_bank(errors):
    """A bank whose step into code M is 1 + errors[M] units, with the errors summing to zero."""
    steps = np.ones(127)
    for code, error in errors.items():
        steps[code - 1] += error
    return OFF_FF + UNIT_FF * np.concatenate(([0.0], np.cumsum(steps)))


def test_worst_dnl_in_both_orders():
    assert bank.worst(bank.dnl(steps_bank({10: 0.2, 51: 0.1, 100: -0.3}))) == pytest.approx(-0.3)
    assert bank.worst(bank.dnl(steps_bank({10: 0.3, 51: -0.1, 100: -0.2}))) == pytest.approx(0.3)


def test_worst_inl_in_both_orders():
    capacitance = binary(IDEAL)
    capacitance[30] += 0.2 * UNIT_FF
    capacitance[90] -= 0.35 * UNIT_FF
    assert bank.worst(bank.inl(capacitance)) == pytest.approx(-0.35)
    capacitance = binary(IDEAL)
    capacitance[30] += 0.35 * UNIT_FF
    capacitance[90] -= 0.2 * UNIT_FF
    assert bank.worst(bank.inl(capacitance)) == pytest.approx(0.35)


def test_worst_keeps_the_sign():
    assert bank.worst([0.1, -0.4, 0.3]) == -0.4
    assert bank.worst([-0.1, 0.4, -0.3]) == 0.4


# ------------------------------------------------------------------------------
# Superposition
# ------------------------------------------------------------------------------

def test_superposed_and_at_code():
    bits = [OFF_FF + UNIT_FF * weight for weight in IDEAL]
    assert np.allclose(bank.superposed(OFF_FF, bits), OFF_FF + UNIT_FF * CODES)
    assert bank.at_code(OFF_FF, bits, 100) == pytest.approx(OFF_FF + 100 * UNIT_FF)
    assert bank.at_code(OFF_FF, bits, 0) == pytest.approx(OFF_FF)


def test_superposed_keeps_the_off_bits():
    # Each bit alone reads its units plus the other six bits' 5 fF off share
    bits = [OFF_FF - 5 + UNIT_FF * weight for weight in IDEAL]
    assert bank.at_code(OFF_FF, bits, 127) == pytest.approx(OFF_FF + 127 * UNIT_FF - 7 * 5)
    assert bank.at_code(OFF_FF, bits, 3) == pytest.approx(OFF_FF + 3 * UNIT_FF - 2 * 5)


def test_superposed_refuses_a_wrong_bit_count_or_code():
    with pytest.raises(measure.MeasureError):
        bank.superposed(OFF_FF, [1.0] * 6)
    with pytest.raises(measure.MeasureError):
        bank.at_code(OFF_FF, [1.0] * 7, 128)
    with pytest.raises(measure.MeasureError):
        bank.at_code(OFF_FF, [1.0] * 7, -1)


@pytest.mark.parametrize("coupling", [10.0, -10.0])
def test_coupled_msb_plates_show_in_the_superposition_error(coupling):
    capacitance = binary(IDEAL)
    capacitance[96:] += coupling
    assert bank.superposition_error(capacitance) == pytest.approx(10.0)


# ------------------------------------------------------------------------------
# Off bits and the figures
# ------------------------------------------------------------------------------

def test_drain_areas_are_those_of_the_netlist():
    netlist = (ROOT / "spice" / "kurtau_bank.spice").read_text()
    drains = {int(bit): float(area) for bit, area in re.findall(r"(?m)^xs(\d)\s.*\bad=([0-9.]+)", netlist)}
    assert [drains[bit] for bit in range(7)] == pytest.approx(list(bank.SWITCH_DRAIN_UM2))
    assert bank.LOWER_DRAIN_SHARE == pytest.approx(8.51875 / 14.31875)


def test_figures_of_a_table(tmp_path):
    capacitance = binary(heavy(6))
    figures = bank.bank(write_table(tmp_path, table_lines(capacitance, replica=3380.0)).parent, VDD)
    assert figures["p0_ff"] == pytest.approx(OFF_FF)
    assert figures["p64_ff"] == pytest.approx(OFF_FF * 8.51875 / 14.31875)
    assert figures["c64_ff"] == pytest.approx(OFF_FF + 65.28 * UNIT_FF)
    assert figures["c64_rep_ff"] == pytest.approx(OFF_FF + 65.28 * UNIT_FF - 3380.0)
    assert figures["lsb_ff"] == pytest.approx(UNIT_FF * 128.28 / 127)
    assert figures["dnl_lsb"] == pytest.approx(2.28 * 127 / 128.28 - 1)
    assert figures["inl_lsb"] == pytest.approx(63 * 127 / 128.28 - 63)
    assert figures["superposition_ff"] == pytest.approx(0, abs=1e-6)


def test_table_of_the_schematic_bench():
    figures = bank.figures(bank.read(CASES / "bank_tt.dat", VDD))
    assert figures["c64_ff"] == pytest.approx(3412.8, abs=0.5)
    assert figures["p0_ff"] == pytest.approx(32.1, abs=0.5)
    assert abs(figures["dnl_lsb"]) < 0.5 and abs(figures["inl_lsb"]) < 0.5


# ------------------------------------------------------------------------------
# Bad tables
# ------------------------------------------------------------------------------

def test_missing_code_fails(tmp_path):
    lines = table_lines(binary(IDEAL))
    del lines[1 + 77]
    with pytest.raises(measure.MeasureError, match="codes 0 to 127"):
        bank.read(write_table(tmp_path, lines), VDD)


def test_unmeasured_code_fails(tmp_path):
    capacitance = binary(IDEAL)
    capacitance[100] = -1
    with pytest.raises(measure.MeasureError, match="100"):
        bank.read(write_table(tmp_path, table_lines(capacitance)), VDD)


def test_garbled_line_fails(tmp_path):
    lines = table_lines(binary(IDEAL))
    lines[40] = lines[40].replace("e+03", "e+0x", 1)
    with pytest.raises(measure.MeasureError):
        bank.read(write_table(tmp_path, lines), VDD)


def test_short_line_fails(tmp_path):
    lines = table_lines(binary(IDEAL))
    lines[60] = lines[60].rsplit(" ", 1)[0]
    with pytest.raises(measure.MeasureError):
        bank.read(write_table(tmp_path, lines), VDD)


def test_empty_or_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bank.read(write_table(tmp_path, []), VDD)
    with pytest.raises(measure.MeasureError):
        bank.read(tmp_path / "none.dat", VDD)


def test_code_line_at_the_wrong_level_fails(tmp_path):
    levels = VDD * ((CODES[:, None] >> np.arange(7)) & 1)
    levels[8, 3] = 0.9
    with pytest.raises(measure.MeasureError, match="b3"):
        bank.read(write_table(tmp_path, table_lines(binary(IDEAL), levels=levels)), VDD)


# ------------------------------------------------------------------------------
# Post entry
# ------------------------------------------------------------------------------

def post(folder, supply="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_VDD", None)
    if supply is not None:
        environment["SIGNOFF_VDD"] = supply
    return subprocess.run([sys.executable, "-m", "kurtau.bank"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_prints_every_figure(tmp_path):
    write_table(tmp_path, table_lines(binary(heavy(6))))
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert set(printed) == {"dnl_lsb", "inl_lsb", "superposition_ff", "p0_ff", "p64_ff", "c64_rep_ff", "lsb_ff",
                            "c64_ff"}
    assert float(printed["dnl_lsb"]) == pytest.approx(1.25725, abs=1e-5)


def test_post_fails_without_figures(tmp_path):
    lines = table_lines(binary(IDEAL))
    write_table(tmp_path, lines[:-1])
    done = post(tmp_path)
    assert done.returncode != 0 and done.stdout == ""
    write_table(tmp_path, lines)
    done = post(tmp_path, supply=None)
    assert done.returncode != 0 and done.stdout == ""


# ------------------------------------------------------------------------------
# Testbench on a known bank
# ------------------------------------------------------------------------------

KNOWN_CELLS = """
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
e1 X VGND A VGND 1
.ends
.subckt known_bank top bot b0 b1 b2 b3 b4 b5 b6 vdd vss
coff top bot 32f
""" + "".join(f"r{bit} top p{bit} r={{v(b{bit}) > 0.9 ? 1 : 1e13}}\nc{bit} p{bit} bot {weight * 53}f\n"
              for bit, weight in enumerate(heavy(3))) + """.ends
.subckt known_replica top bot vss
c1 top bot 3390f
.ends
"""


def test_bench_measures_a_known_bank(tmp_path):
    deck = (ROOT / "benches" / "bank.sp").read_text()
    title, body = deck.split("\n", 1)
    body = re.sub(r"(?m)^\.include .*kurtau_cmim\.spice$", "", body)
    body = re.sub(r"(?m)^(xdut .*) kurtau_bank$", r"\1 known_bank", body)
    body = re.sub(r"(?m)^(xrep .*) kurtau_cmim$", r"\1 known_replica", body)
    assert body.count("known_") == 2, "the testbench no longer has its bank and replica"
    (tmp_path / "bank.sp").write_text("\n".join([title, ".param vdd=1.8", KNOWN_CELLS, body]))
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    done = subprocess.run([ngspice, "-b", "bank.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr

    table = bank.read(tmp_path / "bank.dat", VDD)
    assert np.allclose(table["c_ff"], binary(heavy(3)), rtol=1e-6)
    assert np.allclose(table["c_rep_ff"], 3390, rtol=1e-6)
    done = post(tmp_path)
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert float(printed["dnl_lsb"]) == pytest.approx(0.84 * 127 / 127.16 - 1, abs=1e-5)
    assert float(printed["c64_rep_ff"]) == pytest.approx(32 + 64 * 53 - 3390, abs=1e-3)
    assert not math.isnan(float(printed["inl_lsb"]))
