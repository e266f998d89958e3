# ---------------------------------------------------------------------------
# test_frozen_row.py    frozen Hadamard drivers on model bitstreams
# ---------------------------------------------------------------------------
import tomllib

import numpy as np
import pytest

from conftest import ROOT
from model import MODES, convert, reconstruct
from model.loop import modulate
from model.measure import dc_error

MODE = MODES[0]
CYCLES = 129               # the converter's DC record, 140 clocks less 11 of lead
WORD_GAIN = sum(MODE.taps) / 2 ** 16
RESIDUE_PCT_FS = 0.2       # one DC record's quantization residue, as in test_dc_record


def row_limit(name):
    with open(ROOT / "signoff/mekquadsigma.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def frozen(vin, channel, level):
    """DC record with one channel's driver stuck, so that channel sees level * vin."""
    bits = convert(np.full(CYCLES, vin), MODE.osr)
    bits[channel] = modulate(np.full(CYCLES, level * vin))
    return dc_error(reconstruct(bits, MODE), vin)


@pytest.mark.parametrize("vin", [0.25, -0.25])
@pytest.mark.parametrize("channel", [1, 2, 3])
@pytest.mark.parametrize("level", [1, -1])
def test_frozen_row_fails_its_own_channel(vin, channel, level):
    figures = frozen(vin, channel, level)

    # The channel keeps its own input but is demodulated by its row, so its
    # words miss vin times one less the row, whose mean is zero.
    expected = 100 * level * vin * WORD_GAIN
    assert figures.channel_pct_fs[channel] == pytest.approx(expected, abs=0.5)
    assert abs(figures.channel_pct_fs[channel]) > row_limit("channel_error")
    others = [figures.channel_pct_fs[index] for index in range(4) if index != channel]
    assert max(map(abs, others)) < RESIDUE_PCT_FS


@pytest.mark.parametrize("channel", [1, 2, 3])
def test_frozen_row_passes_the_mean_error(channel):
    # The reconstructed mean alone would let a frozen row through.
    for vin in (0.25, -0.25):
        assert abs(frozen(vin, channel, 1).total_pct_fs) < 0.5


def test_channel_zero_stuck_high_is_its_row():
    figures = frozen(0.25, 0, 1)
    assert max(map(abs, figures.channel_pct_fs)) < RESIDUE_PCT_FS
    figures = frozen(0.25, 0, -1)
    assert figures.channel_pct_fs[0] == pytest.approx(-2 * 25 * WORD_GAIN, abs=0.5)


def test_unfrozen_record_passes():
    figures = dc_error(reconstruct(convert(np.full(CYCLES, 0.25), MODE.osr), MODE), 0.25)
    assert max(map(abs, figures.channel_pct_fs)) < RESIDUE_PCT_FS
