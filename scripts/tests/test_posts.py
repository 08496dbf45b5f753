import numpy as np
import pytest

import channel_post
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
                                             "s1", "s2", "valid", "xcol.ota_inp", "xcol.ota_inn", "col")}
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


def convert(x, b, cycles, force=None):
    residue, digits = b * (x - VR), []
    for cycle in range(cycles):
        digit = 1 if residue > 0.1 else -1 if residue < -0.1 else 0
        if cycle == 0 and force is not None:
            digit = force
        digits.append(digit)
        residue = (1 + b) * residue - b * digit * VR
    return digits


def play(recorder, digits, vcal=False, force=None, tail=True):
    """Clocks of one conversion; digit k is shown on d_hi/d_lo in the sampling clock after amplifying clock k."""
    shown = [0] + list(digits)
    for cycle in range(len(digits)):
        force_level = 1.2 if (force is not None and cycle == 1) else 0.0
        common = dict(first=1.2 if cycle == 0 else 0.0, sel_vcal=1.2 if vcal else 0.0, force_en=force_level,
                      force_d=force_level if force == 1 else 0.0)
        digit = shown[cycle]
        recorder.clock(amp=0.0, d_hi=1.2 * (digit == 1), d_lo=1.2 * (digit == -1), **common)
        recorder.clock(amp=1.2, **common)
    if tail:
        recorder.clock(amp=0.0, first=0.0, force_en=0.0, d_hi=1.2 * (digits[-1] == 1), d_lo=1.2 * (digits[-1] == -1))


def test_fpn_figures_use_the_samples_own_radix():
    b = 0.985
    recorder = Recorder()
    recorder.clock()
    play(recorder, convert(0.5, b, 14, force=0), vcal=True, force=0)
    recorder.clock(s1=1.2)
    recorder.clock(s1=0.0, col=1.6)
    recorder.clock(s2=1.2, col=1.59)
    play(recorder, convert(0.5, b, 14, force=1), vcal=True, force=1)
    dark_x = 0.0125 + measure.CDS_GAIN * 0.01
    play(recorder, convert(dark_x, b, 10))
    recorder.clock(s2=0.0)
    recorder.clock()
    found = fpn_post.figures(recorder.table())
    assert found["radix"] == pytest.approx(1 + b, rel=3e-4)
    # the dark pixel's own 10 mV is taken off, so the column reads close to code 16
    assert found["dark_lsb"] == pytest.approx(16, abs=1.0)
    assert found["output_lsb"] == pytest.approx(16 + measure.CDS_GAIN * 0.01 / measure.LSB_V, abs=1.0)


def test_fpn_refuses_a_run_without_a_pair():
    recorder = Recorder()
    recorder.clock()
    play(recorder, convert(0.1, 1.0, 10))
    recorder.clock()
    with pytest.raises(measure.MeasureError, match="calibration pair"):
        fpn_post.figures(recorder.table())


def test_channel_without_pixels_counts_its_calibrations_only():
    recorder = Recorder()
    recorder.clock()
    for attempt in range(2):
        for pair in range(channel_post.PAIRS):
            play(recorder, convert(0.5, 1.0, 14, force=0), vcal=True, force=0)
            play(recorder, convert(0.5, 1.0, 14, force=1), vcal=True, force=1)
    play(recorder, convert(0.5, 1.0, 14, force=0), vcal=True, force=0)
    recorder.clock()
    found = channel_post.figures(recorder.table())
    assert found["calibrations"] == 3
    assert "radix" not in found and "abs_err_lsb" not in found
    # the pairs of the last whole attempt are still solved one by one
    assert found["radix_pair1"] == pytest.approx(2.0, rel=3e-4)
    assert found["radix_pair2"] == pytest.approx(2.0, rel=3e-4)
    assert found["radix_spread_pct"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("first, second", [(1.0, 0.98), (0.98, 1.0)])
def test_pair_radices_and_their_spread(first, second):
    recorder = Recorder()
    recorder.clock()
    for b in (first, second):
        play(recorder, convert(0.5, b, 14, force=0), vcal=True, force=0)
        play(recorder, convert(0.5, b, 14, force=1), vcal=True, force=1)
    recorder.clock()
    found = channel_post.figures(recorder.table())
    assert found["radix_pair1"] == pytest.approx(1 + first, rel=3e-4)
    assert found["radix_pair2"] == pytest.approx(1 + second, rel=3e-4)
    # 0.02 apart around 1.99
    assert found["radix_spread_pct"] == pytest.approx(100 * 0.02 / 1.99, rel=0.03)


def test_pair_radices_need_the_pairs_in_order():
    recorder = Recorder()
    recorder.clock()
    for pair in range(channel_post.PAIRS):
        play(recorder, convert(0.5, 1.0, 14, force=1), vcal=True, force=1)
        play(recorder, convert(0.5, 1.0, 14, force=0), vcal=True, force=0)
    recorder.clock()
    with pytest.raises(measure.MeasureError, match="order"):
        channel_post.figures(recorder.table())
