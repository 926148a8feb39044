#!/usr/bin/env python3
# ==============================================================================
# plot_bank.py : bank capacitance error over the codes, every corner
# ==============================================================================
import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kurtau import bank, measure

CORNERS = ("tt", "ss_cold", "ff_hot")


def supply(folder):
    match = re.search(r"(?m)^\.param vdd=([0-9.]+)", (folder / "run.sp").read_text())
    if not match:
        raise measure.MeasureError(f"{folder / 'run.sp'} sets no vdd")
    return float(match[1])


def netlist(folder):
    """'extracted' or 'schematic', as signoff wrote the bank into the run's cells."""
    match = re.search(r"(?m)^\* kurtau_bank(, extracted.*)?$", (folder / "cells.spice").read_text())
    if not match:
        raise measure.MeasureError(f"{folder / 'cells.spice'} does not hold kurtau_bank")
    return "extracted" if match[1] else "schematic"


def changed_inputs(run, root):
    """Inputs that differ from those of a signoff run, so that the title's commit is the run's own."""
    report = run / "report.json"
    if not report.is_file():
        return []
    inputs = json.loads(report.read_text()).get("inputs", {})
    return [name for name, digest in inputs.items()
            if not (root / name).is_file() or hashlib.sha256((root / name).read_bytes()).hexdigest() != digest]


def revision(root):
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True, text=True)
    return done.stdout.strip() or "no commit"


def main(run="build/signoff/kurtau_bank", target="doc/bank_codes.png"):
    run = Path(run)
    folders = {corner: run / "spec" / "bank" / corner for corner in CORNERS}
    missing = [corner for corner, folder in folders.items() if not (folder / "bank.dat").is_file()]
    if missing:
        print(f"plot_bank: {run} has no bench table for {', '.join(missing)}", file=sys.stderr)
        return 1
    changed = changed_inputs(run, Path.cwd())
    if changed:
        print(f"plot_bank: {', '.join(changed)} changed since the run in {run}", file=sys.stderr)
        return 1
    kinds = {netlist(folder) for folder in folders.values()}
    if len(kinds) != 1:
        print(f"plot_bank: {run} mixes the schematic and the extracted bank", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(600 / 90, 400 / 90))
    codes = np.arange(bank.CODES)
    for corner, folder in folders.items():
        capacitance = bank.read(folder / "bank.dat", supply(folder))["c_ff"]
        axes.plot(codes, bank.inl(capacitance), linewidth=0.9, label=f"{corner}, LSB {bank.lsb(capacitance):.2f} fF")
    axes.axhline(0, color="0.6", linewidth=0.5)
    axes.set_xlim(0, bank.CODES - 1)
    axes.set_xticks(range(0, bank.CODES, 16))
    axes.set_xlabel("code M")
    axes.set_ylabel("C(M) - C(0) - M LSB, LSB")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(linewidth=0.3)
    command = "signoff sim" if ".sim." in run.name else "signoff run"
    config = f"signoff/{run.name.split('.sim.')[0]}.toml"
    axes.set_title(f"kurtau_bank, {kinds.pop()}: {command} {config} at {revision(Path.cwd())}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
