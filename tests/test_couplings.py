# ==============================================================================
# test_couplings.py : coupling capacitance between nets of a netlist
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("couplings", Path(__file__).resolve().parent.parent / "tools" / "couplings.py")
couplings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(couplings)

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def small():
    return couplings.read(CASES / "couplings_small.spice")


@pytest.mark.parametrize("a, b, femtofarads", [
    ("a", "b", 3.5),
    ("b", "a", 3.5),
    ("a", "c", 500.0),
    ("C", "A", 500.0),
    ("b", "c", 0.25),
    ("c", "b", 0.25),
    ("c", "d", 0.0),
    ("a", "0", 1.0),
])
def test_known_couplings_in_either_order(small, a, b, femtofarads):
    assert couplings.coupling(*small, a, b) == pytest.approx(femtofarads, rel=1e-9)


@pytest.mark.parametrize("text, farads", [
    ("1.5e-15", 1.5e-15), ("2f", 2e-15), ("250aF", 2.5e-16), ("0.5p", 5e-13),
    ("3MEG", 3e6), ("4m", 4e-3), ("1e-3u", 1e-9),
])
def test_values(text, farads):
    assert couplings.value(text) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["2,0f", "f", "1.5x", "--1", ""])
def test_garbled_values_fail(text):
    with pytest.raises(ValueError):
        couplings.value(text)


def test_unknown_net_or_same_net_fails(small):
    with pytest.raises(couplings.CouplingError):
        couplings.coupling(*small, "a", "e")
    with pytest.raises(couplings.CouplingError):
        couplings.coupling(*small, "a", "a")


def test_garbled_capacitor_line_fails():
    with pytest.raises(couplings.CouplingError, match="garbled"):
        couplings.read(CASES / "couplings_garbled.spice")


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(couplings.CouplingError):
        couplings.read(tmp_path / "absent.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("* no capacitors\nR1 a b 1k\n")
    with pytest.raises(couplings.CouplingError):
        couplings.read(empty)


def test_command(capsys):
    netlist = str(CASES / "couplings_small.spice")
    assert couplings.main([netlist, "b:a", "a:c"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[-2] for line in lines] == ["3.500", "500.000"]
    assert couplings.main([netlist, "a-b"]) == 1
    assert couplings.main([str(CASES / "couplings_garbled.spice"), "a:b"]) == 1
