# ==============================================================================
# test_core_bench.py : path capacitance testbench on known capacitors
# ==============================================================================
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).parents[1] / "benches" / "core.sp"
PORTS = "vdd vss vcm park sel_mos sel_mim pd kick clamp ilim vg1 o1 vg2 o2 vg3 o3 in1 in2 in3 mid1 mid2"


def stand_in(name, farads):
    """A core that presents only a capacitor between o1 and vg1, and a leak so nothing floats."""
    element = f"c1 o1 vg1 {farads}" if farads else "r1 o1 vg1 1e12"
    return f".subckt {name} {PORTS}\n{element}\nrmid mid1 vss 1e9\nrmid2 mid2 vss 1e9\n.ends {name}\n"


def run(tmp_path, mos, mim):
    """The testbench's own lines, with its two cores replaced by known capacitors."""
    deck = BENCH.read_text()
    deck = re.sub(r"(?m)^(xmos .*) kurtau_core$", r"\1 known_mos", deck)
    deck = re.sub(r"(?m)^(xmim .*) kurtau_core$", r"\1 known_mim", deck)
    assert deck.count("known_") == 2, "the testbench no longer has its two core instances"
    title, body = deck.split("\n", 1)
    deck = "\n".join([title, ".param vdd=1.8", stand_in("known_mos", mos), stand_in("known_mim", mim), body])
    (tmp_path / "core.sp").write_text(deck)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed for this test"
    done = subprocess.run([ngspice, "-b", "core.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    printed = dict(re.findall(r"(?m)^(c_\w+)\s*=\s*(\S+)", done.stdout))
    return done, {name: float(value) for name, value in printed.items()}


def test_known_capacitors_in_both_orders(tmp_path):
    done, figures = run(tmp_path, 3.3e-12, 3.0e-12)
    assert done.returncode == 0, done.stdout + done.stderr
    assert figures["c_mos_pf"] == pytest.approx(3.3, rel=1e-3)
    assert figures["c_mim_pf"] == pytest.approx(3.0, rel=1e-3)
    assert figures["c_ratio"] == pytest.approx(1.1, rel=1e-3)
    done, figures = run(tmp_path, 3.0e-12, 3.3e-12)
    assert figures["c_ratio"] == pytest.approx(1 / 1.1, rel=1e-3)


def test_missing_path_gives_no_passing_ratio(tmp_path):
    done, figures = run(tmp_path, 3.3e-12, 0)
    ratio = figures.get("c_ratio", math.nan)
    assert not 0.95 <= ratio <= 1.05
