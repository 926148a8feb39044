# ==============================================================================
# post.py : figures of the kurtau testbenches from their waveforms
# ==============================================================================
"""Run as python3 -m kurtau.post BENCH after ngspice, with SIGNOFF_DIR and SIGNOFF_VDD set."""

import math
import os
import sys
from pathlib import Path

import numpy as np

import kurtau
from kurtau import bank, measure, nominal, rbank

CLOCK_HZ = 32e6
OSCILLATION_HZ = 500e3
COUNTED_CYCLES = 8
DISCARDED_CYCLES = 2
TARGET_CODE = 64
NAN = float("nan")


def _supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise measure.MeasureError("SIGNOFF_VDD is not set to a number") from None


# ------------------------------------------------------------------------------
# Module testbench
# ------------------------------------------------------------------------------

PROBE_VOLTS = 10e-3
PROBE_WINDOW = (2e-6, 42e-6)
BANK_STATE = 9e-6
BANK_WINDOW = 8e-6


def module_figures(columns, supply, nominals, bank_runs):
    """Every figure of the module testbench. Missing edges give nan, not an error.

    bank_runs holds the separate bank's capacitances in pF, code 0 first and
    then each bit alone.
    """
    time = measure.column(columns, "time")
    half = supply / 2
    figures = {f"c_{name}_pf": 1e12 * measure.capacitance(time, measure.column(columns, f"i(vb{probe})"), PROBE_VOLTS,
                                                             OSCILLATION_HZ, *PROBE_WINDOW)
               for name, probe in (("mos", "m"), ("rep", "r"))}
    if not all(figures[name] > 0 for name in figures):
        raise measure.MeasureError(f"an ac capacitance is not positive: {figures}")

    started = measure.crossings(time, measure.column(columns, "v(start)"), half)
    if started.size != 1:
        raise measure.MeasureError(f"START rose {started.size} times, not once")
    start = float(started[0])
    valid = measure.crossings(time, measure.column(columns, "v(valid)"), half)
    valid = valid[valid > start]
    figures["c_bank64_pf"] = bank.at_code(bank_runs[0], bank_runs[1:], TARGET_CODE)
    figures["bank64_rep_ratio"] = (figures["c_bank64_pf"] - bank.off_bits_at_msb(bank_runs[0])) / figures["c_rep_pf"]
    names = ("count_mos", "count_mim", "count_ratio", "lambda", "code", "t_valid_us", "idd_meas_ua", "track_err_pct",
             "abs_err_pct", "lambda_err_pct", "amp_mos_mv", "amp_mim_mv", "mid_mv", "cycles_mos", "cycles_mim",
             "c_bank_pf", "nominal_offset_counts")
    figures |= dict.fromkeys(names, NAN)
    if valid.size == 0:
        return figures
    done = float(valid[0])
    figures["t_valid_us"] = (done - start) * 1e6

    # Counts latched by the sequencer
    final = ([measure.column(columns, f"v(cm{bit})")[-1] for bit in range(10)],
             [measure.column(columns, f"v(cn{bit})")[-1] for bit in range(10)])
    count_mos, count_mim = (measure.decode(levels, supply) for levels in final)
    figures |= {"count_mos": count_mos, "count_mim": count_mim}

    # Counted windows from the comparator edges
    windows = counted_windows(columns, supply)
    mos_start, mos_end, mim_start, mim_end = (windows[name] for name in ("mos_start", "mos_end", "mim_start", "mim_end"))
    figures["cycles_mos"] = (mos_end - mos_start) * CLOCK_HZ
    figures["cycles_mim"] = (mim_end - mim_start) * CLOCK_HZ
    for name, count in (("mos", count_mos), ("mim", count_mim)):
        if abs(figures[f"cycles_{name}"] - count) > 2:
            raise measure.MeasureError(f"the {name} count {count} disagrees with its edges ({figures[f'cycles_{name}']:.1f})")

    output = measure.column(columns, "v(xdut.o2)")
    mos_period, mim_period = (mos_end - mos_start) / COUNTED_CYCLES, (mim_end - mim_start) / COUNTED_CYCLES
    figures["amp_mos_mv"] = 1e3 * measure.amplitude(time, output, mos_start, mos_start + mos_period)
    figures["amp_mim_mv"] = 1e3 * measure.amplitude(time, output, mim_start, mim_start + mim_period)
    middle = measure.column(columns, "v(xdut.mid1)")
    figures["mid_mv"] = 1e3 * measure.mean(time, middle, mos_start, mos_start + mos_period)
    figures["idd_meas_ua"] = -1e6 * measure.mean(time, measure.column(columns, "i(vsup)"), mos_start, done)
    figures["count_ratio"] = count_mos / count_mim if count_mim else NAN

    # Firmware arithmetic against the ac capacitances
    if any(nominals.get(name) is None for name in ("mos", "mim", "c_mos", "c_rep", "c_bank")) or not count_mos or not count_mim:
        return figures
    offsets = (figures["cycles_mos"] - nominals["mos"], figures["cycles_mim"] - nominals["mim"])
    figures["nominal_offset_counts"] = max(offsets, key=abs)
    lam = kurtau.lam(count_mim, nominals["mim"], count_mos, nominals["mos"])
    code = kurtau.code(lam, TARGET_CODE)
    rep = figures["c_rep_pf"] / nominals["c_rep"]
    ref = figures["c_mos_pf"] / nominals["c_mos"]
    figures["c_bank_pf"] = bank.at_code(bank_runs[0], bank_runs[1:], code)
    scaled = figures["c_bank_pf"] / nominals["c_bank"]
    figures |= {"lambda": lam, "code": code,
                "track_err_pct": 100 * (scaled / ref - 1),
                "abs_err_pct": 100 * (scaled - 1),
                "lambda_err_pct": 100 * (lam / (ref / rep) - 1)}
    return figures


