# ==============================================================================
# test_model.py : behavioural model and its bench's readings
# ==============================================================================
import math

import numpy as np
import pytest

from kurtau import measure, model, modelbench

R = 92.5e3
C = 3.4e-12
W0 = 1 / (R * C)


# Oscillation

def test_ideal_otas_give_one_over_two_pi_rc():
    found = model.oscillation(model.ideal_ring(R, C), W0 * 1.05, 1 / R)
    assert found.frequency == pytest.approx(1 / (2 * math.pi * R * C), rel=1e-3)
    assert abs(found.conductance * R) < 1e-3


def test_inverter_lag_is_balanced_by_the_limiter():
    # 0.28 pF more feedback than input capacitance lags the ring, and a positive
    # limiter conductance takes the growth back out.
    found = model.oscillation(model.ideal_ring(R, C, c3=0.40e-12, c4=0.68e-12), W0, 1 / R)
    lag = W0 * R * (0.68e-12 - 0.40e-12)
    assert found.conductance * R == pytest.approx(lag / 2, rel=0.15)
    assert found.w < W0


def test_two_pole_ota_gives_its_known_shift():
    # To first order the ring runs at w0 (1 - 2 Re(1/A) - Im(1/A)), with 1/A at w0.
    ota = model.Ota(a0=1e4, wp1=2 * math.pi * 5e3, wp2=2 * math.pi * 20e6, wz=-1e30)
    inverse = 1 / complex(ota.gain(W0))
    shift = -(2 * inverse.real + inverse.imag)
    found = model.oscillation(model.ideal_ring(R, C, ota=ota), W0, 1 / R)
    assert found.w / W0 - 1 == pytest.approx(shift, rel=0.05)
    assert shift == pytest.approx(-0.0098, rel=0.02)


def test_a_slower_ota_lowers_the_frequency():
    fast = model.Ota(a0=1e4, wp1=2 * math.pi * 5e3, wp2=2 * math.pi * 200e6, wz=-1e30)
    slow = model.Ota(a0=1e4, wp1=2 * math.pi * 2.5e3, wp2=2 * math.pi * 200e6, wz=-1e30)
    f_fast = model.oscillation(model.ideal_ring(R, C, ota=fast), W0, 1 / R).frequency
    f_slow = model.oscillation(model.ideal_ring(R, C, ota=slow), W0, 1 / R).frequency
    assert f_slow < f_fast
    # f/GBW doubles from 1% to 2%, and the ring slows by about that difference
    assert (1 - f_slow / f_fast) == pytest.approx(0.010, rel=0.1)


def test_frequency_outside_the_measured_band_fails():
    narrow = model.Admittance.of([400e3, 600e3], [1 / R, 1 / R])
    stage = model.Stage(narrow, model.Admittance.capacitor(C), model.Admittance.capacitor(C), model.IDEAL_OTA, True)
    with pytest.raises(model.ModelError):
        stage.gain(2 * math.pi * 700e3, 0.0)


# OTA fit

def test_fit_recovers_two_poles_and_a_zero():
    known = model.Ota(a0=3000, wp1=2 * math.pi * 20e3, wp2=2 * math.pi * 90e6, wz=2 * math.pi * 400e6)
    frequency = np.logspace(4, 8.3, 60)
    fitted = model.fit_ota(frequency, known.gain(2 * math.pi * frequency))
    assert fitted.a0 == pytest.approx(known.a0, rel=1e-6)
    assert fitted.wp1 == pytest.approx(known.wp1, rel=1e-6)
    assert fitted.wp2 == pytest.approx(known.wp2, rel=1e-6)
    assert fitted.wz == pytest.approx(known.wz, rel=1e-6)
    assert fitted.gbw_hz == pytest.approx(known.gbw_hz, rel=1e-6)


def test_gbw_of_a_single_pole():
    ota = model.Ota(a0=1e4, wp1=2 * math.pi * 4e3, wp2=1e30, wz=-1e30)
    assert ota.gbw_hz == pytest.approx(40e6, rel=1e-3)


