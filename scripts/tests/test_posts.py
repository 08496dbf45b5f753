import numpy as np
import pytest

import channel_post
import convert_post
import fpn_post
import igula_measure as measure

VR = 0.4
HALF = 25e-9  # half a clock
STEP = 1e-9


class Recorder:
    """A waveform table built clock by clock, the way the controller drives the column."""

    def __init__(self):
        self.rows = []
        self.state = {name: 0.0 for name in ("amp", "first", "sel_vcal", "force_en", "force_d", "d_hi", "d_lo",
                                             "s1", "s2", "valid", "xcol.ota_inp", "xcol.ota_inn", "col",
                                             "vo", "xcol.vo", "vrefa", "vcal", "xcol.phx", "xcol.outp", "xcol.outn")}
        self.state.update({f"code{bit}": 0.0 for bit in range(10)})
        self.state["col"] = 1.6
        self.state["xcol.ota_inp"] = self.state["xcol.ota_inn"] = 0.6
        self.time = 0.0

    def clock(self, **levels):
        """One clock: changes take effect just after the rising edge; the digit is set for its middle."""
        for half, clk in ((0, 1.2), (1, 0.0)):
            if half == 0:
                self.state.update({name: value for name, value in levels.items() if not name.startswith("mid_")})
            else:
                self.state.update({name[4:]: value for name, value in levels.items() if name.startswith("mid_")})
            for offset in (0.0, HALF - STEP):
                self.rows.append({"time": self.time + offset, "clk": clk, **self.state})
            self.time += HALF

    def table(self):
        names = list(self.rows[0])
        return {name: np.array([row[name] for row in self.rows]) for name in names}


def convert(x, b, cycles, force=None, errors=None):
    """Digits of a conversion; with errors, also the residues, each step adding its error in volts."""
    residue, digits, residues = b * (x - VR), [], []
    for cycle in range(cycles):
        residues.append(residue)
        digit = 1 if residue > 0.1 else -1 if residue < -0.1 else 0
        if cycle == 0 and force is not None:
            digit = force
        digits.append(digit)
        residue = (1 + b) * residue - b * digit * VR + (errors or {}).get(cycle, 0.0)
    return (digits, residues) if errors is not None else digits


def outputs(residue):
    return {"xcol.outp": 0.6 + residue / 2, "xcol.outn": 0.6 - residue / 2}


def play(recorder, digits, vcal=False, force=None, tail=True, residues=None):
    """Clocks of one conversion; digit k and residue k are shown in the sampling clock after amplifying clock k."""
    shown = [0] + list(digits)
    held = [0.0] + list(residues if residues is not None else np.zeros(len(digits)))
    for cycle in range(len(digits)):
        force_level = 1.2 if (force is not None and cycle == 1) else 0.0
        common = dict(first=1.2 if cycle == 0 else 0.0, sel_vcal=1.2 if vcal else 0.0, force_en=force_level,
                      force_d=force_level if force == 1 else 0.0)
        digit = shown[cycle]
        recorder.clock(amp=0.0, d_hi=1.2 * (digit == 1), d_lo=1.2 * (digit == -1), **{"xcol.phx": 1.2},
                       **outputs(held[cycle]), **common)
        recorder.clock(amp=1.2, **{"xcol.phx": 0.0}, **common)
    if tail:
        recorder.clock(amp=0.0, first=0.0, force_en=0.0, d_hi=1.2 * (digits[-1] == 1), d_lo=1.2 * (digits[-1] == -1),
                       **{"xcol.phx": 1.2}, **outputs(held[-1]))


def play_forced(recorder, b, force, errors=None):
    digits, residues = convert(0.5, b, 14, force=force, errors=errors or {})
    play(recorder, digits, vcal=True, force=force, residues=residues)


def play_attempt(recorder, b):
    """One whole calibration attempt: PAIRS pairs, d1 forced to 0 then to +1."""
    for pair in range(channel_post.PAIRS):
        play_forced(recorder, b, 0)
        play_forced(recorder, b, 1)


def fpn_run(dark_x, b=1.0, offset=0.0, dark_cycles=2, vcal=True):
    """A VCAL conversion while the CDS takes a pixel of 10 mV dSIG, then the dark conversion's first cycles."""
    recorder = Recorder()
    recorder.clock(s1=1.2, vrefa=VR, vcal=0.9)
    digits, residues = convert(0.5, b, 3, errors={})
    play(recorder, digits, vcal=vcal, residues=[residue + offset for residue in residues])
    recorder.clock(s1=1.2)
    recorder.clock(s1=0.0, col=1.6)
    recorder.clock(s2=1.2, col=1.59, **{"xcol.vo": VR + dark_x})
    digits, residues = convert(dark_x, b, dark_cycles, errors={})
    play(recorder, digits, residues=[residue + offset for residue in residues], tail=dark_cycles > 1)
    recorder.clock(s2=0.0)
    recorder.clock()
    return recorder.table()


DARK_X = 0.0125 + measure.CDS_GAIN * 0.01


