# ---------------------------------------------------------------------------
# test_converter_records.py    DC and sine figures of converter records
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from model import MODES, convert, reconstruct
from model.loop import modulate
from model.measure import dc_error, ideal_fundamental, sine_error

CLOCKS = 158
FCLK = 5.0e6
SAMPLE_TIME = 102e-9
# Quantization residue of one DC record, the bound that test_dc_record holds
# at the 95th percentile. The OSR 5 resonator rings for tens of clocks after
# each Hadamard step, so one record reads up to about 0.15 %FS off.
RESIDUE_PCT_FS = 0.2


def dc_bits(vin, clocks=CLOCKS):
    return convert(np.full(clocks, vin), MODES[0].osr)


def test_ideal_dc_record_is_within_its_residue():
    for vin in (-0.25, 0.0, 0.25):
        figures = dc_error(reconstruct(dc_bits(vin), MODES[0]), vin)
        assert abs(figures.total_pct_fs) < RESIDUE_PCT_FS
        assert max(map(abs, figures.channel_pct_fs)) < RESIDUE_PCT_FS
        assert figures.outputs % 4 == 0 and figures.outputs >= 8


def test_frozen_hadamard_driver_shows_on_its_own_channel():
    bits = dc_bits(0.25)
    bits[1] = modulate(np.full(CLOCKS, 0.25))
    figures = dc_error(reconstruct(bits, MODES[0]), 0.25)
    word_gain = sum(MODES[0].taps) / 2 ** 16
    assert figures.channel_pct_fs[1] == pytest.approx(25.0 * word_gain, abs=0.5)
    assert abs(figures.total_pct_fs) < 1.0
    assert max(abs(figures.channel_pct_fs[index]) for index in (0, 2, 3)) < RESIDUE_PCT_FS


def test_channel_offset_keeps_its_sign():
    bits = dc_bits(0.25)
    rows = np.array([1, 1, -1, -1])
    element = rows[(np.arange(CLOCKS) // 5) % 4]
    bits[2] = modulate(0.25 * element + 0.02)
    figures = dc_error(reconstruct(bits, MODES[0]), 0.25)
    assert figures.channel_pct_fs[2] == pytest.approx(2.0, abs=0.3)
    bits[2] = modulate(0.25 * element - 0.04)
    figures = dc_error(reconstruct(bits, MODES[0]), 0.25)
    assert figures.channel_pct_fs[2] == pytest.approx(-4.0, abs=0.3)


def test_short_dc_record_is_refused():
    with pytest.raises(ValueError):
        clocks = (MODES[0].fill + 3) * MODES[0].osr
        dc_error(reconstruct(dc_bits(0.25, clocks=clocks), MODES[0]), 0.25)


def sine_result(amplitude, delay=0.0, clocks=298):
    time = np.arange(clocks) / FCLK + SAMPLE_TIME + delay
    samples = amplitude * np.sin(2 * np.pi * 100e3 * time)
    return reconstruct(convert(samples, 5), MODES[0])


def sine_samples(amplitude, delay=0.0, clocks=298):
    return amplitude * np.sin(2 * np.pi * 100e3 * (np.arange(clocks) / FCLK + SAMPLE_TIME + delay))


def test_sine_fit_against_ideal_reference():
    reference = ideal_fundamental(sine_samples(0.5), MODES[0], 0.5, 100e3, SAMPLE_TIME)
    assert abs(reference) == pytest.approx(0.509, abs=0.003)

    def error(result):
        return 100 * abs(sine_error(result, 0.5, 100e3, SAMPLE_TIME).fitted - reference)

    assert error(sine_result(0.5)) < 0.35

    # 2% more amplitude is 1% FS on a 0.5 FS tone, 4% is 2% FS
    assert error(sine_result(0.51)) == pytest.approx(1.0, abs=0.35)
    assert error(sine_result(0.52)) == pytest.approx(2.0, abs=0.35)

    # a sample 40 ns late turns the phasor by 25 mrad, 1.26% FS
    assert error(sine_result(0.5, delay=40e-9)) == pytest.approx(1.26, abs=0.35)


def test_sine_record_needs_outputs_after_fill():
    with pytest.raises(ValueError):
        sine_error(sine_result(0.5, clocks=120), 0.5, 100e3, SAMPLE_TIME)
