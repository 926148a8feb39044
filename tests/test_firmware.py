# ==============================================================================
# test_firmware.py : lambda and code arithmetic
# ==============================================================================
import math
import warnings

import pytest

import kurtau


# Specification examples

def test_lambda_example():
    assert kurtau.lam(mim=267, mim_nom=237, mos=216, mos_nom=211) == pytest.approx(0.909, abs=5e-4)


def test_code_examples():
    assert kurtau.code(0.909, 81) == 74
    assert kurtau.code(1.058, 44) == 47


# Orientation of the ratio

def test_lambda_follows_each_count_the_right_way():
    assert kurtau.lam(mim=200, mim_nom=100, mos=100, mos_nom=100) == pytest.approx(0.5)
    assert kurtau.lam(mim=100, mim_nom=100, mos=200, mos_nom=100) == pytest.approx(2.0)
    assert kurtau.lam(mim=100, mim_nom=200, mos=100, mos_nom=100) == pytest.approx(2.0)
    assert kurtau.lam(mim=100, mim_nom=100, mos=100, mos_nom=200) == pytest.approx(0.5)


# Rounding

def test_halves_round_up():
    assert kurtau.code(0.5, 1) == 1
    assert kurtau.code(1.25, 2) == 3
    assert kurtau.code(1.5, 5) == 8
    assert kurtau.code(1.1, 45) == 50


def test_below_half_rounds_down():
    assert kurtau.code(1.0, 64) == 64
    assert kurtau.code(1.0078, 64) == 64
    assert kurtau.code(1.0079, 64) == 65


# Saturation

def test_saturates_at_127_with_a_warning():
    with pytest.warns(RuntimeWarning, match="127"):
        assert kurtau.code(1.17, 127) == 127


def test_no_warning_inside_the_bank():
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        assert kurtau.code(1.17, 108) == 126


def test_saturates_at_1_with_a_warning():
    with pytest.warns(RuntimeWarning, match="saturates at 1"):
        assert kurtau.code(0.3, 1) == 1


# Invalid input

@pytest.mark.parametrize("value", [0, -0.9, math.nan, math.inf, -math.inf, "1.0", None, True])
def test_code_rejects_a_bad_lambda(value):
    with pytest.raises(ValueError):
        kurtau.code(value, 64)


@pytest.mark.parametrize("n", [0, 128, -1, 64.0, "64", None, True])
def test_code_rejects_a_bad_target(n):
    with pytest.raises(ValueError):
        kurtau.code(1.0, n)


@pytest.mark.parametrize("field", ["mim", "mim_nom", "mos", "mos_nom"])
@pytest.mark.parametrize("value", [0, -5, math.nan, math.inf, "216", None])
def test_lambda_rejects_a_bad_count(field, value):
    counts = {"mim": 267, "mim_nom": 237, "mos": 216, "mos_nom": 211} | {field: value}
    with pytest.raises(ValueError):
        kurtau.lam(**counts)
