#!/usr/bin/env python3
# ==============================================================================
# datasheet.py : datasheet and its plots from the sign-off run
# ==============================================================================
"""python3 tools/datasheet.py : writes doc/datasheet.rst, doc/corners.png and doc/typ_waveforms.png."""

import csv
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kurtau import measure, nominal  # noqa: E402

RUN = ROOT / "build" / "signoff" / "kurtau"
CORE_RUN = ROOT / "build" / "signoff" / "kurtau_core"
BANK_RUN = ROOT / "build" / "signoff" / "kurtau_bank"
BANK_CORNERS = ("tt", "ss_cold", "ff_hot")
BANK_RUN_NAME = "signoff run signoff/kurtau_bank.toml"
RBANK_RUN = ROOT / "build" / "signoff" / "kurtau_rbank"
RBANK_CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot_low_r")
RBANK_RUN_NAME = "signoff run signoff/kurtau_rbank.toml"
RBANK_CROSSINGS = ROOT / "doc" / "records" / "crossings_rbank.txt"
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_cold_low_rc")
RUN_NAME = "signoff run signoff/kurtau.toml"
CORE_RUN_NAME = "signoff run signoff/kurtau_core.toml"

SOURCES = {"module": "extracted blocks and banks", "extracted": "extracted blocks and banks",
           "startup": "extracted blocks", "stability": "extracted blocks", "powerdown": "extracted blocks",
           "bank": "extracted bank", "rbank": "extracted resistor bank", "core": "extracted layout",
           "ota": "extracted OTA", "cmp": "extracted comparator", "bias": "extracted bias", "vcm": "extracted divider",
           "model": "model", "logic": "RTL in Icarus", "flow": "routed sequencer"}

# Drawn cells after the core and the banks, each with its own configuration
BLOCKS = ("kurtau_ota", "kurtau_cmp", "kurtau_bias", "kurtau_vcm")
LAYOUTS = ("kurtau_core", "kurtau_bank", "kurtau_rbank") + BLOCKS


class DatasheetError(RuntimeError):
    """An input of the datasheet is missing or unreadable."""


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def rows_of(*configurations):
    """Every [[spec]] row of the configurations and their includes, in order."""
    rows = []
    for path in configurations:
        text = tomllib.loads(path.read_text())
        if "include" in text:
            rows += rows_of(ROOT / text["include"])
        rows += text.get("spec", [])
    return rows


def values_of(path):
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run {RUN_NAME} first")
    found = {}
    with path.open() as table:
        for line in csv.DictReader(table):
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: row {line['row']} at {line['where']} is not a number") from None
            found.setdefault(line["row"], []).append((line["where"], value))
    return found


def corner_figures(corner):
    folder = RUN / "spec" / "module" / corner
    figures = measure.read_run(folder)
    for name in ("count_mos", "count_mim", "track_err_pct", "lambda", "code", "t_valid_us", "gamma", "rcode",
                 "rbank_err_pct", "rc_err_pct", "gamma_err_pct"):
        if name not in figures:
            raise DatasheetError(f"{folder} printed no {name}")
    return figures


def bank_figures(corner):
    """The bank testbench's figures and its capacitance at every code, at one corner."""
    folder = BANK_RUN / "spec" / "bank" / corner
    figures = measure.read_run(folder)
    for name in ("dnl_lsb", "inl_lsb", "lsb_ff", "p0_ff", "p64_ff", "c64_ff", "superposition_ff"):
        if name not in figures:
            raise DatasheetError(f"{folder} printed no {name}")
    table = measure.read_wrdata(folder / "bank.dat")
    codes = measure.column(table, "code")
    if codes.size != 128 or any(codes != range(128)):
        raise DatasheetError(f"{folder / 'bank.dat'} does not hold codes 0 to 127 in order")
    return figures | {"c127_ff": float(measure.column(table, "c_ff")[127])}


def rbank_figures(corner):
    """The resistor bank testbench's figures at one corner."""
    folder = RBANK_RUN / "spec" / "rbank" / corner
    figures = measure.read_run(folder)
    for name in ("dnl_lsb", "inl_lsb", "lsb_us", "r64_ohm", "share_pct", "superposition_lsb"):
        if name not in figures:
            raise DatasheetError(f"{folder} printed no {name}")
    return figures


TERMS = ("gamma_err_pct", "gamma_ref_pct", "gamma_alpha_pct", "gamma_count_pct", "rcode_round_pct", "rbank_switch_pct",
         "rbank_rest_pct", "rbank_err_pct")