@pytest.mark.parametrize("values", [dict(a0=float("nan")), dict(a0=-5.0), dict(wp1=0.0), dict(wz=0.0), dict(a0="1e4")])
def test_garbled_ota_parameter_fails(values):
    good = dict(a0=1e4, wp1=1e4, wp2=1e9, wz=-1e10)
    with pytest.raises(model.ModelError):
        model.Ota(**(good | values))


def test_fit_needs_enough_points():
    with pytest.raises(model.ModelError):
        model.fit_ota([1e4, 1e5, 1e6], [100, 10, 1])


def test_admittance_with_missing_values_fails():
    with pytest.raises(model.ModelError):
        model.Admittance.of([1e5, 2e5, 3e5], [1e-5, 1e-5])
    with pytest.raises(model.ModelError):
        model.Admittance.of([1e5, 2e5], [1e-5, float("nan")])


# Comparator and counter

def test_comparator_delay_from_two_slopes_in_either_order():
    t0, k = 12e-9, 0.003
    first = (2e6, t0 + k / 2e6)
    second = (1e6, t0 + k / 1e6)
    for a, b in ((first, second), (second, first)):
        comparator = model.Comparator.from_two(*a, *b)
        assert comparator.t0 == pytest.approx(t0)
        assert comparator.k == pytest.approx(k)
    assert comparator.delay(1e6) == pytest.approx(15e-9)
    with pytest.raises(model.ModelError):
        model.Comparator.from_two(1e6, 1e-8, 1e6, 2e-8)


def test_count_follows_the_clock_phase():
    period = 1 / model.CLOCK_HZ
    # 8 periods of 517.25 clock cycles' length: 517 or 518 cycles by phase
    oscillation = 517.25 * period / 8
    assert model.count(0.5 * period, oscillation, 0.0) == 517
    assert model.count(0.9 * period, oscillation, 0.0) == 518
    assert model.count(0.9 * period, oscillation, 0.5 * period) == 517
    assert model.count(0.0, 2 * oscillation, 0.3 * period) in (1034, 1035)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert model.worst([0.4, -1.2, 0.9]) == -1.2
    assert model.worst([0.9, -1.2, 0.4][::-1]) == -1.2
    assert model.worst([-0.3, 1.5]) == 1.5
    assert model.worst([1.5, -0.3]) == 1.5
    with pytest.raises(model.ModelError):
        model.worst([])


def test_tracking_error_known_answers():
    nominals = {"mos": 500.0, "mim": 500.0}
    assert model.tracking_error_pct(500, 500, 64, 1.0, 1.0, nominals) == pytest.approx(0.0)
    # MIM units 10% small: the MIM count runs 10% short and lambda is 1/0.9
    error = model.tracking_error_pct(500, 450, 64, 1.0, 0.9, nominals)
    assert error == pytest.approx(100 * (71 / 64 * 0.9 - 1))
    # swapped counts go the other way
    assert model.tracking_error_pct(450, 500, 64, 1.0, 0.9, nominals) < -15


def test_tracking_error_saturates_at_the_bank_end():
    nominals = {"mos": 500.0, "mim": 500.0}
    error = model.tracking_error_pct(585, 500, 127, 1.0, 1 / 1.17, nominals)
    assert error == pytest.approx(100 * (127 / 127 / 1.17 - 1))


# Readings of the block runs

def test_compose_inlines_includes_and_moves_the_cosim_image(tmp_path):
    (tmp_path / "child.spice").write_text("* child\nsim_args=[\"$ROOT/build/rtl/kurtau_seq_cosim.vvp\"]\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include child.spice\n.end\n")
    text = modelbench.compose(deck, "/h/header.spice", "/h/cells.spice").splitlines()
    assert text[:3] == ["title line", ".include /h/header.spice", ".include /h/cells.spice"]
    assert 'sim_args=["./cosim.vvp"]' in text
    (tmp_path / "broken.sp").write_text("title\n.include missing.spice\n")
    with pytest.raises(FileNotFoundError):
        modelbench.compose(tmp_path / "broken.sp", "h", "n")


