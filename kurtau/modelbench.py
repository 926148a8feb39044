# ==============================================================================
# modelbench.py : block runs at one corner, the model, and its figures
# ==============================================================================
"""Run as python3 -m kurtau.modelbench from the project root, as signoff's model command."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from kurtau import measure, model, post

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
COSIM_IMAGE = ROOT / "build" / "rtl" / "kurtau_seq_cosim.vvp"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# The bench's clock (d_osc, init_phase 0) rises half a period after time 0.
# A sequencer output crosses half the supply 0.9 ns after its clock edge
# (0.4 ns of d_cosim delay and half of the bridge's 1 ns edge).
CLOCK_TO_OUTPUT = 0.9e-9
CMP_AMPLITUDES = {"full": 0.150, "half": 0.075}
OTA_FIT_BAND = (100e3, 20e6)
RING_BAND = (300e3, 1.2e6)
FIT_TOLERANCE = 0.15


class BenchError(RuntimeError):
    """A block run failed or left no usable output."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def compose(deck, header, netlist):
    """The deck with the corner's header and cells, its own includes inlined.

    The co-simulation image is read from the run folder, because ngspice lowers the case of
    sim_args and the project's path may hold capitals.
    """
    def inline(path, seen):
        lines = []
        for line in path.read_text().splitlines():
            match = re.match(r"(?i)^\s*\.include\s+(\S+)\s*$", line)
            if match:
                child = (path.parent / match[1]).resolve()
                if child in seen:
                    raise BenchError(f"{path} includes {child} twice")
                lines += inline(child, seen | {child})
            else:
                lines.append(line.replace("$ROOT/build/rtl/kurtau_seq_cosim.vvp", "./cosim.vvp"))
        return lines

    body = inline(Path(deck), frozenset())
    return "\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:]]) + "\n"


def simulate(name, folder, header, netlist):
    """Run benches/NAME.sp in folder; its log is NAME.log."""
    deck = folder / f"{name}.sp"
    deck.write_text(compose(BENCHES / f"{name}.sp", header, netlist))
    log = folder / f"{name}.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"(?i)^\s*error\s*:", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice {name} failed (exit {done.returncode}): {' | '.join(errors[:3]) or 'see ' + log.name}")
    return log


# ------------------------------------------------------------------------------
# Readings of the block runs
# ------------------------------------------------------------------------------

def complex_column(columns, stem, real="r", imaginary="i"):
    return measure.column(columns, f"{stem}{real}") + 1j * measure.column(columns, f"{stem}{imaginary}")


def read_otas(columns):
    """Fitted open-loop gain and measured input admittance of each OTA loop (q1m ... q3)."""
    frequency = measure.column(columns, "frequency")
    band = (frequency >= OTA_FIT_BAND[0]) & (frequency <= OTA_FIT_BAND[1])
    ring = (frequency >= RING_BAND[0]) & (frequency <= RING_BAND[1])
    otas, inputs = {}, {}
    for loop in ("q1m", "q1c", "q2m", "q2c", "q3"):
        # The input is driven 1 V above the virtual ground, so the output is -A.
        gain = -complex_column(columns, f"{loop}_a")
        otas[loop] = model.fit_ota(frequency[band], gain[band])
        error = model.fit_error(otas[loop], frequency[ring], gain[ring])
        if error > FIT_TOLERANCE:
            raise BenchError(f"the fit of {loop} misses its gain by {100 * error:.1f}% near the oscillation")
        inputs[loop] = model.Admittance.of(frequency, complex_column(columns, f"{loop}_y"))
    return otas, inputs


CORE_ADMITTANCES = ("yf1", "yr1", "yt1", "yf2", "yr2", "yt2", "y3", "y4", "yt3")


def read_core(columns):
    frequency = measure.column(columns, "frequency")
    return {path: {name: model.Admittance.of(frequency, complex_column(columns, f"{path}_{name}_"))
                   for name in CORE_ADMITTANCES} for path in ("m", "c")}