def model_terms(corner):
    """The model testbench's terms of gamma's error at one corner."""
    folder = RUN / "spec" / "model" / corner
    figures = measure.read_printed(folder / "command.log")
    missing = [name for name in TERMS if name not in figures]
    if missing:
        raise DatasheetError(f"{folder} printed no {', '.join(missing)}")
    return figures


def crossing_figures(path):
    """The module figures of each crossing in a record of signoff sim, by corner."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        if not line.startswith("module ") or ": " not in line:
            continue
        corner, printed = line[len("module "):].split(": ", 1)
        figures = {}
        for item in printed.split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                figures[name] = float("nan")
        found[corner] = figures
    wanted = ("gamma", "rcode", "rbank_err_pct", "rc_err_pct", "gamma_err_pct")
    for corner, figures in found.items():
        if any(name not in figures for name in wanted):
            raise DatasheetError(f"{path}: the run at {corner} printed no resistor figures")
    if not found:
        raise DatasheetError(f"{path} holds no module run")
    return found


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------

def number(value):
    return "0" if abs(value) < 1e-4 else f"{value:.4g}"


def nearest_limit(row, values):
    """The value closest to the row's bound, or farthest from the middle of a band."""
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    return min(values) if "min" in row else max(values)


def list_table(widths, header, lines):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"


def characteristics(rows, values):
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        found = values.get(row["name"], [])
        limit = " to ".join(number(row[key]) for key in ("min", "max") if key in row)
        if "min" in row and "max" not in row:
            limit = f"at least {number(row['min'])}"
        if "max" in row and "min" not in row:
            limit = f"at most {number(row['max'])}"
        if not found:
            lines.append([row["about"], "", "", "", limit, row.get("unit", ""), SOURCES.get(bench, bench),
                          "not measured"])
            continue
        typical = [value for where, value in found if where.split()[0] == "tt" and "sample" not in where]
        low = min(found, key=lambda item: item[1])
        high = max(found, key=lambda item: item[1])
        inside = all(row.get("min", -1e300) <= value <= row.get("max", 1e300) for _, value in found)
        status = "met" if inside else "missed"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append([row["about"], f"{number(low[1])} ({low[0]})", number(nearest_limit(row, typical)) if typical else "",
                      f"{number(high[1])} ({high[0]})", limit, row.get("unit", ""), SOURCES.get(bench, bench), status])
    return list_table([30, 12, 8, 12, 10, 5, 10, 8],
                      ["Parameter", "Min (where)", "Typ", "Max (where)", "Limit", "Unit", "Source", "Status"], lines)


def corner_table(figures):
    lines = [[corner, f"{f['count_mos']:.0f}", f"{f['count_mim']:.0f}", f"{f['lambda']:.4f}", f"{f['code']:.0f}",
              f"{f['track_err_pct']:+.2f}", f"{f['t_valid_us']:.1f}"] for corner, f in figures.items()]
    return list_table([16, 10, 10, 10, 8, 12, 10],
                      ["Corner", "count_mos", "count_mim", "lambda", "code", "tracking (%)", "t_valid (us)"], lines)


def bank_table(figures):
    lines = [[corner, f"{f['p0_ff']:.1f}", f"{f['lsb_ff']:.2f}", f"{f['c64_ff'] / 1e3:.4f}", f"{f['c127_ff'] / 1e3:.4f}",
              f"{f['p64_ff']:.1f}", f"{f['dnl_lsb']:+.3f}", f"{f['inl_lsb']:+.3f}", f"{f['superposition_ff']:.2f}"]
             for corner, f in figures.items()]
    return list_table([12, 10, 9, 10, 10, 10, 9, 9, 12],
                      ["Corner", "C(0) (fF)", "LSB (fF)", "C(64) (pF)", "C(127) (pF)", "P(64) (fF)", "DNL (LSB)",
                       "INL (LSB)", "superposition (fF)"], lines)


def rbank_table(figures):
    lines = [[corner, f"{f['r64_ohm']:.1f}", f"{f['lsb_us']:.2f}", f"{f['share_pct']:.3f}", f"{f['dnl_lsb']:+.1e}",
              f"{f['inl_lsb']:+.1e}", f"{f['superposition_lsb']:.1e}"] for corner, f in figures.items()]
    return list_table([14, 12, 10, 10, 10, 10, 14],
                      ["Corner", "R(64) (Ohm)", "LSB (uS)", "switch (%)", "DNL (LSB)", "INL (LSB)",
                       "superposition (LSB)"], lines)


