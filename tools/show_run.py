#!/usr/bin/env python3
# ==============================================================================
# show_run.py : print the main figures of one module run
# ==============================================================================
import sys

from kurtau import measure

SHOWN = ("count_mos", "count_mim", "lambda", "code", "count_ratio", "t_valid_us", "amp_mos_mv", "amp_mim_mv")


def main(folder):
    figures = measure.read_run(folder)
    missing = [name for name in SHOWN if name not in figures]
    if missing:
        print(f"the run in {folder} printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    for name in SHOWN:
        print(f"{name:12s} {figures[name]:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
