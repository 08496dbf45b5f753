#!/usr/bin/env python3
"""Codes of the converter bench, rebuilt with the nominal radix, against the held inputs."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import igula_measure as measure  # noqa: E402

THRESHOLD = 0.6
LEVELS = 2


def figures(table):
    time = measure.column(table, "time")
    complete = measure.input_conversions(table, THRESHOLD, LEVELS)
    values = {}
    errors = []
    for number, one in enumerate(complete, start=1):
        # x is read 2 ns before the first amplifying clock, after the tie has opened
        amp_rises = measure.crossings(time, measure.column(table, "amp"), THRESHOLD, True)
        sampled = amp_rises[amp_rises > one["start"]]
        if not len(sampled):
            raise measure.MeasureError(f"conversion {number} has no amplifying clock")
        x = measure.value_at(time, measure.column(table, "vo") - measure.column(table, "vrefa"), sampled[0] - 2e-9)
        code = measure.reconstruct(one["digits"][:10], 2.0)
        ideal = x / measure.LSB_V
        text = " ".join(f"{digit:+d}" if digit else "0" for digit in one["digits"][:10])
        print(f"conversion {number}: x = {x * 1e3:.3f} mV, digits {text}")
        values[f"code_{number}"] = code
        values[f"ideal_{number}"] = float(ideal)
        errors.append(abs(code - ideal))
    values["code_err_lsb"] = float(max(errors))
    return values


def main():
    return measure.print_figures("convert_post", "convert.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