def resistor_table(figures, values, crossings):
    """gamma, the codes and both errors at each corner, the mismatch spread, and the crossings."""
    lines = []
    for corner, f in figures.items():
        spread = []
        for row in ("rbank_mismatch", "rc_mismatch"):
            samples = [value for where, value in values.get(row, []) if where.startswith(f"{corner} sample")]
            spread.append(f"{min(samples):+.2f} to {max(samples):+.2f}" if samples else "not run")
        lines.append([corner, f"{f['gamma']:.4f}", f"{f['gamma_err_pct']:+.2f}", f"{f['rcode']:.0f}", f"{f['code']:.0f}",
                      f"{f['rbank_err_pct']:+.2f}", spread[0], f"{f['rc_err_pct']:+.2f}", spread[1]])
    for corner, f in crossings.items():
        if corner in figures:
            continue
        lines.append([f"{corner} (crossing)", f"{f['gamma']:.4f}", f"{f['gamma_err_pct']:+.2f}", f"{f['rcode']:.0f}",
                      f"{f['code']:.0f}", f"{f['rbank_err_pct']:+.2f}", "not run", f"{f['rc_err_pct']:+.2f}", "not run"])
    return list_table([20, 9, 10, 8, 8, 10, 14, 10, 14],
                      ["Corner", "gamma", "gamma vs R (%)", "R code", "C code", "R bank (%)", "R bank, mismatch (%)",
                       "RC (%)", "RC, mismatch (%)"], lines)


def terms_table(terms):
    lines = [[corner] + [f"{f[name]:+.2f}" if name != "rbank_switch_pct" else f"{f[name]:.3f}" for name in TERMS]
             for corner, f in terms.items()]
    return list_table([16, 10, 10, 10, 10, 10, 10, 10, 10],
                      ["Corner", "gamma vs R", "reference", "alpha", "count", "rounding", "switch", "rest", "R bank"],
                      lines)


def bank_ratio(figures):
    ratios = {corner: f["bank64_rep_ratio"] for corner, f in figures.items() if "bank64_rep_ratio" in f}
    if set(ratios) != set(figures):
        raise DatasheetError("a corner of the module run printed no bank64_rep_ratio")
    return ", ".join(f"{value:.4f} ({corner})" for corner, value in ratios.items())


def logic_current(values, figures):
    """The measuring current with the logic's share added, and its spread over the corners."""
    analog = [value for where, value in values.get("supply_current_measuring", []) if where == "tt"]
    logic = [value for where, value in values.get("logic_current", []) if where == "tt"]
    if len(analog) != 1 or len(logic) != 1:
        raise DatasheetError("the run holds no single measuring current and logic current at tt")
    spread = {corner: f["idd_meas_ua"] for corner, f in figures.items() if "idd_meas_ua" in f}
    if set(spread) != set(figures) or not spread:
        raise DatasheetError("a corner of the module run printed no idd_meas_ua")
    least, most = min(spread, key=spread.get), max(spread, key=spread.get)
    return (f"The module testbench draws {analog[0]:.0f} uA while measuring at tt, and the sequencer's "
            f"flow power report\nadds {logic[0]:.0f} uA at 32 MHz (at the switching activity of the logic "
            f"testbench's own\ncounting window on the routed netlist), so the measuring current with the logic "
            f"is\n{analog[0] + logic[0]:.0f} uA against the limit of 750 uA. The limit holds at tt alone. The analog measuring current "
            f"runs from {spread[least]:.0f} uA ({least})\nto {spread[most]:.0f} uA ({most}) over the "
            f"corners, because the bias currents go as 1/R^2 of\nres_high_po, so a supply sized with "
            f"the logic's share needs {spread[most] + logic[0]:.0f} uA.\n")


