"""Measurements on Igula transients: waveform tables, edges, digits, radix, codes and errors."""

import math
import os
import pathlib
import sys

import numpy as np

LSB_V = 0.8 / 1024
CDS_GAIN = 31 / 32
DARK_CODE = 16


class MeasureError(Exception):
    """A waveform file or a record that cannot give the figure."""


# Waveform tables

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split() if lines else []
    if len(names) < 2:
        raise MeasureError(f"{path}: the first line names no columns")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    key = name.lower()
    if key not in table:
        raise MeasureError(f"the waveform file has no column {name}")
    return table[key]


# Edges and samples

def crossings(time, values, level, rising=True):
    """Times where values cross level upwards (or downwards), by linear interpolation."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, at):
    return np.interp(at, time, values)


def high_at(time, values, at, threshold):
    return value_at(time, values, at) > threshold


# Digits

def digits_from_levels(high, low):
    """Signed digits from the sampled d_hi and d_lo levels; both high is no valid decision."""
    high, low = np.asarray(high, bool), np.asarray(low, bool)
    if np.any(high & low):
        raise MeasureError("d_hi and d_lo are both high at a digit sample")
    return high.astype(int) - low.astype(int)


def conversions(table, threshold):
    """Each conversion: start time, whether VCAL and forcing were used, and its digits in order.

    The controller takes digit k at the clk edge that ends the sampling clock after amplifying clock k, so each
    digit is sampled 1 ns before the first rising clk edge after the amplifying clock ends."""
    time = column(table, "time")
    clk, amp, first = (column(table, name) for name in ("clk", "amp", "first"))
    amp_ends = crossings(time, amp, threshold, False)
    # Every sampling clock with first high starts a conversion: the idle and the discarded VCAL cycles hold
    # first high from one cycle to the next.
    cycle_starts = amp_ends[high_at(time, first, amp_ends + 5e-9, threshold)]
    rises = crossings(time, first, threshold, True)
    rises = [when for when in rises if not np.any(np.abs(cycle_starts - when) < 5e-9)]
    starts = np.sort(np.concatenate([cycle_starts, rises]))
    clk_rises = crossings(time, clk, threshold, True)
    result = []
    for number, start in enumerate(starts):
        end = starts[number + 1] if number + 1 < len(starts) else time[-1]
        ends = amp_ends[(amp_ends > start) & (amp_ends <= end)]
        samples = [clk_rises[clk_rises > when + 2e-9][0] - 1e-9 for when in ends if np.any(clk_rises > when + 2e-9)]
        if len(samples) < len(ends):
            ends = ends[: len(samples)]
        high = high_at(time, column(table, "d_hi"), samples, threshold)
        low = high_at(time, column(table, "d_lo"), samples, threshold)
        cycle2 = ends[1] - 1e-9 if len(ends) > 1 else start
        result.append({
            "start": start,
            "vcal": bool(high_at(time, column(table, "sel_vcal"), start + 30e-9, threshold)),
            "forced": bool(high_at(time, column(table, "force_en"), cycle2, threshold)),
            "force_high": bool(high_at(time, column(table, "force_d"), cycle2, threshold)),
            "digits": digits_from_levels(high, low) if samples else np.zeros(0, int),
        })
    return result


def input_conversions(table, threshold, needed, bits=10):
    """The first needed conversions of the input (no VCAL) that took all their digits."""
    found = [one for one in conversions(table, threshold) if not one["vcal"]]
    complete = [one for one in found if len(one["digits"]) >= bits]
    if len(complete) < needed:
        raise MeasureError(f"{len(complete)} complete conversions of the input, {needed} needed")
    return complete[:needed]


# Radix

def radix_from_pairs(pairs, start=2.0, steps=20):
    """Solve sum over k of (da(k) - db(k)) G^-(k-1) = 1 for G, averaged over pairs of tails d(2), d(3), ...

    Each pair is (digits with d1 forced to 0, digits with d1 forced to +1), both starting at d1."""
    if not pairs:
        raise MeasureError("no calibration pair")
    length = min(min(len(a), len(b)) for a, b in pairs)
    if length < 3:
        raise MeasureError("calibration conversions with fewer than three digits")
    difference = np.mean([np.asarray(a[1:length]) - np.asarray(b[1:length]) for a, b in pairs], axis=0)
    powers = np.arange(1, length)
    u = 1.0 / start
    for _ in range(steps):
        value = np.sum(difference * u ** powers) - 1.0
        slope = np.sum(difference * powers * u ** (powers - 1))
        if slope <= 0:
            raise MeasureError("the calibration digits give no usable slope")
        u -= value / slope
    if not 0.25 < u < 1.0:
        raise MeasureError(f"the calibration digits solve to G = {1 / u:.4g}, no radix")
    return 1.0 / u


def recursion_fit(records, vr=0.4):
    """Least-squares fit of r(k+1) = G r(k) - b d(k) VR + c over the held residues of several conversions.

    Each record is (held, used): held[k] is the residue that C1 samples after amplifying clock k + 1, used[k] the
    digit that the references applied in the amplifying clock after it. Returns G, b, c and the residuals."""
    rows, targets = [], []
    for held, used in records:
        held = np.asarray(held, float)
        for k in range(min(len(held) - 1, len(used))):
            rows.append([held[k], -used[k] * vr, 1.0])
            targets.append(held[k + 1])
    if len(rows) < 4:
        raise MeasureError(f"{len(rows)} residue steps, at least four needed for the recursion fit")
    rows, targets = np.array(rows), np.array(targets)
    if np.linalg.matrix_rank(rows) < 3:
        raise MeasureError("the residue steps do not tell G, b and the offset apart")
    solution = np.linalg.lstsq(rows, targets, rcond=None)[0]
    return solution[0], solution[1], solution[2], targets - rows @ solution


def held_residues(table, conversion, threshold, count=None):
    """Differential residue 1 ns before phx falls in the sampling clock after each amplifying clock of a conversion.

    The clock after the last amplifying clock already samples the next input, so the last residue is not held.
    With count, the first count residues are read whatever the digits say."""
    time = column(table, "time")
    amp_ends = crossings(time, column(table, "amp"), threshold, False)
    phx_falls = crossings(time, column(table, "xcol.phx"), threshold, False)
    residue = column(table, "xcol.outp") - column(table, "xcol.outn")
    held = []
    for end in amp_ends[amp_ends > conversion["start"]][: len(conversion["digits"]) - 1 if count is None else count]:
        after = phx_falls[phx_falls > end]
        if not len(after) or after[0] - end > 60e-9:
            break
        held.append(value_at(time, residue, after[0] - 1e-9))
    return np.array(held)


def sampled_input(table, start, plus, threshold):
    """x = plus - vrefa 2 ns before the first amplifying clock after start, once the tie has opened."""
    time = column(table, "time")
    amp_rises = crossings(time, column(table, "amp"), threshold, True)
    sampled = amp_rises[amp_rises > start]
    if not len(sampled):
        raise MeasureError("a conversion has no amplifying clock")
    return float(value_at(time, column(table, plus) - column(table, "vrefa"), sampled[0] - 2e-9))


def reconstruct(digits, radix):
    """Code = round(512 (1 + sum d(k) G^-k)), clipped to 0..1023."""
    digits = np.asarray(digits, float)
    total = np.sum(digits * radix ** -np.arange(1, len(digits) + 1))
    return int(min(1023, max(0, math.floor(512 * (1 + total) + 0.5))))


# Codes and errors

def codes_at_valid(table, threshold, bits=10):
    """Codes read from code9..code0 in the middle of each valid pulse."""
    time = column(table, "time")
    valid = column(table, "valid")
    rises = crossings(time, valid, threshold, True)
    falls = crossings(time, valid, threshold, False)
    codes = []
    for rise in rises:
        fall = falls[falls > rise]
        middle = (rise + fall[0]) / 2 if len(fall) else rise + 10e-9
        value = 0
        for bit in range(bits - 1, -1, -1):
            value = 2 * value + int(high_at(time, column(table, f"code{bit}"), middle, threshold))
        codes.append(value)
    return np.array(codes, int)


def ideal_code(dsig_v):
    """The nominal transfer at gain one: 16 + (31/32) dSIG / LSB."""
    return DARK_CODE + CDS_GAIN * np.asarray(dsig_v, float) / LSB_V


def absolute_error(codes, dsig_v):
    codes = np.asarray(codes, float)
    if len(codes) == 0 or len(codes) != len(dsig_v):
        raise MeasureError(f"{len(codes)} codes for {len(dsig_v)} pixel levels")
    return float(np.max(np.abs(codes - ideal_code(dsig_v))))


def endpoint_error(codes, dsig_v):
    """Worst distance of any code from the line through the codes of the lowest and highest level."""
    codes, dsig = np.asarray(codes, float), np.asarray(dsig_v, float)
    if len(codes) < 3 or len(codes) != len(dsig):
        raise MeasureError("the end-point line needs at least three levels with a code each")
    low, high = np.argmin(dsig), np.argmax(dsig)
    if dsig[high] - dsig[low] <= 0:
        raise MeasureError("the pixel levels do not differ")
    slope = (codes[high] - codes[low]) / (dsig[high] - dsig[low])
    line = codes[low] + slope * (dsig - dsig[low])
    return float(np.max(np.abs(codes - line)))



# Post scripts

def print_figures(name, waveform_file, figures):
    """Run figures() on the waveform file in $SIGNOFF_DIR and print 'name = value' lines; 1 on a failed record."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = figures(read_table(folder / waveform_file))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0
