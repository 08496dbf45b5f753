#!/usr/bin/env python3
"""OTA input common mode and codes of the two conversions after an overexposed pixel."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import igula_measure as measure  # noqa: E402

THRESHOLD = 0.6
VCM = 0.6
CONVERSIONS = 3


def figures(table):
    time = measure.column(table, "time")
    complete = measure.input_conversions(table, THRESHOLD, CONVERSIONS)
    amp_ends = measure.crossings(time, measure.column(table, "amp"), THRESHOLD, False)
    amp_rises = measure.crossings(time, measure.column(table, "amp"), THRESHOLD, True)
    values = {}
    deviations = []
    for number, one in enumerate(complete):
        end = complete[number + 1]["start"] if number + 1 < CONVERSIONS else time[-1]
        ends = amp_ends[(amp_ends > one["start"]) & (amp_ends <= end)]
        common = (measure.value_at(time, measure.column(table, "ota_inp"), ends - 2e-9)
                  + measure.value_at(time, measure.column(table, "ota_inn"), ends - 2e-9)) / 2
        control = measure.value_at(time, measure.column(table, "xota.cmctl"), ends - 2e-9)
        x = measure.value_at(time, measure.column(table, "vo") - measure.column(table, "vrefa"),
                             amp_rises[amp_rises > one["start"]][0] - 2e-9)
        code = measure.reconstruct(one["digits"][:10], 2.0)
        deviation = float(np.max(np.abs(common - VCM))) * 1e3
        print(f"conversion {number + 1}: x = {x * 1e3:.1f} mV, code {code:.2f} against {x / measure.LSB_V:.2f}, "
              f"OTA input common mode {np.min(common) - VCM:+.4f} to {np.max(common) - VCM:+.4f} V from VCM, "
              f"cmctl {np.min(control):.4f} to {np.max(control):.4f} V")
        if number:
            deviations.append(deviation)
            values[f"code_err_{number + 1}_lsb"] = float(abs(code - x / measure.LSB_V))
    values["cm_after_mv"] = max(deviations)
    return values


def main():
    return measure.print_figures("overload_post", "overload.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
