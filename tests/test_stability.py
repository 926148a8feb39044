# ==============================================================================
# test_stability.py : Tian's loop gain and phase margin on a known loop
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kurtau import measure, post

CASE = Path(__file__).parent / "cases" / "tian_loop.sp"


def known(frequency):
    s = 2j * np.pi * frequency
    return 500 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e7)))


def test_margin_of_known_loop_gains():
    frequency = np.logspace(1, 9, 401)
    unity, phase = post.margin(frequency, known(frequency))
    assert unity == pytest.approx(4.51e6, rel=0.01)
    assert phase == pytest.approx(180 - 90 - np.degrees(np.arctan(unity / 1e7)), abs=0.3)
    # a third pole takes margin away
    third = known(frequency) / (1 + 2j * np.pi * frequency / (2 * np.pi * 5e6))
    assert post.margin(frequency, third)[1] < phase - 30


def test_gain_bandwidth_at_the_oscillation_frequency():
    frequency = np.logspace(1, 9, 401)
    expected = 500 / abs((1 + 5e5j / 1e4) * (1 + 5e5j / 1e7)) * 5e5
    assert post.gain_bandwidth(frequency, known(frequency)) == pytest.approx(expected, rel=1e-3)
    assert post.gain_bandwidth(frequency, 2 * known(frequency)) == pytest.approx(2 * expected, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        post.gain_bandwidth(frequency[frequency > 1e6], known(frequency[frequency > 1e6]))


def test_margin_rejects_positive_feedback_and_a_loop_without_crossover():
    frequency = np.logspace(1, 9, 401)
    with pytest.raises(measure.MeasureError):
        post.margin(frequency, -known(frequency))
    with pytest.raises(measure.MeasureError):
        post.margin(frequency, 0.5 * np.ones_like(frequency))
    with pytest.raises(measure.MeasureError):
        post.margin(frequency, 1e4 * np.ones_like(frequency))


def test_tian_probe_in_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    shutil.copy(CASE, tmp_path / CASE.name)
    done = subprocess.run([ngspice, "-b", CASE.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    columns = measure.read_wrdata(tmp_path / "tian.dat")

    def part(name):
        return columns[f"p_{name}r"] + 1j * columns[f"p_{name}i"]

    gain = post.tian(part("v1"), part("i2"))
    frequency = columns["frequency"]
    assert np.abs(gain[:5]) == pytest.approx(500, rel=0.01)
    unity, phase = post.margin(frequency, gain)
    expected_unity, expected_phase = post.margin(frequency, known(frequency))
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert phase == pytest.approx(expected_phase, abs=0.5)


def test_stability_figures_on_made_up_loops():
    frequency = np.logspace(1, 9, 401)
    columns = {"frequency": frequency}
    loop = known(frequency)
    # A probe whose voltage and current ratios are both 2T + 1 reads T by double injection.
    ratio = 2 * loop + 1
    v1, i2 = -ratio / (1 + ratio), -1 / (1 + ratio)
    for probe in post.LOOPS:
        columns |= {f"{probe}_v1r": v1.real, f"{probe}_v1i": v1.imag, f"{probe}_i2r": i2.real, f"{probe}_i2i": i2.imag}
    for probe in post.OPEN_LOOPS:
        columns |= {f"{probe}_ar": -2 * loop.real, f"{probe}_ai": -2 * loop.imag}
    figures = post.stability_figures(columns)
    names = [name for name, _ in figures]
    assert names.count("pm_int1_deg") == 2 and names.count("ota_gbw_mhz") == 4
    expected = post.margin(frequency, loop)
    assert dict(figures)["pm_inv_deg"] == pytest.approx(expected[1], abs=0.5)
    assert dict(figures)["ota_gbw_mhz"] == pytest.approx(2 * post.gain_bandwidth(frequency, loop, 1e6) / 1e6, rel=1e-3)


def test_stability_figures_need_every_probe():
    frequency = np.logspace(1, 9, 401)
    with pytest.raises(measure.MeasureError):
        post.stability_figures({"frequency": frequency})
