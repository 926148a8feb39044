# ==============================================================================
# test_post.py : module figures from made-up waveforms with known answers
# ==============================================================================
import math

import numpy as np
import pytest

from kurtau import measure, post

VDD = 1.8
NOMINALS = {"mos": 512.0, "mim": 512.0, "c_mos": 3.3, "c_rep": 3.3, "c_bank": 3.3}

UNIT_PF = 0.053
OFF_PF = 0.0002


def bank_states(c0=OFF_PF * 127, units=UNIT_PF, heavy=None):
    """The bank's states as the testbench holds them: code 0, then each bit alone, in pF."""
    states = [c0]
    for bit in range(7):
        on = units * 2 ** bit * (1.02 if bit == heavy else 1.0)
        states.append(c0 + on - OFF_PF * 2 ** bit)
    return states


def ideal_bank(replica_pf):
    """A bank of exactly M/64 of the replica at code M, with almost no off bits."""
    return [1e-6] + [1e-6 + replica_pf / 64 * 2 ** bit for bit in range(7)]


def bank_current(columns, states):
    time = columns["time"]
    omega = 2 * np.pi * 500e3
    index = np.clip(((time - 10e-9) // 9e-6).astype(int), 0, 7)
    farads = np.array(states)[index] * 1e-12
    return columns | {"i(vkt)": 10e-3 * omega * farads * np.cos(omega * time)}


def waveforms(mos_period, mim_period, capacitances=(3.3, 3.3), discarded=2, valid=True, amplitudes=(0.15, 0.16)):
    """A module run as the sequencer and the oscillator would leave it."""
    time = np.arange(0, 72e-6 + 1e-9, 5e-9)
    first = 16.6e-6
    mos_edges = first + mos_period * np.arange(9)
    mim_edges = mos_edges[-1] + mim_period * np.arange(1, 9 + discarded)
    edges = np.concatenate((mos_edges, mim_edges))
    switched, done = mos_edges[-1] + 100e-9, mim_edges[-1] + 100e-9

    def step(moment):
        return np.where(time >= moment, VDD, 0.0)

    # comparator high for the first half of each period
    cmp = np.zeros_like(time)
    periods = np.diff(np.concatenate((edges, [edges[-1] + mim_period])))
    for edge, period in zip(edges, periods):
        cmp[(time >= edge) & (time < edge + period / 2)] = VDD
    phase = np.interp(time, edges, np.arange(edges.size), left=0, right=edges.size)
    output = 1.0 + np.where(time < switched, amplitudes[0], amplitudes[1]) * np.sin(2 * np.pi * phase)
    count_mos, count_mim = round(8 * mos_period * 32e6), round(8 * mim_period * 32e6)
    omega = 2 * np.pi * 500e3
    probes = {f"i(vb{probe})": 10e-3 * omega * farads * 1e-12 * np.cos(omega * time)
              for probe, farads in (("m", capacitances[0]), ("r", capacitances[1]))}
    columns = {"time": time, "v(start)": step(0.5e-6), "v(valid)": step(done) if valid else 0 * time,
               "v(cmp)": cmp, "v(sel_mim)": step(switched) * (time < done), "v(xdut.o2)": output,
               "v(xdut.mid1)": 0.012 + 0 * time, "i(vsup)": -500e-6 + 0 * time} | probes
    for bit in range(10):
        columns[f"v(cm{bit})"] = step(done) * ((count_mos >> bit) & 1)
        columns[f"v(cn{bit})"] = step(done) * ((count_mim >> bit) & 1)
    return bank_current(columns, ideal_bank(capacitances[1])) | rbank_current(rbank_states())


def test_typical_run():
    figures = post.module_figures(waveforms(2.0e-6, 2.0e-6), VDD, NOMINALS, ideal_bank(3.3))
    assert (figures["count_mos"], figures["count_mim"]) == (512, 512)
    assert figures["lambda"] == pytest.approx(1.0)
    assert figures["code"] == 64
    assert figures["track_err_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["t_valid_us"] == pytest.approx(16.6 + 16 + 20 + 0.1 - 0.5, abs=0.01)
    assert figures["idd_meas_ua"] == pytest.approx(500, rel=1e-6)
    assert figures["amp_mos_mv"] == pytest.approx(150, rel=5e-3)
    assert figures["amp_mim_mv"] == pytest.approx(160, rel=5e-3)
    assert figures["mid_mv"] == pytest.approx(12)
    assert figures["cycles_mos"] == pytest.approx(512, abs=1e-3)


def test_slow_replica():
    figures = post.module_figures(waveforms(2.0e-6, 2.2e-6, (3.3, 3.63)), VDD, NOMINALS, ideal_bank(3.63))
    assert figures["c_rep_pf"] == pytest.approx(3.63, rel=1e-4)
    assert figures["c_mos_pf"] == pytest.approx(3.3, rel=1e-4)
    assert (figures["count_mos"], figures["count_mim"]) == (512, 563)
    assert figures["count_ratio"] == pytest.approx(512 / 563)
    assert figures["lambda"] == pytest.approx(512 / 563)
    assert figures["code"] == 58
    assert figures["track_err_pct"] == pytest.approx(100 * (58 / 64 * 1.1 - 1), abs=1e-3)
    assert figures["abs_err_pct"] == pytest.approx(100 * (58 / 64 * 1.1 - 1), abs=1e-3)
    assert figures["lambda_err_pct"] == pytest.approx(100 * (512 / 563 * 1.1 - 1))


def test_slow_reference():
    figures = post.module_figures(waveforms(2.2e-6, 2.0e-6, (3.63, 3.3)), VDD, NOMINALS, ideal_bank(3.3))
    assert (figures["count_mos"], figures["count_mim"]) == (563, 512)
    assert figures["code"] == 70
    assert figures["track_err_pct"] == pytest.approx(100 * (70 / 64 / 1.1 - 1), abs=1e-3)
    assert figures["abs_err_pct"] == pytest.approx(100 * (70 / 64 - 1), abs=1e-3)


def test_no_valid_gives_no_figures():
    figures = post.module_figures(waveforms(2e-6, 2e-6, valid=False), VDD, NOMINALS, ideal_bank(3.3))
    assert math.isnan(figures["t_valid_us"]) and math.isnan(figures["count_ratio"])


def test_no_nominals_gives_counts_only():
    figures = post.module_figures(waveforms(2e-6, 2e-6), VDD, dict.fromkeys(NOMINALS), ideal_bank(3.3))
    assert figures["count_mos"] == 512 and math.isnan(figures["lambda"])


def test_wrong_number_of_discarded_cycles_fails():
    with pytest.raises(measure.MeasureError):
        post.module_figures(waveforms(2e-6, 2e-6, discarded=1), VDD, NOMINALS, ideal_bank(3.3))


def test_missing_probe_current_fails():
    columns = waveforms(2e-6, 2e-6)
    del columns["i(vbr)"]
    with pytest.raises(measure.MeasureError):
        post.module_figures(columns, VDD, NOMINALS, ideal_bank(3.3))


def test_probe_current_of_the_wrong_sign_fails():
    with pytest.raises(measure.MeasureError):
        post.module_figures(waveforms(2e-6, 2e-6, (3.3, -3.3)), VDD, NOMINALS, ideal_bank(3.3))


def test_missing_column_fails():
    columns = waveforms(2e-6, 2e-6)
    del columns["v(cmp)"]
    with pytest.raises(measure.MeasureError):
        post.module_figures(columns, VDD, NOMINALS, ideal_bank(3.3))


# Start-up figures

def startup_waveforms(tau_bias=1e-6, tau_amplitude=2e-6, start=0.8):
    time = np.arange(0, 31e-6, 5e-9)
    release = 1e-6
    after = np.maximum(time - release, 0)
    pd = np.where(time < release, VDD, 0.0)
    current = 10e-6 * (1 - np.exp(-after / tau_bias))
    amplitude = 0.15 * (1 - (1 - start) * np.exp(-after / tau_amplitude))
    output = 1.0 + amplitude * np.sin(2 * np.pi * 500e3 * after)
    return {"time": time, "v(pd)": pd, "v(xdut.o2)": output, "@m.probe[id]": current}


def test_startup_figures_known_answers():
    figures = post.startup_figures(startup_waveforms(), VDD, "@m.probe[id]")
    assert figures["bias_settle_us"] == pytest.approx(math.log(20), rel=5e-3)
    assert figures["amp_final_mv"] == pytest.approx(150, rel=2e-3)
    # 12 us after release the envelope is 0.15 (1 - 0.2 exp(-6)), read over the next cycle
    assert figures["amp_err_pct"] == pytest.approx(-100 * 0.2 * math.exp(-6.25), abs=0.05)


def test_startup_slow_amplitude_is_negative_and_fast_bias_is_short():
    figures = post.startup_figures(startup_waveforms(tau_bias=0.2e-6, tau_amplitude=8e-6, start=0.3), VDD, "@m.probe[id]")
    assert figures["bias_settle_us"] == pytest.approx(0.2 * math.log(20), rel=2e-2)
    assert figures["amp_err_pct"] < -10


def test_startup_without_release_fails():
    columns = startup_waveforms()
    columns["v(pd)"] = 0 * columns["v(pd)"]
    with pytest.raises(measure.MeasureError):
        post.startup_figures(columns, VDD, "@m.probe[id]")


def test_startup_with_pd_low_counts_from_the_ramp():
    columns = startup_waveforms()
    columns["v(pd)"] = 0 * columns["v(pd)"]
    figures = post.startup_figures(columns, VDD, "@m.probe[id]", ramp=1e-6)
    assert figures["bias_settle_us"] == pytest.approx(math.log(20), rel=5e-3)
    with pytest.raises(measure.MeasureError):
        post.startup_figures(startup_waveforms(), VDD, "@m.probe[id]", ramp=1e-6)


# Separate bank in the module testbench

def test_bank_states_read_back():
    states = bank_states()
    columns = bank_current(waveforms(2e-6, 2e-6), states)
    assert post.bank_capacitances(columns) == pytest.approx(states, rel=1e-4)


def test_bank_states_in_their_own_windows():
    # A bank that held its states in the other order would read them reversed.
    states = bank_states()
    columns = bank_current(waveforms(2e-6, 2e-6), states[::-1])
    assert post.bank_capacitances(columns) == pytest.approx(states[::-1], rel=1e-4)


def test_bank_without_its_current_fails():
    columns = waveforms(2e-6, 2e-6)
    del columns["i(vkt)"]
    with pytest.raises(measure.MeasureError):
        post.bank_capacitances(columns)


def test_bank_of_the_wrong_sign_fails():
    columns = bank_current(waveforms(2e-6, 2e-6), [-value for value in bank_states()])
    with pytest.raises(measure.MeasureError):
        post.bank_capacitances(columns)


def test_tracking_on_the_bank_at_the_run_code():
    # The replica runs 10% slow, so the code is 58, and the bank at 58 is set
    # against the typical bank at 64 with its off bits.
    states = bank_states(units=UNIT_PF * 1.1)
    nominal_64 = bank_states()[7]
    nominals = NOMINALS | {"c_bank": nominal_64}
    figures = post.module_figures(waveforms(2.0e-6, 2.2e-6, (3.3, 3.63)), VDD, nominals, states)
    assert figures["code"] == 58
    expected = states[0] + sum(states[1 + bit] - states[0] for bit in range(7) if 58 >> bit & 1)
    assert figures["c_bank_pf"] == pytest.approx(expected)
    assert figures["track_err_pct"] == pytest.approx(100 * (expected / nominal_64 - 1))
    assert figures["abs_err_pct"] == pytest.approx(100 * (expected / nominal_64 - 1))
    assert figures["track_err_pct"] == pytest.approx(100 * (58 / 64 * 1.1 - 1), abs=0.05)


def test_bank_bit_error_moves_tracking_only_where_the_bit_is_on():
    # code 58 = 0b0111010 uses bit 3; code 70 = 0b1000110 does not
    nominals = NOMINALS | {"c_bank": bank_states()[7]}
    heavy = bank_states(heavy=3)
    slow = post.module_figures(waveforms(2.0e-6, 2.2e-6, (3.3, 3.63)), VDD, nominals, heavy)
    fast = post.module_figures(waveforms(2.2e-6, 2.0e-6, (3.63, 3.3)), VDD, nominals, heavy)
    plain = post.module_figures(waveforms(2.0e-6, 2.2e-6, (3.3, 3.63)), VDD, nominals, bank_states())
    assert slow["c_bank_pf"] - plain["c_bank_pf"] == pytest.approx(0.02 * 8 * UNIT_PF)
    assert fast["code"] == 70
    assert fast["c_bank_pf"] == pytest.approx(post.module_figures(
        waveforms(2.2e-6, 2.0e-6, (3.63, 3.3)), VDD, nominals, bank_states())["c_bank_pf"])


def test_bank_code_64_against_the_replica():
    states = bank_states(units=3.3 / 64)
    figures = post.module_figures(waveforms(2e-6, 2e-6), VDD, NOMINALS | {"c_bank": states[7]}, states)
    assert figures["c_bank64_pf"] == pytest.approx(states[7])
    off_64 = post.bank.LOWER_DRAIN_SHARE * states[0]
    assert figures["bank64_rep_ratio"] == pytest.approx((states[7] - off_64) / 3.3, rel=1e-4)


def test_nominal_offset_takes_the_larger_count_offset():
    low = post.module_figures(waveforms(2e-6, 2e-6), VDD, NOMINALS | {"mos": 512.4, "mim": 511.2}, ideal_bank(3.3))
    high = post.module_figures(waveforms(2e-6, 2e-6), VDD, NOMINALS | {"mos": 510.6, "mim": 512.3}, ideal_bank(3.3))
    assert low["nominal_offset_counts"] == pytest.approx(0.8, abs=1e-3)
    assert high["nominal_offset_counts"] == pytest.approx(1.4, abs=1e-3)


# ------------------------------------------------------------------------------
# Separate resistor bank and ring resistor
# ------------------------------------------------------------------------------

LEG_US = 50.0


def rbank_states(scale=1.0, g0=0.001):
    """The resistor bank's states, code 0 and then each bit alone, in uS, for legs of 20 kOhm x scale."""
    return [g0] + [g0 + 2 ** bit * LEG_US / scale for bit in range(7)]


def rbank_current(states, ring_ohm=92.5e3, share_pct=0.2):
    """The resistor bank's and the ring resistor's probes, with bit 6's switch at share_pct while it is on."""
    time = np.arange(0, 72e-6 + 1e-9, 5e-9)
    index = np.clip(((time - 10e-9) // 9e-6).astype(int), 0, 7)
    # a settling tail at the start of each state, outside the read window
    since = time - 9e-6 * index
    tail = 1 + 0.5 * np.exp(-since / 50e-9)
    common = 0.556 * VDD
    switch = np.where(index == 7, share_pct / 100 * 10e-3, 5e-3)
    return {"time": time, "i(vrb)": 10e-3 * 1e-6 * np.array(states)[index] * tail,
            "i(vgb)": 10e-3 / ring_ohm + 0 * time, "v(ra)": common + 10e-3 + 0 * time, "v(rb)": common + 0 * time,
            "v(xrbank.p6_0)": common + switch}


RESISTOR_NOMINALS = {"mos": 512.0, "r_rbank": 20e3 / 64, "r_ring": 92.5e3, "c_bank": 3.3}


def test_rbank_states_read_back_in_their_own_windows():
    states = rbank_states()
    assert post.rbank_conductances(rbank_current(states)) == pytest.approx(states, rel=1e-6)
    assert post.rbank_conductances(rbank_current(states[::-1])) == pytest.approx(states[::-1], rel=1e-6)


def test_switch_share_read_while_bit_6_is_on_alone():
    assert post.rbank_share(rbank_current(rbank_states(), share_pct=0.26)) == pytest.approx(0.26, rel=1e-9)
    columns = rbank_current(rbank_states())
    columns["v(ra)"] = columns["v(rb)"]
    with pytest.raises(measure.MeasureError):
        post.rbank_share(columns)
    del columns["v(xrbank.p6_0)"]
    with pytest.raises(measure.MeasureError):
        post.rbank_share(columns)


def test_ring_resistance_known_answer():
    assert post.ring_resistance(rbank_current(rbank_states(), 101.75e3)) == pytest.approx(101.75e3, rel=1e-9)


def test_rbank_without_its_current_fails():
    columns = rbank_current(rbank_states())
    del columns["i(vrb)"]
    with pytest.raises(measure.MeasureError):
        post.rbank_conductances(columns)


def test_rbank_state_that_does_not_conduct_fails():
    states = rbank_states()
    states[4] = 0.0
    with pytest.raises(measure.MeasureError):
        post.rbank_conductances(rbank_current(states))


def test_ring_resistor_without_current_fails():
    columns = rbank_current(rbank_states())
    columns["i(vgb)"] = -columns["i(vgb)"]
    with pytest.raises(measure.MeasureError):
        post.ring_resistance(columns)
    del columns["i(vgb)"]
    with pytest.raises(measure.MeasureError):
        post.ring_resistance(columns)


def test_high_resistance_raises_the_code():
    # count 563 against 512 gives gamma 1.0996 and code 70; legs 10% high give
    # 64 x 1.1 / 70 of the typical bank
    figures = {"count_mos": 563, "c_bank_pf": 3.3 * 0.99}
    found = post.resistor_figures(figures, RESISTOR_NOMINALS, rbank_states(1.1), 1.1 * 92.5e3)
    assert found["gamma"] == pytest.approx(563 / 512)
    assert found["rcode"] == 70
    assert found["r_rbank_ohm"] == pytest.approx(1.1 * 20e3 / 70, rel=1e-4)
    assert found["rbank_err_pct"] == pytest.approx(100 * (64 * 1.1 / 70 - 1), abs=2e-3)
    assert found["rc_err_pct"] == pytest.approx(100 * (64 * 1.1 / 70 * 0.99 - 1), abs=2e-3)
    assert found["gamma_err_pct"] == pytest.approx(100 * (563 / 512 / 1.1 - 1))
    assert found["r_rbank64_ohm"] == pytest.approx(1.1 * 20e3 / 64, rel=1e-4)
    assert found["r_ring_kohm"] == pytest.approx(101.75)


def test_low_resistance_lowers_the_code():
    # count 460 gives 57.5, which rounds up to 58
    figures = {"count_mos": 460, "c_bank_pf": 3.3}
    found = post.resistor_figures(figures, RESISTOR_NOMINALS, rbank_states(0.9), 0.9 * 92.5e3)
    assert found["rcode"] == 58
    assert found["rbank_err_pct"] == pytest.approx(100 * (64 * 0.9 / 58 - 1), abs=2e-3)
    assert found["rbank_err_pct"] < -0.6
    assert found["gamma_err_pct"] == pytest.approx(100 * (460 / 512 / 0.9 - 1))


def test_resistor_figures_without_constants_or_counts_are_nan():
    figures = {"count_mos": 563, "c_bank_pf": 3.3}
    found = post.resistor_figures(figures, RESISTOR_NOMINALS | {"r_rbank": None}, rbank_states(), 92.5e3)
    assert math.isnan(found["rbank_err_pct"]) and math.isnan(found["rc_err_pct"])
    assert found["r_rbank64_ohm"] == pytest.approx(20e3 / 64, rel=1e-4)
    found = post.resistor_figures({"count_mos": math.nan, "c_bank_pf": 3.3}, RESISTOR_NOMINALS, rbank_states(), 92.5e3)
    assert math.isnan(found["rcode"])