def model_summary():
    """One line a corner from the model's long records: the worst error, and where codes saturate."""
    path = ROOT / "doc" / "records" / "model.txt"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make model first")
    found, corner = {}, None
    for line in path.read_text().splitlines():
        head = line.split(":")[0]
        if head in CORNERS:
            corner = head
        elif corner and line.strip().startswith(("worst tracking error", "codes stay")):
            found.setdefault(corner, []).append(line.strip())
    if sorted(found) != sorted(CORNERS) or any(len(lines) != 2 for lines in found.values()):
        raise DatasheetError(f"{path} does not hold both summary lines for each of {', '.join(CORNERS)}")
    return [f"{corner}: {'; '.join(found[corner])}" for corner in CORNERS]


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def corner_plot(figures, values, target):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    positions = range(len(figures))
    axes[0].bar([p - 0.2 for p in positions], [f["count_mos"] for f in figures.values()], 0.4, label="count_mos")
    axes[0].bar([p + 0.2 for p in positions], [f["count_mim"] for f in figures.values()], 0.4, label="count_mim")
    axes[0].set_xticks(list(positions), list(figures), fontsize=7)
    axes[0].set(ylabel="counts of 32 MHz")
    axes[0].legend(fontsize=7)
    axes[1].plot(list(positions), [f["track_err_pct"] for f in figures.values()], "o", label="nominal devices")
    for index, corner in enumerate(figures):
        samples = [value for where, value in values.get("tracking_mismatch", []) if where.startswith(f"{corner} sample")]
        axes[1].plot([index + 0.15] * len(samples), samples, ".", color="0.5", label="mismatch samples" if index == 0 else None)
    axes[1].axhspan(-2, 2, color="0.92", zorder=0)
    axes[1].set_xticks(list(positions), list(figures), fontsize=7)
    axes[1].set(ylabel="tracking error (%)", ylim=(-2.5, 2.5))
    axes[1].legend(fontsize=7)
    figure.suptitle(f"Extracted core: counts and tracking over the corners ({RUN_NAME})", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


def cell_size(lef):
    """Width and height in um of the one MACRO of a LEF abstract."""
    if not lef.is_file():
        raise DatasheetError(f"{lef} is missing; run make gds first")
    found = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lef.read_text(), re.M)
    if len(found) != 1:
        raise DatasheetError(f"{lef} gives SIZE {len(found)} times, not once")
    try:
        width, height = (float(word) for word in found[0])
    except ValueError:
        raise DatasheetError(f"{lef}: SIZE {' BY '.join(found[0])} is not a number") from None
    if width <= 0 or height <= 0:
        raise DatasheetError(f"{lef}: SIZE {width} BY {height} is empty")
    return width, height


def layout_table(sizes):
    lines = [[f"``{cell}``", f"``layout/{cell}.tcl``", f"{width:.1f} x {height:.1f}", f"{width * height:.0f}"]
             for cell, (width, height) in sizes.items()]
    return list_table([16, 24, 16, 10], ["Cell", "Script", "Size (um)", "Area (um2)"], lines)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def document(rows, values, core_values, figures, model_lines, current, banks, rbanks, crossings, terms, sizes):
    core = core_values["path_capacitance_ratio"][0][1]
    return TEMPLATE.format(layout_table=layout_table(sizes),
        rbank_run=RBANK_RUN_NAME, rbank_table=rbank_table(rbanks), r_rbank=nominal.R_RBANK_NOM_OHM,
        r_ring=nominal.R_RING_NOM_OHM / 1e3, resistor_table=resistor_table(figures, values, crossings),
        crossings_record=RBANK_CROSSINGS.relative_to(ROOT), terms_table=terms_table(terms),
        bank_run=BANK_RUN_NAME, bank_table=bank_table(banks), bank_ratio=bank_ratio(figures),
        c_bank=nominal.C_BANK_NOM_PF,
        run=RUN_NAME, core_run=CORE_RUN_NAME,
        characteristics=characteristics(rows, values), corners=corner_table(figures),
        model="\n".join(f"- {line}" for line in model_lines),
        mos_nom=nominal.MOS_NOM, mim_nom=nominal.MIM_NOM, c_mos=nominal.C_MOS_NOM_PF, c_rep=nominal.C_REP_NOM_PF,
        core_ratio=f"{core:.3f}", logic_current=current, record=RECORD)


