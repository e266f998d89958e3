# ---------------------------------------------------------------------------
# test_response.py    bandwidth and latency figures of both modes
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from model.hadamard import LOOP_DELAY
from model.reconstruct import FCLK, MODES, signal_response
from model.response import (bandwidth, figures, flat_band, gain, group_delay, half_step, impulse_of,
                            mode_figures, reconstruction, sinc_cubed)


def delay(clocks):
    return impulse_of(lambda frequency: np.exp(-2j * np.pi * frequency / FCLK * clocks))


# ---------------------------------------------------------------------------
# Responses with a known answer
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("clocks", [0, 7, 43])
def test_plain_delay_has_exactly_its_latency(clocks):
    impulse = delay(clocks)
    assert group_delay(impulse) == pytest.approx(clocks, abs=1e-9)
    assert half_step(impulse) == clocks
    assert flat_band(impulse) is None
    assert bandwidth(impulse) is None


def test_two_tap_average_falls_to_half_power_at_a_quarter_of_the_clock():
    impulse = np.array([0.5, 0.5])
    assert bandwidth(impulse) == pytest.approx(FCLK / 4, rel=1e-6)
    ripple = np.arccos(10 ** (-0.5 / 20)) * FCLK / np.pi
    assert flat_band(impulse, 0.5) == pytest.approx(ripple, rel=1e-6)
    assert group_delay(impulse) == pytest.approx(0.5)


def test_single_pole():
    pole = 0.9
    impulse = (1 - pole) * pole ** np.arange(600)
    cosine = (1 + pole ** 2 - 2 * (1 - pole) ** 2) / (2 * pole)
    assert bandwidth(impulse) == pytest.approx(np.arccos(cosine) * FCLK / (2 * np.pi), rel=1e-6)
    assert group_delay(impulse) == pytest.approx(pole / (1 - pole), rel=1e-6)
    assert half_step(impulse) == 6


def test_boxcar_without_unit_gain():
    impulse = np.concatenate([np.zeros(3), np.full(15, 2.0)])
    assert group_delay(impulse) == pytest.approx(10.0)
    assert half_step(impulse) == 10
    assert bandwidth(impulse) == pytest.approx(0.0295 * FCLK, rel=0.01)


def test_negative_response_keeps_its_delay():
    impulse = -np.array([0.0, 0.0, 0.25, 0.5, 0.25])
    assert group_delay(impulse) == pytest.approx(3.0)
    assert half_step(impulse) == 3
    assert bandwidth(impulse) == pytest.approx(bandwidth(-impulse))


# ---------------------------------------------------------------------------
# Bad input
# ---------------------------------------------------------------------------
def test_half_clock_delay_is_not_a_clocked_filter():
    with pytest.raises(ValueError, match="real filter"):
        impulse_of(lambda frequency: np.exp(-1j * np.pi * frequency / FCLK))


def test_response_longer_than_the_span_is_refused():
    with pytest.raises(ValueError, match="longer"):
        impulse_of(lambda frequency: np.exp(-2j * np.pi * frequency / FCLK * 3000))


def test_response_without_dc_gain_is_refused():
    with pytest.raises(ValueError, match="DC gain"):
        bandwidth(np.array([1.0, -1.0]))


# ---------------------------------------------------------------------------
# The modes
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("osr", [5, 15])
def test_impulse_response_gives_back_the_exact_response(osr):
    mode = next(mode for mode in MODES.values() if mode.osr == osr)
    impulse = reconstruction(mode)
    frequencies = np.array([0.0, 12.3e3, 37e3, 101e3])
    assert np.allclose(gain(impulse, frequencies), signal_response(mode, frequencies), atol=1e-9)
    assert np.flatnonzero(impulse)[0] >= LOOP_DELAY


# The OSR 15 equalizer has no hold term and meets its delay target only as
# closely as its passband weight asks, 1.3 clocks early.
@pytest.mark.parametrize("osr, slack", [(5, 0.2), (15, 1.5)])
def test_latency_sits_on_the_centre_tap(osr, slack):
    mode = next(mode for mode in MODES.values() if mode.osr == osr)
    centre = LOOP_DELAY + mode.centre_tap + mode.tap_delay * mode.osr
    assert figures(reconstruction(mode)).group_delay == pytest.approx(centre, abs=slack)
    assert figures(sinc_cubed(mode)).group_delay == pytest.approx(LOOP_DELAY + (mode.cic_taps.size - 1) / 2)


# OSR, filter: flat band and -3 dB (kHz), group delay and half step (clocks)
PINNED = {
    (5, "reconstruction"):  (168.8, 412.5, 43.03, 43),
    (5, "sinc-cubed"):      (36.0, 87.5, 23.00, 23),
    (15, "reconstruction"): (25.1, 30.1, 238.70, 240),
    (15, "sinc-cubed"):     (9.0, 21.8, 90.50, 90),
}


def test_mode_figures_are_pinned():
    table = mode_figures()
    assert set(table) == set(PINNED)
    for key, (flat, band, latency, step) in PINNED.items():
        result = table[key]
        assert result.flat_band / 1e3 == pytest.approx(flat, abs=0.1), key
        assert result.bandwidth / 1e3 == pytest.approx(band, abs=0.1), key
        assert result.group_delay == pytest.approx(latency, abs=0.01), key
        assert result.half_step == step, key
        assert result.half_step_us == pytest.approx(step * 0.2)


def test_osr15_equalizer_is_flat_to_25_khz():
    mode = MODES[1]
    response = np.abs(signal_response(mode, np.linspace(0.0, 25e3, 251)))
    ripple = 20 * np.log10(response / response[0])
    assert np.abs(ripple).max() < 0.5
