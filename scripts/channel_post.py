#!/usr/bin/env python3
"""Figures of the channel bench: calibration digits and radix, pixel codes, errors and the OTA input common mode."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import igula_measure as measure  # noqa: E402

PAIRS = 2
CAL_DIGITS = 14
PIXELS = 6
# The fifth pixel lies far beyond full scale; the sixth, dark, shows how the channel recovers from it.
OVEREXPOSED = 4
LEVELS = list(range(OVEREXPOSED))
IN_RANGE = [number for number in range(PIXELS) if number != OVEREXPOSED]
THRESHOLD = 0.6
VCM = 0.6


def last_attempt(forced):
    """The forced conversions of the last whole attempt, checked to come in (d1 = 0, d1 = +1) order."""
    # a conversion cut off by the end of the run closes no attempt
    forced = [one for one in forced if len(one["digits"]) >= CAL_DIGITS]
    whole = len(forced) // (2 * PAIRS) * 2 * PAIRS
    if whole == 0:
        raise measure.MeasureError(f"{len(forced)} forced calibration conversions, {2 * PAIRS} needed")
    last = forced[whole - 2 * PAIRS: whole]
    for zero, plus in zip(last[::2], last[1::2]):
        if zero["force_high"] or not plus["force_high"]:
            raise measure.MeasureError("calibration conversions are not in (d1 = 0, d1 = +1) order")
    return last


def calibration_pairs(last):
    pairs = []
    for number in range(PAIRS):
        zero, plus = last[2 * number], last[2 * number + 1]
        pairs.append((zero["digits"], plus["digits"]))
        for name, one in (("0", zero), ("+1", plus)):
            text = " ".join(f"{digit:+d}" if digit else "0" for digit in one["digits"])
            print(f"calibration pair {number + 1}, d1 forced to {name}: {text}")
    return pairs


def recursion_figures(table, conversions):
    """How far the held residues of the calibration conversions stray from a fitted linear recursion."""
    records = []
    for one in conversions:
        used = np.array(one["digits"], int)
        if one["forced"] and len(used):
            used[0] = 1 if one["force_high"] else 0
        records.append((measure.held_residues(table, one, THRESHOLD), used))
    radix, weight, offset, residual = measure.recursion_fit(records)
    return {"residue_fit_radix": radix, "residue_fit_b": weight, "residue_fit_offset_mv": offset * 1e3,
            "residue_err_rms_mv": float(np.sqrt(np.mean(residual ** 2))) * 1e3,
            "residue_err_max_mv": float(np.max(np.abs(residual))) * 1e3}


def common_mode(table, start, end):
    """OTA input common mode 2 ns before the end of every amplifying clock from start to end."""
    time = measure.column(table, "time")
    amp_ends = measure.crossings(time, measure.column(table, "amp"), THRESHOLD, False)
    amp_ends = amp_ends[(amp_ends > start) & (amp_ends <= end)]
    return (measure.value_at(time, measure.column(table, "xcol.ota_inp"), amp_ends - 2e-9)
            + measure.value_at(time, measure.column(table, "xcol.ota_inn"), amp_ends - 2e-9)) / 2


def common_mode_figures(table, found, last):
    """Mean OTA input common mode of each calibration conversion, and its largest step within a pair."""
    means = []
    for one in last:
        following = [other["start"] for other in found if other["start"] > one["start"]]
        end = following[0] if following else measure.column(table, "time")[-1]
        means.append(float(np.mean(common_mode(table, one["start"], end))))
    for number, mean in enumerate(means, start=1):
        print(f"calibration conversion {number}: OTA input common mode {(mean - VCM) * 1e3:+.2f} mV from VCM")
    steps = [abs(plus - zero) for zero, plus in zip(means[::2], means[1::2])]
    return {"cm_step_mv": max(steps) * 1e3}


def pair_figures(pairs):
    """Radix of each pair alone and their spread in percent of the mean."""
    single = [measure.radix_from_pairs([pair]) for pair in pairs]
    values = {f"radix_pair{number}": radix for number, radix in enumerate(single, start=1)}
    values["radix_spread_pct"] = float((max(single) - min(single)) / np.mean(single) * 100)
    return values


def figures(table):
    time = measure.column(table, "time")
    found = measure.conversions(table, THRESHOLD)
    pixel = [number for number, one in enumerate(found) if not one["vcal"]]
    forced = [one for one in found[: pixel[0] if pixel else len(found)] if one["forced"]]
    # each attempt starts with a conversion whose first digit is forced to 0
    attempts = -(-sum(not one["force_high"] for one in forced) // PAIRS)
    if not pixel:
        # A run that never reaches a pixel still says how often it calibrated and how its last pairs solved;
        # the code figures stay missing.
        values = {"calibrations": attempts}
        if sum(len(one["digits"]) >= CAL_DIGITS for one in forced) >= 2 * PAIRS:
            last = last_attempt(forced)
            values.update(pair_figures(calibration_pairs(last)))
            values.update(common_mode_figures(table, found, last))
            values.update(recursion_figures(table, last))
        return values
    last = last_attempt(forced)
    pairs = calibration_pairs(last)
    radix = measure.radix_from_pairs(pairs)

    codes = measure.codes_at_valid(table, THRESHOLD)
    s1 = measure.column(table, "s1")
    s2 = measure.column(table, "s2")
    col = measure.column(table, "col")
    reset_times = measure.crossings(time, s1, THRESHOLD, False)
    closes = measure.crossings(time, s1, THRESHOLD, True)
    signal_times = measure.crossings(time, s2, THRESHOLD, False)
    levels = []
    for reset_time in reset_times:
        # S1 also opens for clocks 0 and 1 of the first frame after a rest in reset, and closes again before any
        # signal is taken
        after = signal_times[signal_times > reset_time]
        if len(after) and not np.any((closes > reset_time) & (closes < after[0])):
            reset_level = measure.value_at(time, col, reset_time - 1e-9)
            signal_level = measure.value_at(time, col, after[0] - 1e-9)
            levels.append(reset_level - signal_level)
    if len(codes) < PIXELS or len(levels) < PIXELS:
        raise measure.MeasureError(f"{len(codes)} valid codes and {len(levels)} finished CDS samples, "
                                   f"{PIXELS} of each needed")
    codes = np.asarray(codes[:PIXELS])
    dsig = np.array(levels[:PIXELS])

    # the controller's codes against our own rebuild from the same digits; a frame with no pixel held converts
    # VCAL, so the pixel conversions and the valid codes run in step
    rebuilt = [measure.reconstruct(found[number]["digits"][:10], radix) for number in pixel[: len(codes)]]

    # OTA input common mode at the end of every amplifying clock of the pixel conversions in range; the overloaded
    # conversion is left out
    starts = [found[number]["start"] for number in pixel] + [time[-1]]
    common = np.concatenate([common_mode(table, starts[index], starts[index + 1])
                             for index in range(len(pixel)) if index != OVEREXPOSED])

    ideal = measure.ideal_code(dsig)
    values = {"radix": radix, **pair_figures(pairs), **common_mode_figures(table, found, last),
              **recursion_figures(table, last)}
    for number, (code, level, target) in enumerate(zip(codes, dsig, ideal), start=1):
        values[f"code_{number}"] = code
        values[f"dsig_{number}_mv"] = level * 1e3
        values[f"ideal_{number}"] = target
    # the end-point line through the four levels; the absolute error and the top code also over the recovery
    values["abs_err_lsb"] = measure.absolute_error(codes[IN_RANGE], dsig[IN_RANGE])
    values["endpoint_err_lsb"] = measure.endpoint_error(codes[LEVELS], dsig[LEVELS])
    values["max_code"] = int(np.max(codes[IN_RANGE]))
    values["overexposed_code"] = int(codes[OVEREXPOSED])
    values["recovery_err_lsb"] = float(abs(codes[-1] - ideal[-1]))
    values["rebuild_diff_lsb"] = float(np.max(np.abs(np.array(rebuilt[: len(codes)]) - codes)))
    values["ota_cm_min_v"] = float(np.min(common))
    values["ota_cm_max_v"] = float(np.max(common))
    values["ota_cm_dev_mv"] = float(np.max(np.abs(common - VCM))) * 1e3
    values["calibrations"] = attempts
    return values


def main():
    return measure.print_figures("channel_post", "channel.txt", figures)


if __name__ == "__main__":
    sys.exit(main())