def main():
    try:
        rows = rows_of(ROOT / "signoff" / "kurtau.toml")
        values = values_of(RUN / "spec" / "values.csv")
        core_values = values_of(CORE_RUN / "spec" / "values.csv")
        core_rows = rows_of(ROOT / "signoff" / "kurtau_core.toml")
        if "path_capacitance_ratio" not in core_values:
            raise DatasheetError(f"{CORE_RUN_NAME} left no path_capacitance_ratio")
        figures = {corner: corner_figures(corner) for corner in CORNERS}
        current = logic_current(values, figures)
        model_lines = model_summary()
        banks = {corner: bank_figures(corner) for corner in BANK_CORNERS}
        rbanks = {corner: rbank_figures(corner) for corner in RBANK_CORNERS}
        crossings = crossing_figures(RBANK_CROSSINGS)
        terms = {corner: model_terms(corner) for corner in CORNERS}
        bank_values = values_of(BANK_RUN / "spec" / "values.csv")
        bank_rows = rows_of(ROOT / "signoff" / "kurtau_bank.toml")
        rbank_values = values_of(RBANK_RUN / "spec" / "values.csv")
        rbank_rows = rows_of(ROOT / "signoff" / "kurtau_rbank.toml")
        block_values, block_rows = {}, []
        for block in BLOCKS:
            block_values |= values_of(ROOT / "build" / "signoff" / block / "spec" / "values.csv")
            block_rows += [row for row in rows_of(ROOT / "signoff" / f"{block}.toml") if row not in rows]
        sizes = {cell: cell_size(ROOT / "build" / "layout" / f"{cell}.lef") for cell in LAYOUTS}
    except (DatasheetError, measure.MeasureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    text = document(rows + core_rows + bank_rows + rbank_rows + block_rows,
                    values | core_values | bank_values | rbank_values | block_values,
                    core_values, figures, model_lines, current, banks, rbanks, crossings, terms, sizes)
    (ROOT / "doc" / "datasheet.rst").write_text(text)
    corner_plot(figures, values, ROOT / "doc" / "corners.png")
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "plot_typ.py"), str(RUN / "spec" / "module" / "tt"),
                           str(ROOT / "doc" / "typ_waveforms.png"), f"Extracted core at tt ({RUN_NAME})"], cwd=ROOT,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})
    if done.returncode != 0:
        print("datasheet: the waveform plot failed", file=sys.stderr)
        return 1
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "plot_bank.py"), str(BANK_RUN),
                           str(ROOT / "doc" / "bank_codes.png")], cwd=ROOT, env=os.environ | {"PYTHONPATH": str(ROOT)})
    if done.returncode != 0:
        print("datasheet: the bank plot failed", file=sys.stderr)
        return 1
    print("datasheet: wrote doc/datasheet.rst, doc/corners.png, doc/typ_waveforms.png and doc/bank_codes.png")
    return 0


RECORD = """\
With TEST high the sequencer shifts a record of its status and counts out on
SDO. The table below gives its 25 bits in shift order.

.. list-table::
   :header-rows: 1
   :widths: 14 50

   * - Bit
     - Field
   * - 1
     - start bit, always 1
   * - 2, 3, 4
     - VALID, ERROR, OVERFLOW
   * - 5 to 14
     - count_mos[9:0], MSB first
   * - 15 to 24
     - count_mim[9:0], MSB first
   * - 25
     - even parity over bits 1 to 24

The tester drives TEST and SHIFT synchronously with CLK. At every rising edge
of CLK with TEST low the record is loaded from the latched status and counts,
and it stands still while TEST is high. Each rising edge with TEST and SHIFT
high puts the next bit on SDO, so bit k is sampled after the k-th shifting
edge and before the next one. Shifts past bit 25 give 0, and SDO is low
whenever TEST is low. The status and counts hold until the next START, so the
same record can be read again after TEST has been low for one clock.
``kurtau.tester.parse(record)`` returns both counts and raises ValueError for
a record that is truncated, too long or garbled, whose start bit is 0 or whose
parity fails, whose status is other than VALID alone, or that holds a count of
0 or 1023, which a dead or stopped oscillator leaves.
"""

