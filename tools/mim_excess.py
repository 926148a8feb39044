#!/usr/bin/env python3
# ==============================================================================
# mim_excess.py : excess coupling of metal 4 over MIM units
# ==============================================================================
# Magic's sky130 technology file keeps capm out of its plane order, so metal 4
# over a MIM unit is extracted as metal 4 to metal 3 coupling, which silicon
# does not have because capm lies between the two.
import argparse
import math
import os
import sys
from pathlib import Path

import klayout.db as db

CAPM = (89, 44)
METAL4 = (71, 20)
NAME_PROPERTY = 61
TECH = "sky130A/libs.tech/magic/sky130A.tech"
LAYERS = ["allm4", "metal4", "allm3", "metal3"]
KEYWORDS = {"defaultoverlap": "area", "defaultsideoverlap": "edge"}


class ExcessError(Exception):
    pass


# ------------------------------------------------------------------------------
# Technology file
# ------------------------------------------------------------------------------

def coefficients(text):
    """Area (aF/um2) and edge (aF/um) coefficients of the first extract
    style in its default variant."""
    found = {}
    section = False
    styles = 0
    default = True
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if not section:
            section = words == ["extract"]
            continue
        if words[0] == "end" and not line[0].isspace():
            break
        if words[0] == "style":
            styles += 1
            if styles > 1:
                break
            continue
        if words[0] == "variants":
            names = "".join(words[1:]).split(",")
            default = "*" in names or "()" in names
            continue
        kind = KEYWORDS.get(words[0])
        if kind is None or words[1:5] != LAYERS or kind in found or not default:
            continue

        # The first line of each kind is taken, so a garbled one fails rather
        # than letting a later variant's value stand in for it.
        try:
            if len(words) != 6:
                raise ValueError
            value = float(words[5])
        except ValueError:
            raise ExcessError(f"line {number} is garbled: {line.strip()}") from None
        if not (math.isfinite(value) and value > 0):
            raise ExcessError(f"line {number} holds no positive value: {line.strip()}")
        found[kind] = value

    if not section:
        raise ExcessError("the technology file has no extract section")
    for keyword, kind in KEYWORDS.items():
        if kind not in found:
            raise ExcessError(f"the first extract style has no {keyword} {' '.join(LAYERS)} line in its default variant")
    return found["area"], found["edge"]


def read_coefficients(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ExcessError(f"cannot read the technology file: {error}") from None
    return coefficients(text)


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def instance_name(layout, element):
    instance = element.inst()
    if instance.prop_id:
        for key, value in layout.properties(instance.prop_id):
            if key == NAME_PROPERTY:
                return str(value)
    return instance.cell.name


def units(layout, cell):
    """Each capm polygon of the cell as (name, polygon), in database units,
    named by the path of instance names that leads to it."""
    layer = layout.find_layer(*CAPM)
    if layer is None:
        return []
    plates = {}
    shapes = cell.begin_shapes_rec(layer)
    while not shapes.at_end():
        name = "/".join(instance_name(layout, element) for element in shapes.path()) or cell.name
        region = plates.setdefault(name, db.Region())
        region.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return [(name, polygon) for name, region in sorted(plates.items())
            for polygon in region.merged().each()]


def excess(gds, cell_name, area_coefficient, edge_coefficient):
    """Per unit: name, overlap area (um2), edge length (um) and excess (fF)."""
    if not Path(gds).is_file():
        raise ExcessError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExcessError(f"cannot read {gds}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise ExcessError(f"{gds} holds no cell {cell_name}")

    layer = layout.find_layer(*METAL4)
    metal = db.Region(cell.begin_shapes_rec(layer)) if layer is not None else db.Region()
    metal.merge()
    edges = metal.edges()
    dbu = layout.dbu

    # Edges that lie on the capm boundary are left out, because their fringe
    # falls outside the plate.
    found = []
    for name, polygon in units(layout, cell):
        plate = db.Region(polygon)
        area = (metal & plate).area() * dbu * dbu
        length = edges.inside_part(plate).length() * dbu
        found.append((name, area, length, (area * area_coefficient + length * edge_coefficient) / 1000.0))
    if not found:
        raise ExcessError(f"cell {cell_name} holds no capm")
    return found


def group(found, arrays):
    """Units of each array, in the order given, and those of none."""
    members = {label: [] for label, _ in arrays}
    others = []
    for unit in found:
        for label, prefix in arrays:
            if unit[0].startswith(prefix):
                members[label].append(unit)
                break
        else:
            others.append(unit)
    for label, prefix in arrays:
        if not members[label]:
            raise ExcessError(f"no unit's name starts with {prefix} (array {label})")
    return members, others


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def table(members, others, paths):
    rows = list(members.items()) + ([("not in an array", others)] if others else [])
    lines = [f"{'array':<16}{'units':>6}{'overlap um2':>13}{'edge um':>9}"
             f"{'fF a unit':>11}{'least':>8}{'most':>8}{'fF':>9}{'share':>9}"]
    for label, found in rows:
        total = sum(unit[3] for unit in found)
        each = [unit[3] for unit in found]
        share = f"{100 * total / (1000 * paths[label]):.3f}%" if label in paths else ""
        line = (f"{label:<16}{len(found):>6}"
                f"{sum(unit[1] for unit in found):>13.2f}{sum(unit[2] for unit in found):>9.2f}"
                f"{total / len(found):>11.4f}{min(each):>8.4f}{max(each):>8.4f}"
                f"{total:>9.3f}{share:>9}")
        lines.append(line.rstrip())
    if others:
        lines += ["", "not in an array: " + ", ".join(sorted({unit[0] for unit in others}))]
    return lines


def arguments(argv):
    parser = argparse.ArgumentParser(description="excess of metal 4 over capm")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--array", nargs="+", action="append", default=[],
                        metavar="LABEL PREFIX [PATH_PF]",
                        help="units whose name starts with PREFIX, and the path capacitance"
                             " in pF that their share is taken of")
    parser.add_argument("--tech", help="Magic technology file (default: the kit's under $PDK_ROOT)")
    options = parser.parse_args(argv)

    arrays, paths = [], {}
    for values in options.array:
        if len(values) not in (2, 3):
            parser.error(f"--array takes a label, a prefix and a path capacitance: {values}")
        arrays.append((values[0], values[1]))
        if len(values) == 3:
            try:
                paths[values[0]] = float(values[2])
            except ValueError:
                parser.error(f"path capacitance is not a number: {values[2]}")
            if not (math.isfinite(paths[values[0]]) and paths[values[0]] > 0):
                parser.error(f"path capacitance must be positive: {values[2]}")
    if options.tech is None:
        if not os.environ.get("PDK_ROOT"):
            parser.error("PDK_ROOT is not set and no --tech was given")
        options.tech = str(Path(os.environ["PDK_ROOT"]) / TECH)
    return options, arrays, paths


def main(argv=None):
    options, arrays, paths = arguments(argv)
    try:
        area_coefficient, edge_coefficient = read_coefficients(options.tech)
        found = excess(options.gds, options.cell, area_coefficient, edge_coefficient)
        members, others = group(found, arrays)
    except ExcessError as error:
        print(f"mim_excess: {error}", file=sys.stderr)
        return 1

    print(f"{options.cell} in {options.gds}")
    print(f"metal 4 over capm: {area_coefficient:g} aF/um2 of overlap, {edge_coefficient:g} aF/um of edge"
          f" ({options.tech}, first extract style)")
    print()
    for line in table(members, others, paths):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
