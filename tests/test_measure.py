# ==============================================================================
# test_measure.py : waveform measurements on signals with known answers
# ==============================================================================
import math

import numpy as np
import pytest

from kurtau import measure

F = 500e3
T = np.linspace(0, 20e-6, 20001)


def sine(amplitude=0.15, offset=1.0, frequency=F):
    return offset + amplitude * np.sin(2 * np.pi * frequency * T)


# Crossings

def test_rising_and_falling_crossings_of_a_sine():
    rising = measure.crossings(T, sine(), 1.0, rising=True)
    falling = measure.crossings(T, sine(), 1.0, rising=False)
    assert np.diff(rising) == pytest.approx(2e-6, rel=1e-6)
    assert falling[0] == pytest.approx(1e-6, abs=1e-11)
    assert rising[0] == pytest.approx(2e-6, abs=1e-11)


def test_crossings_need_equal_columns():
    with pytest.raises(measure.MeasureError):
        measure.crossings(T, sine()[:-1], 1.0)


def test_edges_around_a_moment():
    edges = np.array([1.0, 2.0, 3.0])
    assert measure.first_after(edges, 1.5) == 2.0
    assert measure.last_before(edges, 1.5) == 1.0
    with pytest.raises(measure.MeasureError):
        measure.first_after(edges, 3.5)
    with pytest.raises(measure.MeasureError):
        measure.last_before(edges, 0.5)


# Amplitude, mean and value

def test_amplitude_of_a_sine_and_of_twice_it():
    assert measure.amplitude(T, sine(0.15), 4e-6, 6e-6) == pytest.approx(0.15, rel=1e-3)
    assert measure.amplitude(T, sine(0.30), 4e-6, 6e-6) == pytest.approx(0.30, rel=1e-3)


def test_mean_over_whole_periods():
    assert measure.mean(T, sine(0.15, 1.0), 2e-6, 10e-6) == pytest.approx(1.0, abs=1e-5)
    assert measure.mean(T, -sine(0.15, 1.0), 2e-6, 10e-6) == pytest.approx(-1.0, abs=1e-5)


def test_window_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.amplitude(T, sine(), 19e-6, 21e-6)
    with pytest.raises(measure.MeasureError):
        measure.mean(T, sine(), 5e-6, 5e-6)


def test_value_at_a_moment():
    assert measure.at(T, sine(), 0.5e-6) == pytest.approx(1.15, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.at(T, sine(), 30e-6)


# Settling

def test_settling_of_an_exponential():
    tau = 1e-6
    rise = 10e-6 * (1 - np.exp(-np.maximum(T - 2e-6, 0) / tau))
    assert measure.settling(T, rise, 2e-6, 10e-6, 0.05) == pytest.approx(tau * math.log(20), rel=2e-3)
    assert measure.settling(T, rise, 2e-6, 10e-6, 0.01) == pytest.approx(tau * math.log(100), rel=2e-3)


def test_settling_from_above():
    fall = 10e-6 * (1 + np.exp(-T / 0.5e-6))
    assert measure.settling(T, fall, 0, 10e-6, 0.05) == pytest.approx(0.5e-6 * math.log(20), rel=2e-3)


def test_settling_that_never_ends_fails():
    with pytest.raises(measure.MeasureError):
        measure.settling(T, T, 0, 1e-6, 0.05)
    with pytest.raises(measure.MeasureError):
        measure.settling(T, T, 0, 0.0, 0.05)


# Decoding

def test_decode_is_least_significant_first():
    assert measure.decode([1.8, 0, 0, 0, 0, 0, 0, 0, 0, 0], 1.8) == 1
    assert measure.decode([0, 0, 0, 0, 0, 0, 0, 0, 0, 1.8], 1.8) == 512
    assert measure.decode([0, 1.8, 0, 0, 0, 0, 0, 0, 0, 1.8], 1.8) == 514


def test_decode_rejects_a_level_between_rails():
    with pytest.raises(measure.MeasureError):
        measure.decode([0.9] + [0] * 9, 1.8)


# Files

def test_read_wrdata(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n 2e-9 2 3\n")
    columns = measure.read_wrdata(path)
    assert list(columns) == ["time", "v(a)", "v(b)"]
    assert columns["v(b)"][-1] == 3


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1e-9 x\n 2e-9 2\n",
    " time v(a)\n 0 1\n 1e-9 1 4\n 2e-9 2\n",
    " time v(a)\n 0 1\n 1e-9 nan\n 2e-9 2\n",
    " time v(a)\n 1e-9 1\n 0 2\n 2e-9 2\n",
    " time v(a)\n",
])
def test_read_wrdata_rejects_a_garbled_file(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat")


def test_read_printed(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("c_mos_pf = 3.25\nnoise\nc_rep_pf =  3.3e+00\nc_mos_pf = 3.5\n")
    assert measure.read_printed(path) == {"c_mos_pf": 3.5, "c_rep_pf": 3.3}
    with pytest.raises(measure.MeasureError):
        measure.read_printed(tmp_path / "absent.log")


# Capacitance from a sine drive

def test_capacitance_from_quadrature_current():
    omega = 2 * np.pi * F
    current = 10e-3 * omega * 3.3e-12 * np.cos(omega * T) + 10e-3 * 1e-6 * np.sin(omega * T)
    assert measure.capacitance(T, current, 10e-3, F, 2e-6, 18e-6) == pytest.approx(3.3e-12, rel=1e-4)
    assert measure.capacitance(T, 2 * current, 10e-3, F, 2e-6, 18e-6) == pytest.approx(6.6e-12, rel=1e-4)
    assert measure.capacitance(T, -current, 10e-3, F, 2e-6, 18e-6) == pytest.approx(-3.3e-12, rel=1e-4)


def test_capacitance_needs_whole_periods():
    with pytest.raises(measure.MeasureError):
        measure.capacitance(T, np.cos(T), 10e-3, F, 2e-6, 2.5e-6)


def test_read_run_joins_both_logs(tmp_path):
    (tmp_path / "run.log").write_text("c_mos_pf = 3.3\n")
    (tmp_path / "post.log").write_text("count_mos = 512\n")
    assert measure.read_run(tmp_path) == {"c_mos_pf": 3.3, "count_mos": 512}
    (tmp_path / "post.log").unlink()
    with pytest.raises(measure.MeasureError):
        measure.read_run(tmp_path)


def test_phasor_needs_both_parts():
    columns = {"p_ar": np.array([1.0]), "p_ai": np.array([-2.0])}
    assert measure.phasor(columns, "p_a")[0] == 1 - 2j
    with pytest.raises(measure.MeasureError):
        measure.phasor({"p_ar": np.array([1.0])}, "p_a")