def bank_capacitances(columns):
    """The separate bank's capacitances in pF: code 0, then bits 0 to 6 alone.

    The bank holds each state for BANK_STATE s, and the last BANK_WINDOW s of
    each, whole periods of the probe sine, give its capacitance.
    """
    time = measure.column(columns, "time")
    current = measure.column(columns, "i(vkt)")
    values = []
    for state in range(1 + bank.BITS):
        stop = (state + 1) * BANK_STATE
        values.append(1e12 * measure.capacitance(time, current, PROBE_VOLTS, OSCILLATION_HZ, stop - BANK_WINDOW, stop))
    if not all(value > 0 for value in values):
        raise measure.MeasureError(f"a bank capacitance is not positive: {values}")
    return values


def bank_states(columns, name):
    """Mean of a probe current over the last BANK_WINDOW s of each bank state, in A."""
    time = measure.column(columns, "time")
    current = measure.column(columns, name)
    return [measure.mean(time, current, (state + 1) * BANK_STATE - BANK_WINDOW, (state + 1) * BANK_STATE)
            for state in range(1 + bank.BITS)]


def rbank_conductances(columns):
    """The separate resistor bank's DC conductances in uS: code 0, then bits 0 to 6 alone."""
    values = [1e6 * current / PROBE_VOLTS for current in bank_states(columns, "i(vrb)")]
    if not all(value > 0 for value in values[1:]):
        raise measure.MeasureError(f"a resistor bank state does not conduct: {values}")
    return values


def ring_resistance(columns):
    """The separate ring resistor's DC resistance in Ohm, over the bank's whole sequence."""
    time = measure.column(columns, "time")
    current = measure.mean(time, measure.column(columns, "i(vgb)"), BANK_STATE - BANK_WINDOW, (1 + bank.BITS) * BANK_STATE)
    if not current > 0:
        raise measure.MeasureError(f"the ring resistor carries {current} A")
    return PROBE_VOLTS / current


def rbank_share(columns):
    """The switch segment's share of bit 6's first leg, in percent, while bit 6 is on alone."""
    time = measure.column(columns, "time")
    stop = (1 + bank.BITS) * BANK_STATE
    across = measure.mean(time, measure.column(columns, "v(ra)") - measure.column(columns, "v(rb)"), stop - BANK_WINDOW, stop)
    switch = measure.mean(time, measure.column(columns, "v(xrbank.p6_0)") - measure.column(columns, "v(rb)"),
                          stop - BANK_WINDOW, stop)
    if not across > 0:
        raise measure.MeasureError(f"the resistor bank has {across} V across it")
    return 100 * switch / across