def test_fpn_dark_output_takes_off_the_pixels_own_signal_whatever_b():
    found = fpn_post.figures(fpn_run(DARK_X, b=0.985))
    assert found["b"] == pytest.approx(0.985, rel=1e-6)
    assert found["dsig_mv"] == pytest.approx(10.0, abs=1e-6)
    assert found["output_lsb"] == pytest.approx(16 + measure.CDS_GAIN * 0.01 / measure.LSB_V, abs=0.01)
    assert found["dark_lsb"] == pytest.approx(16, abs=0.01)


@pytest.mark.parametrize("offset", [1e-3, -2e-3])
def test_fpn_dark_output_keeps_a_converter_offset_of_either_sign(offset):
    found = fpn_post.figures(fpn_run(DARK_X, b=0.99, offset=offset))
    assert found["offset_mv"] == pytest.approx(offset * 1e3, abs=1e-6)
    assert found["dark_lsb"] == pytest.approx(16 + 512 * offset / (0.99 * VR), abs=0.01)


def test_fpn_refuses_a_dark_conversion_cut_before_its_first_residue():
    with pytest.raises(measure.MeasureError, match="first residue"):
        fpn_post.figures(fpn_run(DARK_X, dark_cycles=1))


def test_fpn_refuses_a_run_without_vcal_before_the_dark_level():
    with pytest.raises(measure.MeasureError, match="VCAL"):
        fpn_post.figures(fpn_run(DARK_X, vcal=False))


def test_fpn_refuses_a_run_without_a_dark_conversion():
    recorder = Recorder()
    recorder.clock()
    play(recorder, convert(0.5, 1.0, 10), vcal=True)
    recorder.clock()
    with pytest.raises(measure.MeasureError, match="dark conversion"):
        fpn_post.figures(recorder.table())


def test_channel_without_pixels_counts_its_calibrations_only():
    recorder = Recorder()
    recorder.clock()
    for attempt in range(2):
        play_attempt(recorder, 0.99)
    play_forced(recorder, 0.99, 0)
    recorder.clock()
    found = channel_post.figures(recorder.table())
    assert found["calibrations"] == 3
    assert "radix" not in found and "abs_err_lsb" not in found
    # the pairs of the last whole attempt are still solved one by one
    assert found["radix_pair1"] == pytest.approx(1.99, rel=3e-4)
    assert found["radix_pair2"] == pytest.approx(1.99, rel=3e-4)
    assert found["radix_spread_pct"] == pytest.approx(0.0, abs=0.05)
    # an exact recursion fits with no residual
    assert found["residue_fit_radix"] == pytest.approx(1.99, rel=1e-6)
    assert found["residue_fit_b"] == pytest.approx(0.99, rel=1e-6)
    assert found["residue_err_rms_mv"] == pytest.approx(0.0, abs=1e-6)


def test_a_calibration_cut_off_by_the_end_of_the_run_is_left_out():
    recorder = Recorder()
    recorder.clock()
    play_attempt(recorder, 0.99)
    for pair in range(channel_post.PAIRS):
        play_forced(recorder, 0.98, 0)
        if pair < channel_post.PAIRS - 1:
            play_forced(recorder, 0.98, 1)
    digits = convert(0.5, 0.98, 14, force=1)
    play(recorder, digits[:5], vcal=True, force=1, tail=False)
    found = channel_post.figures(recorder.table())
    assert found["calibrations"] == 2
    assert found["radix_pair1"] == pytest.approx(1.99, rel=3e-4)
    assert found["radix_pair2"] == pytest.approx(1.99, rel=3e-4)


@pytest.mark.parametrize("first, second", [(1.0, 0.98), (0.98, 1.0)])
def test_pair_radices_and_their_spread(first, second):
    recorder = Recorder()
    recorder.clock()
    for b in (first, second):
        play_forced(recorder, b, 0)
        play_forced(recorder, b, 1)
    recorder.clock()
    found = channel_post.figures(recorder.table())
    assert found["radix_pair1"] == pytest.approx(1 + first, rel=3e-4)
    assert found["radix_pair2"] == pytest.approx(1 + second, rel=3e-4)
    # 0.02 apart around 1.99
    assert found["radix_spread_pct"] == pytest.approx(100 * 0.02 / 1.99, rel=0.03)


def test_idle_and_discarded_cycles_stay_out_of_the_pairs():
    recorder = Recorder()
    recorder.clock()
    for cycle in range(8):
        play(recorder, [1], vcal=True, tail=False)
    for pair in range(channel_post.PAIRS):
        for force in (0, 1):
            play(recorder, [1], vcal=True, tail=False)
            # the d1 = +1 half of the second pair sits 3 mV higher
            level = 0.6 + 3e-3 * (pair == 1 and force == 1)
            recorder.state["xcol.ota_inp"] = recorder.state["xcol.ota_inn"] = level
            play_forced(recorder, 0.99, force)
            recorder.state["xcol.ota_inp"] = recorder.state["xcol.ota_inn"] = 0.6
    recorder.clock()
    found = channel_post.figures(recorder.table())
    assert found["calibrations"] == 1
    assert found["radix_pair1"] == pytest.approx(1.99, rel=3e-4)
    assert found["radix_pair2"] == pytest.approx(1.99, rel=3e-4)
    assert found["cm_step_mv"] == pytest.approx(3.0, rel=0.01)


