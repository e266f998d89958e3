# ---------------------------------------------------------------------------
# test_model_loop.py    model loop, offset tones, overload and agreement
# ---------------------------------------------------------------------------
import sys
from dataclasses import replace

import numpy as np
import pytest

from conftest import ROOT
from model import MODES, read_bitstream, reconstruct
from model.agreement import dc_mean
from model.blocks import ChannelBlocks, CornerBlocks
from model.corner import BenchError, offset_tones, offset_words
from model.hadamard import elements
from model.ideal import gap_figures
from model.loop import A1, G, convert as ideal_convert, modulate as ideal_modulate
from model.measure import dc_error
from model.nonideal import _poles, channel_loops, convert, ideal_loops, modulate, sampled
from model.reconstruct import FCLK

sys.path.insert(0, str(ROOT / "bench"))
import overload  # noqa: E402

# Block figures of the order seen at tt, typed in so that these cases need no simulation
TT_GAIN = (np.array([-0.4, 0.0, 0.4]), np.array([12600.0, 14900.0, 12500.0]))
TT_GAIN2 = (np.array([-0.4, 0.0, 0.4]), np.array([1.5e5, 3.0e5, 1.5e5]))


def corner_blocks(noise=(7.8e-5, 1.7e-4), tau=1.2e-10, a2=0.5, b2=1 / 11, g=G):
    levels = np.array([0.1, 0.45, 0.8])
    lag = np.full((2, 2, 3), tau)
    return CornerBlocks(*TT_GAIN, *TT_GAIN2, np.array([0.045, 0.18]), np.array([1e-7, 1e-6]),
                        levels, lag, noise, 1 / 11, a2, b2, (11 + 2) / 22, g)


def channel_blocks(offsets=(0.0, 0.0, 0.0, 0.0)):
    return ChannelBlocks(np.array(offsets, dtype=float), np.full(4, 0.0908))


# ---------------------------------------------------------------------------
# Ideal blocks give the ideal loop
# ---------------------------------------------------------------------------
def test_ideal_blocks_give_the_ideal_bits():
    x = 0.5 * np.cos(2 * np.pi * 20e3 / FCLK * np.arange(3000) + 0.4)
    rows = elements(15, len(x))
    for channel in range(4):
        s = x * rows[channel]
        assert (modulate(s, ideal_loops()[0]) == ideal_modulate(s, g=0.0)).all()
        assert (modulate(s, ideal_loops(g=G)[0]) == ideal_modulate(s)).all()


# ---------------------------------------------------------------------------
# Resonator
# ---------------------------------------------------------------------------
def test_osr5_without_the_resonator_capacitor_fails():
    x = np.full(400, 0.1)
    corner = corner_blocks(g=None)
    with pytest.raises(BenchError):
        convert(x, 5, corner, channel_blocks(), seed=0)
    assert convert(x, 15, corner, channel_blocks(), seed=0).bits.shape == (4, 400)


def test_osr15_switches_the_resonator_off():
    corner = corner_blocks()
    assert channel_loops(corner, channel_blocks(), 5)[0].g == G
    assert channel_loops(corner, channel_blocks(), 15)[0].g == 0.0


def test_still_plates_sample_the_input():
    x = 0.3 * np.cos(2 * np.pi * 20e3 / FCLK * np.arange(600))
    rows = elements(15, len(x))
    assert sampled(x, rows, corner_blocks(tau=0.0)) == pytest.approx(rows * x)


def test_lag_is_tau_times_slope():
    clocks = np.arange(600)
    omega = 2 * np.pi * 20e3 / FCLK
    x = 0.5 * np.cos(omega * clocks)
    rows = elements(15, len(x))
    lag = rows * x - sampled(x, rows, corner_blocks(tau=1e-9))
    slope = -0.5 * omega * FCLK * np.sin(omega * clocks)
    # both plates lag by 1 ns, which is twice half the differential slope
    assert lag[:, 1:-1] == pytest.approx((rows * slope * 1e-9)[:, 1:-1], rel=2e-3, abs=1e-9)


def test_pole_from_gain():
    poles = _poles(np.array([-0.4, 0.4]), np.array([1000.0, 1000.0]), 1 / 11, np.array([0.0]))
    assert poles[0] == pytest.approx(1 / (1 + 1 / 11 / 1001))


def test_leaky_integrator_loses_its_state():
    loop = channel_loops(corner_blocks(), channel_blocks(), 5)[0]
    weak = channel_loops(CornerBlocks(*(np.array([-0.4, 0.4]), np.array([50.0, 50.0])), *TT_GAIN2,
                                      np.array([0.045, 0.18]), np.zeros(2), np.array([0.1, 0.8]),
                                      np.zeros((2, 2, 2)), (0.0, 0.0), 1 / 11, 0.5, 1 / 11, 13 / 22),
                         channel_blocks(), 15)[0]
    assert min(loop.leak1) > 1 - 1e-5
    assert max(weak.leak1) == pytest.approx(1 / (1 + 1 / 11 / 51))


# ---------------------------------------------------------------------------
# Offsets, tones and words
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("channel, line", [(0, 0), (1, 2)])
def test_offset_of_one_channel_lands_on_its_line(channel, line):
    offsets = np.zeros(4)
    offsets[channel] = 100e-6
    tones = offset_tones(offsets, MODES[1])
    assert tones[line] == pytest.approx(100e-6)
    assert sum(tones) == pytest.approx(100e-6)