def resistor_figures(figures, nominals, conductances, ring_ohm):
    """The resistor benchmark's figures from the module figures and the separate banks.

    gamma = mos/mos_nom sets the resistor bank's code, whose resistance is held
    to the typical bank at code 64, and with the MIM bank at the run's own code
    M to the typical time constant.
    """
    found = {"r_rbank64_ohm": 1e6 * rbank.resistance(conductances[0], conductances[1:], TARGET_CODE),
             "r_ring_kohm": ring_ohm / 1e3}
    names = ("gamma", "rcode", "r_rbank_ohm", "rbank_err_pct", "rc_err_pct", "gamma_err_pct")
    found |= dict.fromkeys(names, NAN)
    count_mos = figures["count_mos"]
    wanted = ("mos", "r_rbank", "r_ring", "c_bank")
    if any(nominals.get(name) is None for name in wanted) or not count_mos > 0 or not figures["c_bank_pf"] > 0:
        return found
    gamma = kurtau.gamma(count_mos, nominals["mos"])
    code = kurtau.rcode(gamma, TARGET_CODE)
    resistance = 1e6 * rbank.resistance(conductances[0], conductances[1:], code)
    held = resistance / nominals["r_rbank"]
    found |= {"gamma": gamma, "rcode": code, "r_rbank_ohm": resistance,
              "rbank_err_pct": 100 * (held - 1),
              "rc_err_pct": 100 * (held * figures["c_bank_pf"] / nominals["c_bank"] - 1),
              "gamma_err_pct": 100 * (gamma / (ring_ohm / nominals["r_ring"]) - 1)}
    return found


def counted_windows(columns, supply):
    """Comparator edges that start and end each count, the path switch and VALID, in seconds."""
    time = measure.column(columns, "time")
    half = supply / 2
    start = measure.first_after(measure.crossings(time, measure.column(columns, "v(start)"), half), 0.0)
    valid = measure.crossings(time, measure.column(columns, "v(valid)"), half)
    done = measure.first_after(valid, start)
    edges = measure.crossings(time, measure.column(columns, "v(cmp)"), half)
    switched = measure.first_after(measure.crossings(time, measure.column(columns, "v(sel_mim)"), half), start)
    mos_end = measure.last_before(edges, switched)
    mim_end = measure.last_before(edges, done)
    mos_index, mim_index = int(list(edges).index(mos_end)), int(list(edges).index(mim_end))
    if mos_index < COUNTED_CYCLES or mim_index - mos_index != COUNTED_CYCLES + DISCARDED_CYCLES:
        raise measure.MeasureError(f"the comparator edges do not frame 8, 2 and 8 cycles ({mos_index}, {mim_index})")
    return {"mos_start": float(edges[mos_index - COUNTED_CYCLES]), "mos_end": float(mos_end),
            "mim_start": float(edges[mim_index - COUNTED_CYCLES]), "mim_end": float(mim_end),
            "switch": float(switched), "done": float(done)}


def nominals():
    return {"mos": nominal.MOS_NOM, "mim": nominal.MIM_NOM, "c_mos": nominal.C_MOS_NOM_PF, "c_rep": nominal.C_REP_NOM_PF,
            "c_bank": getattr(nominal, "C_BANK_NOM_PF", None), "r_rbank": getattr(nominal, "R_RBANK_NOM_OHM", None),
            "r_ring": getattr(nominal, "R_RING_NOM_OHM", None)}


def run_figures(columns, supply, constants):
    """Every figure of one module run: the module's, then the resistor benchmark's."""
    figures = module_figures(columns, supply, constants, bank_capacitances(columns))
    figures |= resistor_figures(figures, constants, rbank_conductances(columns), ring_resistance(columns))
    figures["rbank_share_pct"] = rbank_share(columns)
    return figures


def module(folder):
    return run_figures(measure.read_wrdata(folder / "module.dat"), _supply(), nominals())


# ------------------------------------------------------------------------------
# Start-up testbench
# ------------------------------------------------------------------------------

SETTLED_CYCLES = 5
AMPLITUDE_AT = 12e-6


def startup_figures(columns, supply, current_name, ramp=None):
    """Bias settling and the amplitude 12 us after pd is released, against the last cycles.

    With ramp given, pd is expected to stay low, and times count from the end of the ramp.
    """
    time = measure.column(columns, "time")
    falls = measure.crossings(time, measure.column(columns, "v(pd)"), supply / 2, rising=False)
    if ramp is None and falls.size != 1:
        raise measure.MeasureError(f"pd fell {falls.size} times, not once")
    if ramp is not None and falls.size:
        raise measure.MeasureError("pd was to stay low, and it fell")
    release = float(falls[0]) if ramp is None else ramp
    current = measure.column(columns, current_name)
    final = measure.mean(time, current, time[-1] - 5e-6, time[-1])
    settle = measure.settling(time, current, release, final, 0.05)

    output = measure.column(columns, "v(xdut.o2)")
    middle = measure.mean(time, output, time[-1] - 10e-6, time[-1])
    edges = measure.crossings(time, output, middle)
    if edges.size < SETTLED_CYCLES + 2:
        return {"bias_settle_us": settle * 1e6, "amp_err_pct": NAN, "amp_final_mv": NAN}
    last = edges[-SETTLED_CYCLES - 1:]
    final_amplitude = sum(measure.amplitude(time, output, first, second) for first, second in zip(last, last[1:])) / SETTLED_CYCLES
    period = (last[-1] - last[0]) / SETTLED_CYCLES
    moment = release + AMPLITUDE_AT
    early = measure.amplitude(time, output, moment, moment + period)
    return {"bias_settle_us": settle * 1e6, "amp_err_pct": 100 * (early / final_amplitude - 1),
            "amp_final_mv": 1e3 * final_amplitude, "amp_12us_mv": 1e3 * early}