def read_comparator(columns, supply):
    """Delay from the inputs' rising zero crossing to the buffered output's rise, at two slopes."""
    time = measure.column(columns, "time")
    found = {}
    for tag, prefix in (("full", "f"), ("half", "h")):
        difference = measure.column(columns, f"v(p{prefix})") - measure.column(columns, f"v(n{prefix})")
        zeros = measure.crossings(time, difference, 0.0)
        rises = measure.crossings(time, measure.column(columns, f"v(out{prefix})"), supply / 2)
        zeros = zeros[(zeros > 3e-6) & (zeros < time[-1] - 1e-6)]
        if zeros.size < 2 or rises.size < 2:
            raise BenchError(f"the comparator at {tag} amplitude made too few edges")
        delays, slopes = [], []
        for zero in zeros:
            later = rises[rises > zero]
            if later.size == 0:
                raise BenchError(f"the comparator at {tag} amplitude missed an edge at {zero:.4g} s")
            delays.append(later[0] - zero)
            slopes.append((np.interp(zero + 1e-9, time, difference) - np.interp(zero - 1e-9, time, difference)) / 2e-9)
        found[tag] = (float(np.mean(slopes)), float(np.mean(delays)))
    return model.Comparator.from_two(*found["full"], *found["half"])


def read_noise(columns):
    """Frequencies and noise density (V^2/Hz) of the opened ring's output."""
    frequency = measure.column(columns, "frequency")
    spectrum = measure.column(columns, "onoise_spectrum")
    if frequency.size < 2 or np.any(spectrum <= 0):
        raise BenchError("the noise run gave no positive noise density")
    return frequency, spectrum ** 2


def transistor_counts(columns, supply):
    """Counts, counted windows and clock phase of the module run."""
    figures = post.run_figures(columns, supply, post.nominals())
    windows = post.counted_windows(columns, supply)
    period = 1 / model.CLOCK_HZ
    phase = (windows["switch"] - CLOCK_TO_OUTPUT) % period
    for path in ("mos", "mim"):
        start, end = windows[f"{path}_start"], windows[f"{path}_end"]
        again = model.count(start, (end - start) / model.COUNTED_CYCLES, phase)
        if again != figures[f"count_{path}"]:
            raise BenchError(f"the clock phase {phase * 1e9:.3f} ns gives a {path} count of {again}, "
                             f"where the sequencer latched {figures[f'count_{path}']:.0f}")
    return figures, windows, phase


# ------------------------------------------------------------------------------
# Model at one corner
# ------------------------------------------------------------------------------

def ring_of(path, core, otas, inputs):
    y = core[path]
    stages = (model.Stage(y["yr1"], y["yf1"], model.add(y["yt1"], inputs[f"q1{path}"]), otas[f"q1{path}"], True),
              model.Stage(y["yr2"], y["yf2"], model.add(y["yt2"], inputs[f"q2{path}"]), otas[f"q2{path}"], True),
              model.Stage(y["y3"], y["y4"], model.add(y["yt3"], inputs["q3"]), otas["q3"], False))
    return model.Ring(stages)


def solve_path(ring, core_path):
    w = 2 * math.pi * 500e3
    r = 1 / core_path["yr1"](w).real
    c = core_path["yf1"](w).imag / w
    return model.oscillation(ring, 1 / (r * c), 1 / r)