@pytest.mark.parametrize("channel", [2, 3])
def test_channels_two_and_three_give_a_quarter_rate_tone(channel):
    offsets = np.zeros(4)
    offsets[channel] = 100e-6
    tones = offset_tones(offsets, MODES[0])
    assert tones == pytest.approx((0.0, np.sqrt(2) * 100e-6, 0.0), abs=1e-12)


def test_offset_words_and_their_range():
    assert list(offset_words([1e-3, -2e-3, 0.0, 1.9e-6])) == [524, -1049, 0, 1]
    with pytest.raises(BenchError):
        offset_words([0.0, 0.07, 0.0, 0.0])


def test_cancelled_offsets_leave_no_tone():
    mode = MODES[1]
    offsets = (300e-6, -200e-6, 150e-6, 400e-6)
    x = 0.5 * np.cos(2 * np.pi * 20e3 / FCLK * np.arange(4096 * 15 + 2000))
    bits = convert(x, 15, corner_blocks(noise=(0.0, 0.0)), channel_blocks(offsets), seed=1).bits
    words = offset_words(offsets)
    kept = reconstruct(bits, mode)
    cancelled = reconstruct(bits, mode, offsets=words)
    difference = (kept.volts - cancelled.volts)[kept.fill:]
    columns = mode.demodulation_column(np.arange(len(kept.volts)))[kept.fill:]
    expected = (np.array([[1, 1, 1, 1], [1, -1, 1, -1], [1, 1, -1, -1], [1, -1, -1, 1]])[:, columns].T
                @ (words / 2.0 ** 19))
    assert difference == pytest.approx(expected, abs=4e-6)


# ---------------------------------------------------------------------------
# Worst of phases and theory gaps
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("flip", [False, True])
def test_gap_figures_take_the_worst_phase(flip):
    measured = [70.5, 72.9] if not flip else [72.9, 70.5]
    gaps = {(5, 1): (measured, 71.0), (15, 4): ([64.0, 64.2], 64.0)}
    worst, mean = gap_figures(gaps)
    assert worst == pytest.approx(1.9)
    assert mean == pytest.approx(0.7)


def test_gap_figures_need_a_figure():
    with pytest.raises(ValueError):
        gap_figures({})


# ---------------------------------------------------------------------------
# Overload
# ---------------------------------------------------------------------------
def test_model_recovers_from_a_burst():
    # With the resonator the period mean is back within 1 %FS 14 outputs
    # after the burst on every one of ten noise seeds, against the
    # 20-output limit.
    mode = MODES[0]
    cycles = (overload.BEFORE + overload.DURING + overload.AFTER) * overload.OSR
    x = overload.samples(cycles)
    _, stop = overload.burst_cycles()
    reference = overload.reference(x, mode)
    corner = corner_blocks()
    channels = channel_blocks((60e-6, -30e-6, 90e-6, 10e-6))
    counts = []
    for seed in range(1, 11):
        conversion = convert(x, mode.osr, corner, channels, seed=seed)
        assert max(conversion.peaks) == pytest.approx(0.70)
        result = reconstruct(conversion.bits, mode)
        difference = overload.period_mean(100 * (result.volts - reference))
        counts.append(overload.recovery(np.abs(difference), result.clocks, stop))
    assert None not in counts
    assert max(counts) <= 20


def test_wrong_cb2_sends_the_model_to_its_rails():
    mode = MODES[0]
    x = 0.5 * np.sin(2 * np.pi * 100e3 / FCLK * np.arange(4000))
    assert max(convert(x, 5, corner_blocks(), channel_blocks(), seed=1).peaks) < 0.5
    assert max(convert(x, 5, corner_blocks(b2=1 / 22), channel_blocks(), seed=1).peaks) == pytest.approx(0.70)
    assert mode.osr == 5


# ---------------------------------------------------------------------------
# DC agreement
# ---------------------------------------------------------------------------
def test_model_dc_mean_follows_channel_zero_offset():
    corner = corner_blocks(noise=(0.0, 0.0), tau=0.0)
    clean = dc_mean(0.25, 0, corner, channel_blocks())
    moved = dc_mean(0.25, 0, corner, channel_blocks((2e-3, 0.0, 0.0, 0.0)))
    assert clean == pytest.approx(0.25, abs=5e-4)
    # The resonator loop's DC reading wanders by several 1e-4 FS between
    # nearby levels, so the offset shows only to within 1e-3.
    assert moved - clean == pytest.approx(2e-3, abs=1e-3)


def test_model_gap_on_a_recorded_bitstream():
    # The recorded converter has no resonator, so both sides run without it
    # and take the plain word gain.
    plain = replace(MODES[0], word_gain=None, loop_gain=1.0)
    stream = read_bitstream(ROOT / "tests/cases/bitstream_converter_tt.txt")
    transistors = dc_error(reconstruct(stream.bits, plain), 0.25).mean_fs
    model = dc_mean(0.25, 0, corner_blocks(g=0.0), channel_blocks((80e-6, 140e-6, 110e-6, 75e-6)), mode=plain)
    # the recorded mean is 0.2491 FS, so the model lands within the 0.5 %FS row
    assert transistors == pytest.approx(0.2491, abs=2e-4)
    assert 100 * abs(model - transistors) < 0.5


def test_ideal_dac_matches_the_coefficient():
    assert ideal_loops()[0].dac == A1
    x = np.full(2000, 0.1)
    assert (ideal_convert(x, 5) == convert(x, 5, corner_blocks(noise=(0.0, 0.0), tau=0.0),
                                           ChannelBlocks(np.zeros(4), np.full(4, A1)), seed=0).bits).any()