def startup(folder):
    columns = measure.read_wrdata(folder / "startup.dat")
    current = [name for name in columns if name.startswith("i(")]
    if len(current) != 1:
        raise measure.MeasureError("startup.dat holds no single probe current")
    held = float(os.environ.get("SIGNOFF_PDHOLD", "1"))
    ramp = None if held else float(os.environ["SIGNOFF_TRAMP"])
    return startup_figures(columns, _supply(), current[0], ramp)


# ------------------------------------------------------------------------------
# Stability testbench
# ------------------------------------------------------------------------------

LOOPS = {"p1m": "int1", "p1c": "int1", "p2m": "int2", "p2c": "int2", "p3": "inv", "pb": "buf"}
OPEN_LOOPS = ("q1m", "q1c", "q2m", "q2c")
GBW_HZ = 1e6


def tian(v1, i2):
    """Loop gain from the probe's two runs, by Middlebrook's double injection as Tian places it.

    The probe is a 0 V source from the load side (+) to the driver side (-), whose current i flows
    from + to - as ngspice gives it, and a current source into the driver side. Run 1 injects 1 V
    (v1 is the driver-side voltage), run 2 injects 1 A (i2 is the probe current).
    """
    voltage_ratio = -v1 / (v1 + 1)
    current_ratio = (i2 + 1) / -i2
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, gain):
    """Unity-gain frequency and phase margin in degrees of a loop gain T (positive at low frequency)."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("a loop gain needs three or more rising frequencies")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise measure.MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, so it has no crossover")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise measure.MeasureError("the loop gain never falls below 1")
    k = int(below[0])
    log_f = np.interp(0.0, [np.log(magnitude[k]), np.log(magnitude[k - 1])], [np.log(frequency[k]), np.log(frequency[k - 1])])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise measure.MeasureError(f"the loop gain starts at {phase[0]:.0f} degrees, so it is not a negative feedback loop")
    crossing = np.interp(log_f, np.log(frequency), phase)
    return float(np.exp(log_f)), float(180 + crossing)


def gain_bandwidth(frequency, gain, at=OSCILLATION_HZ):
    """|T| x f at the oscillation frequency: the loop's gain-bandwidth product where it counts."""
    frequency = np.asarray(frequency, float)
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"the loop gain does not reach {at:.3g} Hz")
    magnitude = np.interp(np.log(at), np.log(frequency), np.log(np.abs(np.asarray(gain, complex))))
    return float(np.exp(magnitude) * at)


def stability_figures(columns):
    frequency = measure.column(columns, "frequency")
    figures = []
    for probe, loop in LOOPS.items():
        gain = tian(measure.phasor(columns, f"{probe}_v1"), measure.phasor(columns, f"{probe}_i2"))
        unity, phase = margin(frequency, gain)
        figures += [(f"pm_{loop}_deg", phase), (f"f_{loop}_mhz", unity / 1e6),
                    (f"gbw_{loop}_mhz", gain_bandwidth(frequency, gain) / 1e6)]
    for probe in OPEN_LOOPS:
        # The OTA's input is driven 1 V above its virtual ground, so its output is -A.
        gain = -measure.phasor(columns, f"{probe}_a")
        figures += [("ota_gbw_mhz", gain_bandwidth(frequency, gain, GBW_HZ) / 1e6),
                    ("ota_fu_mhz", margin(frequency, gain)[0] / 1e6)]
    return figures


def stability(folder):
    return stability_figures(measure.read_wrdata(folder / "stability.dat"))


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

BENCHES = {"module": module, "startup": startup, "stability": stability}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m kurtau.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except measure.MeasureError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in (figures.items() if isinstance(figures, dict) else figures):
        print(f"{name} = {value:.9g}" if math.isfinite(value) else f"{name} = nan")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