def converter_run(levels, gain=1.0):
    recorder = Recorder()
    recorder.clock(vrefa=0.4)
    for x in levels:
        recorder.state["vo"] = 0.4 + x
        play(recorder, convert(gain * x, 1.0, 10))
    recorder.clock()
    return recorder.table()


def test_convert_codes_against_the_held_inputs():
    found = convert_post.figures(converter_run([0.211, 0.633]))
    assert found["ideal_1"] == pytest.approx(0.211 / measure.LSB_V)
    assert found["ideal_2"] == pytest.approx(0.633 / measure.LSB_V)
    assert found["code_err_lsb"] < 1.0


def test_convert_sees_a_gain_error_of_either_sign():
    # 1% gain error, high then low: 8.1 LSB at the upper level in both orders, within a code step
    high = convert_post.figures(converter_run([0.211, 0.633], gain=1.01))
    low = convert_post.figures(converter_run([0.633, 0.211], gain=0.99))
    assert high["code_err_lsb"] == pytest.approx(8.1, abs=1.0)
    assert low["code_err_lsb"] == pytest.approx(8.1, abs=1.0)


def test_convert_refuses_a_short_run():
    with pytest.raises(measure.MeasureError, match="complete conversions"):
        convert_post.figures(converter_run([0.211]))


def test_pair_radices_need_the_pairs_in_order():
    recorder = Recorder()
    recorder.clock()
    for pair in range(channel_post.PAIRS):
        play_forced(recorder, 1.0, 1)
        play_forced(recorder, 1.0, 0)
    recorder.clock()
    with pytest.raises(measure.MeasureError, match="order"):
        channel_post.figures(recorder.table())


@pytest.mark.parametrize("cycle", [3, 8])
def test_one_wrong_step_shows_in_the_recursion_figures(cycle):
    recorder = Recorder()
    recorder.clock()
    for pair in range(channel_post.PAIRS):
        play_forced(recorder, 0.99, 0, errors={cycle: 2e-3} if pair == 1 else None)
        play_forced(recorder, 0.99, 1)
    recorder.clock()
    found = channel_post.figures(recorder.table())
    # one step of 2 mV among about fifty: the fit takes a little of it, the rest stays on that step
    assert 1.5 < found["residue_err_max_mv"] < 2.0
    assert found["residue_err_rms_mv"] < 0.4
    assert found["residue_fit_radix"] == pytest.approx(1.99, abs=2e-3)


def test_recursion_fit_needs_the_residue_nodes():
    recorder = Recorder()
    recorder.clock()
    play_attempt(recorder, 0.99)
    recorder.clock()
    table = recorder.table()
    del table["xcol.phx"]
    with pytest.raises(measure.MeasureError, match="xcol.phx"):
        channel_post.figures(table)


# Pixel frames of the channel bench: four levels, an overexposed pixel and a dark one
LEVELS_V = [0.2, 0.8, 0.02, 0.45, 1.2, 0.0]


def play_pixel(recorder, dsig, code):
    """A CDS sample of dsig, a conversion and the code's valid pulse."""
    recorder.clock(s1=1.2, col=1.6)
    recorder.clock(s1=0.0)
    recorder.clock(s2=1.2, col=1.6 - dsig)
    recorder.clock(s2=0.0)
    play(recorder, convert(min(dsig, 0.8) / 2, 0.99, 10))
    bits = {f"code{bit}": 1.2 * ((code >> bit) & 1) for bit in range(10)}
    recorder.clock(valid=1.2, **bits)
    recorder.clock(valid=0.0)


def pixel_run(codes):
    recorder = Recorder()
    recorder.clock()
    play_attempt(recorder, 0.99)
    # the CDS rests in reset after calibration and opens S1 for two clocks as the first frame starts
    recorder.clock(s1=1.2, col=1.61)
    recorder.clock(s1=0.0)
    recorder.clock(s1=0.0)
    for dsig, code in zip(LEVELS_V, codes):
        play_pixel(recorder, dsig, code)
    return channel_post.figures(recorder.table())


def nominal_codes():
    return [min(1023, int(round(code))) for code in measure.ideal_code(LEVELS_V)]


def test_the_overexposed_pixel_stays_out_of_the_range_figures():
    found = pixel_run(nominal_codes())
    assert found["overexposed_code"] == 1023
    assert found["max_code"] < 1023
    assert found["abs_err_lsb"] < 0.5
    assert found["endpoint_err_lsb"] < 0.5
    assert found["recovery_err_lsb"] < 0.5


def test_a_slow_recovery_shows_in_the_absolute_error_only():
    codes = nominal_codes()
    codes[-1] += 20
    found = pixel_run(codes)
    assert found["recovery_err_lsb"] == pytest.approx(20, abs=0.5)
    assert found["abs_err_lsb"] == pytest.approx(20, abs=0.5)
    assert found["endpoint_err_lsb"] < 0.5