def comparator_columns(delay_full, delay_half, supply=1.8):
    time = np.arange(0, 10e-6, 1e-9)
    columns = {"time": time}
    for prefix, amplitude, delay in (("f", 0.150, delay_full), ("h", 0.075, delay_half)):
        wave = amplitude * np.sin(2 * math.pi * 500e3 * time)
        columns[f"v(p{prefix})"] = 1.0 + wave
        columns[f"v(n{prefix})"] = 1.0 - wave
        shifted = np.sin(2 * math.pi * 500e3 * (time - delay))
        columns[f"v(out{prefix})"] = supply / 2 * (1 + np.tanh(shifted / 0.01))
    return columns


def test_comparator_reading_known_delays():
    comparator = modelbench.read_comparator(comparator_columns(10e-9, 14e-9), 1.8)
    slope_full = 2 * 0.150 * 2 * math.pi * 500e3
    assert comparator.delay(slope_full) == pytest.approx(10e-9, abs=0.3e-9)
    assert comparator.delay(slope_full / 2) == pytest.approx(14e-9, abs=0.3e-9)
    assert comparator.k > 0


def test_comparator_reading_with_a_dead_output_fails():
    columns = comparator_columns(10e-9, 14e-9)
    columns["v(outh)"] = np.zeros_like(columns["time"])
    with pytest.raises(modelbench.BenchError):
        modelbench.read_comparator(columns, 1.8)


def core_columns(c_mos, c_mim):
    frequency = np.linspace(300e3, 700e3, 9)
    columns = {"frequency": frequency}
    for path, c in (("m", c_mos), ("c", c_mim)):
        y_c = 2j * math.pi * frequency * c
        values = {"yf1": y_c, "yr1": np.full(9, 1 / R), "yt1": y_c + 1 / R, "yf2": y_c, "yr2": np.full(9, 1 / R),
                  "yt2": y_c + 1 / R, "y3": np.full(9, 1 / R), "y4": np.full(9, 1 / R), "yt3": np.full(9, 2 / R)}
        for name, value in values.items():
            columns[f"{path}_{name}_r"] = np.real(value) * np.ones(9)
            columns[f"{path}_{name}_i"] = np.imag(value) * np.ones(9)
    return columns


def test_swapped_paths_invert_the_period_ratio():
    inputs = {loop: model.Admittance.capacitor(0.0) for loop in ("q1m", "q1c", "q2m", "q2c", "q3")}
    otas = {loop: model.IDEAL_OTA for loop in inputs}
    periods = []
    for c_mos, c_mim in ((3.40e-12, 3.06e-12), (3.06e-12, 3.40e-12)):
        core = modelbench.read_core(core_columns(c_mos, c_mim))
        mos = modelbench.solve_path(modelbench.ring_of("m", core, otas, inputs), core["m"]).period
        mim = modelbench.solve_path(modelbench.ring_of("c", core, otas, inputs), core["c"]).period
        periods.append(mos / mim)
    assert periods[0] == pytest.approx(3.40 / 3.06, rel=1e-4)
    assert periods[1] == pytest.approx(1 / periods[0], rel=1e-9)


def test_core_reading_with_a_missing_column_fails():
    columns = core_columns(3.4e-12, 3.4e-12)
    del columns["c_y4_i"]
    with pytest.raises(measure.MeasureError):
        modelbench.read_core(columns)


def test_noise_reading_squares_the_spectrum_and_rejects_a_dead_one():
    columns = {"frequency": np.array([2e5, 5e5, 1e6]), "onoise_spectrum": np.array([3e-7, 2e-7, 1e-7])}
    frequency, density = modelbench.read_noise(columns)
    assert density[1] == pytest.approx(4e-14)
    columns["onoise_spectrum"] = np.array([3e-7, 0.0, 1e-7])
    with pytest.raises(modelbench.BenchError):
        modelbench.read_noise(columns)


