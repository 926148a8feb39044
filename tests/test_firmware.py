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


# ------------------------------------------------------------------------------
# Resistor benchmark
# ------------------------------------------------------------------------------

def test_gamma_follows_the_mos_count_both_ways():
    assert kurtau.gamma(432, 517) == pytest.approx(0.835590, abs=1e-6)
    assert kurtau.gamma(583, 517) == pytest.approx(1.127660, abs=1e-6)
    assert kurtau.gamma(517, 517) == 1.0


def test_rcode_scales_the_code_by_gamma():
    # a slow, hot, low-R count of 432 against 517 gives 53.48, so code 53
    assert kurtau.rcode(kurtau.gamma(432, 517), 64) == 53
    assert kurtau.rcode(kurtau.gamma(583, 517), 64) == 72
    assert kurtau.rcode(1.0, 64) == 64


def test_rcode_halves_round_up():
    assert kurtau.rcode(0.8203125, 64) == 53
    assert kurtau.rcode(0.8125, 64) == 52
    assert kurtau.rcode(1.25, 2) == 3
    assert kurtau.rcode(0.5, 1) == 1


def test_rcode_below_half_rounds_down():
    assert kurtau.rcode(0.8203, 64) == 52
    assert kurtau.rcode(1.0078, 64) == 64


def test_rcode_saturates_with_a_warning():
    with pytest.warns(RuntimeWarning, match="saturates at 127"):
        assert kurtau.rcode(2.0, 64) == 127
    with pytest.warns(RuntimeWarning, match="saturates at 1"):
        assert kurtau.rcode(0.005, 64) == 1


def test_rcode_warns_nothing_inside_the_bank():
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        assert kurtau.rcode(1.984, 64) == 127


@pytest.mark.parametrize("value", [0, -0.8, math.nan, math.inf, "0.9", None, True])
def test_rcode_rejects_a_bad_gamma(value):
    with pytest.raises(ValueError):
        kurtau.rcode(value, 64)


@pytest.mark.parametrize("n", [0, 128, -1, 64.0, "64", None, True])
def test_rcode_rejects_a_bad_target(n):
    with pytest.raises(ValueError):
        kurtau.rcode(1.0, n)


@pytest.mark.parametrize("mos, mos_nom", [(0, 517), (432, 0), (-432, 517), (math.nan, 517), (432, math.inf), ("432", 517)])
def test_gamma_rejects_bad_counts(mos, mos_nom):
    with pytest.raises(ValueError):
        kurtau.gamma(mos, mos_nom)