def figures(readings):
    """Every printed figure of the model bench, and the parameters of the long records."""
    otas, inputs = readings["otas"]
    core, comparator = readings["core"], readings["comparator"]
    counts, windows, phase = readings["module"]
    nominals = post.nominals()

    found, record = {}, {"clock_phase_s": phase}
    periods = {}
    for path, name in (("m", "mos"), ("c", "mim")):
        ring = ring_of(path, core, otas, inputs)
        result = solve_path(ring, core[path])
        inverter = ring.stages[2].gain(result.w, 0.0)
        amplitude = 1e-3 * counts[f"amp_{name}_mv"] * abs(1 - inverter)
        slope = amplitude * result.w
        delay = comparator.delay(slope)
        periods[name] = result.period
        density = float(np.interp(result.frequency, *readings["noise"]))
        sigma = model.count_jitter(density, 1e-3 * counts[f"amp_{name}_mv"], result.period)
        found |= {f"f_{name}_khz": result.frequency / 1e3, f"g_lim_{name}_us": result.conductance * 1e6,
                  f"period_err_{name}_pct": 100 * (result.period * model.COUNTED_CYCLES * model.CLOCK_HZ
                                                   / counts[f"cycles_{name}"] - 1),
                  f"cmp_delay_{name}_ns": delay * 1e9,
                  f"count_jitter_{name}_estimate": sigma * model.CLOCK_HZ}
        start = windows[f"{name}_start"]
        found[f"count_{name}_model"] = int(model.count(start, result.period, phase))
        record |= {f"period_{name}_s": result.period, f"jitter_{name}_s": sigma, f"start_{name}_s": start}

    ratio_model = found["count_mos_model"] / found["count_mim_model"]
    ratio_transistor = counts["count_mos"] / counts["count_mim"]
    c_mos_ratio = counts["c_mos_pf"] / nominals["c_mos"]
    c_rep_ratio = counts["c_rep_pf"] / nominals["c_rep"]
    errors = [model.tracking_error_pct(found["count_mos_model"], found["count_mim_model"], target,
                                       c_mos_ratio, c_rep_ratio, nominals) for target in model.CODES]
    found |= {"count_mos": counts["count_mos"], "count_mim": counts["count_mim"],
              "ratio_err_pct": 100 * (ratio_model / ratio_transistor - 1),
              "codes_err_pct": model.worst(errors),
              "ota_gbw_mhz": min(otas[loop].gbw_hz for loop in ("q1m", "q1c", "q2m", "q2c")) / 1e6,
              "inv_gbw_mhz": otas["q3"].gbw_hz / 1e6}
    if nominals["r_ring"] is None:
        raise BenchError("the firmware constants hold no typical ring resistance (make nominal)")
    terms = model.gamma_terms(counts["cycles_mos"], counts["count_mos"], nominals["mos"], c_mos_ratio,
                              1e3 * counts["r_ring_kohm"] / nominals["r_ring"])
    found |= terms | {"rbank_switch_pct": counts["rbank_share_pct"], "rbank_err_pct": counts["rbank_err_pct"],
                      "rbank_rest_pct": 100 * ((1 + counts["rbank_err_pct"] / 100)
                                               / (1 + terms["rbank_expected_pct"] / 100) - 1)}
    record |= {"c_mos_ratio": c_mos_ratio, "c_rep_ratio": c_rep_ratio, "nominals": nominals,
               "count_mos": int(counts["count_mos"]), "count_mim": int(counts["count_mim"])}
    return found, record


def run(folder, header, netlist, supply):
    (folder / ".spiceinit").write_text(SPICEINIT)
    if not COSIM_IMAGE.is_file():
        raise BenchError(f"{COSIM_IMAGE} is missing (make rtl)")
    shutil.copyfile(COSIM_IMAGE, folder / "cosim.vvp")
    for name in ("model_ota", "model_core", "model_cmp", "model_noise", "module"):
        simulate(name, folder, header, netlist)
    readings = {"otas": read_otas(measure.read_wrdata(folder / "model_ota.dat")),
                "core": read_core(measure.read_wrdata(folder / "model_core.dat")),
                "comparator": read_comparator(measure.read_wrdata(folder / "model_cmp.dat"), supply),
                "noise": read_noise(measure.read_wrdata(folder / "model_noise.dat")),
                "module": transistor_counts(measure.read_wrdata(folder / "module.dat"), supply)}
    found, record = figures(readings)
    (folder / "model.json").write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return found


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"modelbench: the signoff environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        found = run(folder, header, netlist, supply)
    except (BenchError, measure.MeasureError, model.ModelError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not math.isfinite(value):
            print(f"modelbench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
