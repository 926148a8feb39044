#!/usr/bin/env python3
# ==============================================================================
# couplings.py : coupling capacitance between nets of an extracted netlist
# ==============================================================================
import re
import sys
from pathlib import Path

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?(f|farad)?$")


class CouplingError(Exception):
    pass


def value(text):
    """A SPICE capacitance (1.5e-15, 1.5f, 1.5fF) in farads."""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((len(joined) + 1, line))
    return joined


def read(path):
    """Capacitors as {(net, net): farads}, and every net named in the netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CouplingError(f"cannot read {path}: {error}") from None
    capacitors = {}
    nets = set()
    for number, line in lines(text):
        words = line.split()
        first = words[0].lower()
        if first.startswith("."):
            if first == ".subckt":
                nets.update(word.lower() for word in words[2:] if "=" not in word)
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if not first.startswith("c"):
            nets.update(nodes)
            continue

        # a capacitor: name, two nodes and its value, then any parameters
        try:
            if len(nodes) != 3:
                raise ValueError(line)
            farads = value(nodes[2])
        except ValueError:
            raise CouplingError(f"capacitor line garbled: {line.strip()}") from None
        a, b = nodes[:2]
        nets.update((a, b))
        key = tuple(sorted((a, b)))
        capacitors[key] = capacitors.get(key, 0.0) + farads
    if not capacitors:
        raise CouplingError(f"{path} holds no capacitor")
    return capacitors, nets


def coupling(capacitors, nets, a, b):
    """Capacitance in fF between nets a and b, in either order. A net that is
    nowhere in the netlist fails, so that a misspelt name cannot read as no
    coupling."""
    a, b = a.lower(), b.lower()
    for net in (a, b):
        if net not in nets:
            raise CouplingError(f"no net {net} in the netlist")
    if a == b:
        raise CouplingError(f"a pair needs two nets, not {a} twice")
    return 1e15 * capacitors.get(tuple(sorted((a, b))), 0.0)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: couplings.py NETLIST NET:NET ...", file=sys.stderr)
        return 2
    try:
        capacitors, nets = read(argv[0])
        pairs = []
        for pair in argv[1:]:
            names = pair.split(":")
            if len(names) != 2 or not all(names):
                raise CouplingError(f"a pair is written NET:NET, not {pair}")
            pairs.append((names[0], names[1], coupling(capacitors, nets, *names)))
    except CouplingError as error:
        print(f"couplings: {error}", file=sys.stderr)
        return 1

    width = max(len(f"{a} to {b}") for a, b, _ in pairs)
    for a, b, femtofarads in pairs:
        print(f"{a + ' to ' + b:<{width}}  {femtofarads:8.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
