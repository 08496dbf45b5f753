#!/usr/bin/env python3
"""Dark output of one mismatch sample at gain one, before digital correction.

The output is read from the dark conversion's first residue, r1 = b (x - VR) plus the converter's offset, as
512 (1 + r1 / (b VR)): that is the code that a calibrated radix rebuilds from the digits, without the code step.
b is the slope of r1 between the VCAL conversion just before and the dark one, so the offset, which both carry,
stays in the output and drops out of b. The pixel bench model has mismatch too, so its dark dSIG moves by a
couple of millivolts from sample to sample. That is the pixel's own fixed pattern, not the column's, so the
figure is the column's output less the nominal transfer of the dSIG measured on the column line before the
converter samples: the code that this column gives a pixel with dSIG = 0."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import igula_measure as measure  # noqa: E402

THRESHOLD = 0.6
VR = 0.4


def first_step(table, conversion, plus):
    """Sampled input x (plus less vrefa) and the held first residue of a conversion."""
    held = measure.held_residues(table, conversion, THRESHOLD, count=1)
    if not len(held):
        raise measure.MeasureError("a conversion ends before its first residue is held")
    return measure.sampled_input(table, conversion["start"], plus, THRESHOLD), float(held[0])


def figures(table):
    found = measure.conversions(table, THRESHOLD)
    dark = [number for number, one in enumerate(found) if not one["vcal"]]
    if not dark:
        raise measure.MeasureError("the run has no dark conversion")
    if dark[-1] == 0 or not found[dark[-1] - 1]["vcal"]:
        raise measure.MeasureError("no VCAL conversion precedes the dark conversion")
    x_dark, r1_dark = first_step(table, found[dark[-1]], "xcol.vo")
    x_cal, r1_cal = first_step(table, found[dark[-1] - 1], "vcal")
    if x_cal - x_dark < 0.1:
        raise measure.MeasureError(f"VCAL and the dark level lie {(x_cal - x_dark) * 1e3:.1f} mV apart, too close for b")
    b = (r1_cal - r1_dark) / (x_cal - x_dark)
    output_lsb = 512 * (1 + r1_dark / (b * VR))

    # dSIG on the column line from the reset sample to just before the converter's kick at its input sampling
    time = measure.column(table, "time")
    col = measure.column(table, "col")
    signal_time = found[dark[-1]]["start"] - 1e-9
    reset_time = measure.crossings(time, measure.column(table, "s1"), THRESHOLD, False)
    reset_time = reset_time[reset_time < signal_time]
    if not len(reset_time):
        raise measure.MeasureError("the run has no CDS reset sample before the dark conversion")
    dsig = measure.value_at(time, col, reset_time[-1] - 1e-9) - measure.value_at(time, col, signal_time)
    column_lsb = output_lsb - (measure.ideal_code(dsig) - measure.DARK_CODE)
    return {"dark_lsb": float(column_lsb), "output_lsb": float(output_lsb), "b": float(b),
            "offset_mv": (r1_dark - b * (x_dark - VR)) * 1e3, "x_mv": x_dark * 1e3, "dsig_mv": float(dsig) * 1e3}


def main():
    return measure.print_figures("fpn_post", "fpn.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