TEMPLATE = """\
.. ==============================================================================
.. datasheet.rst : kurtau datasheet
.. ==============================================================================
.. Generated by tools/datasheet.py (make datasheet) from the sign-off run and
.. the model's records. Edit the generator, not this file.

kurtau RC time-constant benchmark
=================================

1. Description
--------------

kurtau measures the chip's cap_mim_m3_1 capacitors against a MOS gate-capacitor
reference, with no external resistor, and returns the code of the 7-bit MIM
bank that sets the anti-alias corner of the ECG front end. A quadrature RC
oscillator near 500 kHz runs 8 cycles with nfet_01v8_lvt gate-capacitor
references as its integrating capacitors, and then 8 cycles with code-64
replicas of the bank, while a counter counts a 32 MHz clock. The resistors,
amplifiers, comparator and counter serve both counts, so they cancel in the
ratio (Lee, On-chip Benchmarking and Calibration without External References,
Section 3.3). Firmware or the production tester forms lambda and the new bank
code from the two counts.

Unless a table says otherwise, every figure comes from ``{run}``, with every
analog block and both separate banks of the module testbench simulated from
their extracted layouts, and only the kit's buffer cells between the
sequencer and the analog blocks from their schematics.

2. Block diagram
----------------

::

   START CLK TEST SHIFT                                 COUNT_MOS COUNT_MIM
     |    |    |    |                                VALID ERROR OVERFLOW SDO
   +-v----v----v----v--------------------------------------------^--------+
   | kurtau_seq (SystemVerilog)  pd sel_mos sel_mim kick clamp  <- cmp     |
   +---------------------------+----------------------------------^-------+
                               |  kit std-cell buffers             |
   +-------------+ ibias +-----v----------------------------+  +---+--------+
   | kurtau_bias |------>| 3 x kurtau_ota + kurtau_core     |->| kurtau_cmp |
   | kurtau_vcm  |--vcm->| int1 -> int2 -> inverter -> int1 |  +------------+
   | park buffer |-park->| MOS pair or code-64 MIM replica  |
   +-------------+       +----------------------------------+

3. Pins
-------

The module's pins are the supplies and the sequencer's ports.

.. list-table::
   :header-rows: 1
   :widths: 16 10 60

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V analog and logic supply, ground
   * - clk
     - input
     - 32 MHz reference clock; every count is in its cycles
   * - rst_n
     - input
     - asynchronous reset, low active, released on a clock edge inside
   * - start
     - input
     - a rising edge starts a measurement; ignored until VALID or ERROR
   * - test, shift
     - input
     - test mode and shift enable of the test record, synchronous to clk
   * - valid
     - output
     - both counts latched, held until the next START
   * - error
     - output
     - the watchdog ended the measurement at 90 us
   * - overflow
     - output
     - a counter saturated at 1023
   * - sdo
     - output
     - serial test record, low outside test mode
   * - count_mos[9:0], count_mim[9:0]
     - output
     - clock cycles over 8 oscillator periods on each path

4. Operating conditions
-----------------------

The figures hold over the conditions below. No figure includes any trim.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - clock frequency
     -
     - 32
     -
     - MHz

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R
and C), ff_hot (ff, 1.98 V, 70 C, low R and C) and ss_cold_low_rc (ss, 1.62 V,
0 C, low R and C), with 10 fixed-seed mismatch samples at each of the first
three where a row asks for them.

5. Electrical characteristics
-----------------------------

The table gives each row of the specification and of the project with its
least, typical and greatest value over the corners, samples and ramps of
``{run}``. The typical value is the one at tt nearest the limit, and a row
that is judged with mismatch alone gives none. The source column says what
was simulated: the extracted analog blocks, one drawn block alone, the
behavioural model, the sequencer's RTL in Icarus, or the routed sequencer.

{characteristics}
{logic_current}
6. Measurement sequence and timing
----------------------------------

A rising edge of START, synchronised to clk, releases power-down two to three
clock cycles later. The steps below count clock cycles from then.

.. list-table::
   :header-rows: 1
   :widths: 18 16 50

   * - Step
     - Start
     - Action
   * - power-up
     - 0
     - pd low, MOS path selected, middle nodes clamped, integrators held at vcm
   * - clamp release
     - 160 cycles (5 us)
     - middle nodes float and the integrators integrate
   * - kick
     - 192 cycles (6 us)
     - the falling kick edge steps o1 by about 150 mV
   * - warm-up end
     - 512 cycles (16 us)
     - counting is armed
   * - MOS count
     - next comparator rise
     - 8 oscillator periods counted in clock cycles
   * - path change
     - 8th rise
     - MIM path selected, 2 periods discarded
   * - MIM count
     - next rise
     - 8 periods counted, then both counts latched, VALID high, analog
       powered down
   * - watchdog
     - 2880 cycles (90 us)
     - ERROR high and the analog powered down, if no VALID by then

A counter that reaches 1023 stays there and sets OVERFLOW. The table below
gives the counts and firmware figures at each corner with nominal devices.

{corners}
.. image:: typ_waveforms.png
   :alt: o1 and o2, the middle node, sel_mim and VALID at tt

.. image:: corners.png
   :alt: counts and tracking error over the corners

7. Test-mode record
-------------------

{record}
8. Firmware arithmetic
----------------------

Firmware forms lambda from the two counts and the nominal counts of the
typical corner, and the new code from the target code N of the typical
corner.

::

   lambda = (mim_nom / mim) (mos / mos_nom)        M = round(lambda N)

M rounds half up and saturates at 127 (kurtau.code, which also rejects a
lambda that is not finite and positive and an N outside 1 to 127). The nominal
constants below are those of ``kurtau/nominal.py``, written by ``make nominal``
from the typical module run on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 20 14 40

   * - Constant
     - Value
     - Meaning
   * - mos_nom
     - {mos_nom}
     - MOS count at tt
   * - mim_nom
     - {mim_nom}
     - MIM count at tt, to 0.1 count
   * - C_mos_nom
     - {c_mos} pF
     - ac capacitance of one reference at 500 kHz, tt
   * - C_rep_nom
     - {c_rep} pF
     - ac capacitance of one replica at 500 kHz, tt
   * - C_bank_nom
     - {c_bank:.5f} pF
     - MIM bank at code 64 with its off bits, 500 kHz, tt
   * - R_rbank_nom
     - {r_rbank:.3f} Ohm
     - resistor bank at code 64, DC, tt

At the low-capacitance corners lambda is about 1.17, so target codes above
108 call for codes beyond 127 and saturate.

9. Behavioural model
--------------------

``kurtau/model.py`` finds each path's oscillation as the root of
L(jw, G) = 1 of the ring's loop gain in the frequency and the limiter's
conductance, with every stage built from the drawn core's admittances and its
OTA's fitted open-loop gain, and counts with the clock phase of the transistor
run that it is compared with. The model testbench takes its parameters from
block runs at the same corner. Its count jitter is an estimate from the
opened ring's output noise (.noise), because ngspice devices are silent in a
transient. ``make model`` repeats the count over 4000 seeded clock phases and
jitter draws at each corner and every target code from 48 to 127
(``doc/records/model.txt``).

{model}

.. image:: model_codes.png
   :alt: model tracking error over target codes

10. Layout
----------

Every analog block is drawn by its own Magic Tcl script from the kit's device
generators, with the drawing procedures that the scripts share in
``layout/draw.tcl``, and each script also writes the cell's LEF abstract. The
table gives each drawn cell's size from its LEF abstract (``make gds``).

{layout_table}

The oscillator core is drawn by ``layout/kurtau_core.tcl`` from the kit's
Magic device generators, 343 um x 286 um, with the code-64 replicas in one
common-centroid array inside a dummy ring and the two references interleaved
in one row. ``{core_run}`` found no DRC violation and an LVS match, and the
path capacitance ratio on the extracted core is {core_ratio} at tt (0.95 to
1.05).

.. image:: layout.png
   :alt: kurtau_core layout

The front end's bank, kurtau_bank, is drawn by ``layout/kurtau_bank.tcl``,
214 um x 133 um, with its 127 units in one common-centroid array inside a ring
of dummy units on vss and its switches and drivers in a strip below.
``{bank_run}`` found no DRC violation and an LVS match.

.. image:: bank_layout.png
   :alt: kurtau_bank layout

The front end's resistor bank, kurtau_rbank, is drawn by
``layout/kurtau_rbank.tcl`` from the ring's own res_high_po unit, 382 um x 500
um, with its legs in common centroid over four rows, dummy units at the row
ends, and each pair of legs' switch segment below its row. ``{rbank_run}``
found no DRC violation and an LVS match.

.. image:: rbank_layout.png
   :alt: kurtau_rbank layout

The OTA, kurtau_ota, has its input pair of 8 + 8 devices interdigitated in one
row with a dummy at each end, and its bias, tail and sink units of the same
nfet in one common-centroid row. The comparator, kurtau_cmp, is drawn as
shared diffusion in three rows, its input pair A A B B B B A A between end
dummies and straight under the symmetric load and cross-coupled pair. The
bias, kurtau_bias, has its ten core pfets in one row (ABBAABBAAB) with the
output mirrors' units in two rows above, and its core nfets in common
centroid. The common-mode divider, kurtau_vcm, interleaves its upper and
lower units in one row of 20 with a dummy at each end. Each block's own
configuration found no DRC violation and an LVS match, and checked its LEF
abstract.

.. image:: kurtau_ota_layout.png
   :alt: kurtau_ota layout

.. image:: kurtau_cmp_layout.png
   :alt: kurtau_cmp layout

.. image:: kurtau_bias_layout.png
   :alt: kurtau_bias layout

.. image:: kurtau_vcm_layout.png
   :alt: kurtau_vcm layout

11. MIM bank
------------

kurtau_bank is the front end's 7-bit bank, built from the replica's own
5 um x 5 um unit. Bit k holds 2^k units on a plate of its own and one
pfet_01v8_lvt switch from that plate to top, 2^k/64 of the replica's 40 um,
so bit 6 is the replica exactly. An inverter on vdd drives each switch, so a
bit is on while its code line is high. An off bit's plate hangs from top
through its switch's drain junction, so the bank at code M is M units plus
the off bits' capacitance P(M). Its pins are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Pin
     - Direction
     - Function
   * - top
     - analog
     - common node of the switches, the virtual-ground side
   * - bot
     - analog
     - common bottom plate, the amplifier-output side
   * - b0 to b6
     - input
     - code lines, high for on, full-swing logic levels
   * - vdd, vss
     - supply
     - supply of the gate drivers, substrate

The table gives the extracted bank at 500 kHz with top and bot at 0.556 vdd,
from the bank testbench at every code of ``{bank_run}``. The LSB is
(C(127) - C(0))/127, the INL is taken against the line through codes 0 and
127, P(64) is C(0) split by the switches' drain areas, and the superposition
column is the largest difference between the bank measured at each code and
the sum of code 0 and its single bits. The limits on DNL and INL are 0.5 LSB.

{bank_table}
.. image:: bank_codes.png
   :alt: kurtau_bank error over the codes

The tracking rows judge this bank. The module testbench holds a separate
extracted kurtau_bank, measures it at code 0 and with each bit alone, and
forms C_bank(M) at the code that the run's own counts give. Tracking is taken
against the typical bank at code 64 with its off bits, {c_bank:.5f} pF from
``make nominal``. The bank at code 64 less its estimated off bits, over the
separate schematic replica, is {bank_ratio}. The rest is the bank's wiring and
the residual metal 4 over its plates.

12. Resistor benchmark
----------------------

The MOS count alone benchmarks the resistors. The MOS reference moves little
with process and temperature, so gamma = mos/mos_nom stands for R/R_nom of the
ring's res_high_po (Lee, On-chip Benchmarking and Calibration without External
References, Section 3.3), and a parallel resistor bank whose code is scaled by
gamma holds its typical resistance (Section 3.4).

::

   gamma = mos / mos_nom        code_R = round(gamma 64)

code_R rounds half up and saturates at 127 with a warning (kurtau.gamma and
kurtau.rcode, which reject a gamma that is not finite and positive and a
target outside 1 to 127). The product of the resistor bank at code_R and the
MIM bank at M = round(lambda 64) is the front end's anti-alias time constant.
The MOS reference's own spread enters lambda and gamma with opposite signs,
so it cancels in that product.

kurtau_rbank holds 127 legs of four of the ring's 1.41 um x 43.45 um units in
series. Bit k switches 2^k legs, in pairs behind one-finger pfet_01v8_lvt
segments of 320 um (bit 0's leg behind 160 um) with their n-well on b, so
every pair with its segment is the same cell. The segments keep the switch
below 0.3% of a leg over the corners and crossings, where the common mode
leaves 0.9 V of gate drive at 1.62 V. The n-well's capacitance is on b, which
is meant for the low-impedance side, such as an amplifier's virtual ground.
Its pins are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Pin
     - Direction
     - Function
   * - a
     - analog
     - common end of the legs
   * - b
     - analog
     - common source of the switch segments and their n-well
   * - b0 to b6
     - input
     - code lines, high for on, full-swing logic levels
   * - vdd, vss
     - supply
     - supply of the gate drivers, substrate

The bank is linear in its conductance. The table gives the extracted bank
with a and b at 0.556 vdd and 10 mV across, from the resistor bank testbench
at every code of
``{rbank_run}``. The switch column is the segment's share of its leg's
voltage at code 127, the larger of bits 0 and 6, and the
superposition column the largest difference between the conductance measured
at each code and the sum of code 0 and its single bits. The limits are
0.5 LSB on DNL and 0.3% on the switch.

{rbank_table}
The module testbench holds a separate extracted kurtau_rbank on the MIM
bank's code lines, measures its DC conductance at code 0 and with each bit
alone inside the transient, and superposes them at code_R. It also measures
nine of the ring's units in series, so that gamma can be set against the
resistance that it stands for. The resistor bank is held to
R_rbank_nom = {r_rbank:.3f} Ohm and the time constant to the typical product,
with the ring resistor at {r_ring:.3f} kOhm at tt (``make nominal``). The table
gives the figures at each corner of
``{run}`` with nominal devices, the spread of its mismatch samples, and the
crossings recorded outside CI in
``{crossings_record}``. The limits are 6% on the resistor bank and 5% on
the time constant.

{resistor_table}
The model testbench splits gamma's error against the ring resistor at each
corner into its terms, from the same corner's module run: the MOS
reference's own spread Cmos/Cmos_nom, the change of the ring's period factor
(1 + alpha) from OTA bandwidth, switches and comparator, and the count's
quantization. The resistor bank at code_R then adds the rounding of the code
and its switch, whose share of a leg the switch column gives at the corner.
The rest is the resistor bank against the ring resistor beyond these terms
(the switch's change from tt, mismatch and wiring). All figures are in
percent, from ``{run}``.

{terms_table}
"""


if __name__ == "__main__":
    sys.exit(main())