def test_count_jitter_grows_as_the_root_of_the_window():
    one = model.count_jitter(1e-14, 0.15, 2e-6, cycles=8)
    assert one == pytest.approx(math.sqrt(8 * 2e-6 * 1e-14 / (2 * 0.15 ** 2)))
    assert model.count_jitter(1e-14, 0.15, 2e-6, cycles=32) == pytest.approx(2 * one)
    assert model.count_jitter(1e-14, 0.30, 2e-6, cycles=8) == pytest.approx(one / 2)
    with pytest.raises(model.ModelError):
        model.count_jitter(1e-14, 0.0, 2e-6)


def test_transistor_counts_and_their_clock_phase():
    from test_post import waveforms
    columns = waveforms(2.0e-6, 2.125e-6)
    counts, windows, phase = modelbench.transistor_counts(columns, 1.8)
    assert (counts["count_mos"], counts["count_mim"]) == (512, 544)
    assert windows["mos_end"] - windows["mos_start"] == pytest.approx(16e-6, abs=1e-8)
    assert phase == pytest.approx((windows["switch"] - modelbench.CLOCK_TO_OUTPUT) % (1 / model.CLOCK_HZ))


def test_transistor_counts_that_the_edges_cannot_give_fail():
    from test_post import waveforms
    columns = waveforms(2.0e-6, 2.125e-6)
    for bit in range(10):
        columns[f"v(cm{bit})"] = columns["v(valid)"] * ((511 >> bit) & 1)
    with pytest.raises(modelbench.BenchError):
        modelbench.transistor_counts(columns, 1.8)


# ------------------------------------------------------------------------------
# Resistor benchmark terms
# ------------------------------------------------------------------------------

def test_gamma_terms_at_the_slow_hot_low_r_crossing():
    # count 432 against 517 is gamma 0.8356, code 53, against a ring at 0.866 of typical
    terms = model.gamma_terms(432.4, 432, 517, 0.985, 0.866)
    assert terms["gamma_err_pct"] == pytest.approx(100 * (432 / 517 / 0.866 - 1))
    assert terms["gamma_ref_pct"] == pytest.approx(-1.5)
    assert terms["gamma_count_pct"] == pytest.approx(100 * (432 / 432.4 - 1))
    assert terms["rcode_round_pct"] == pytest.approx(100 * (64 * 432 / 517 / 53 - 1))
    assert terms["rbank_expected_pct"] == pytest.approx(4.574, abs=2e-3)
    product = (1 + terms["gamma_ref_pct"] / 100) * (1 + terms["gamma_alpha_pct"] / 100) * (1 + terms["gamma_count_pct"] / 100)
    assert product == pytest.approx(1 + terms["gamma_err_pct"] / 100)


def test_gamma_terms_change_sign_with_the_corner():
    fast = model.gamma_terms(583.2, 583, 517, 1.01, 1.15)
    slow = model.gamma_terms(583.2, 583, 517, 1.01, 1.10)
    assert fast["gamma_err_pct"] < -1.9 and slow["gamma_err_pct"] > 2.5
    assert fast["rbank_expected_pct"] > 1.9 and slow["rbank_expected_pct"] < -2.2
    assert fast["gamma_alpha_pct"] == pytest.approx(100 * (583 / 517 / 1.15 / 1.01 / (583 / 583.2) - 1))


@pytest.mark.parametrize("field", range(5))
@pytest.mark.parametrize("value", [0, -1.0, math.nan, math.inf, None])
def test_gamma_terms_reject_bad_input(field, value):
    arguments = [432.4, 432, 517, 0.985, 0.866]
    arguments[field] = value
    with pytest.raises(model.ModelError):
        model.gamma_terms(*arguments)
