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
    complete = measure.input_conversions(table, THRESHOLD, LEVELS)
    values = {}
    errors = []
    for number, one in enumerate(complete, start=1):
        x = measure.sampled_input(table, one["start"], "vo", THRESHOLD)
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
