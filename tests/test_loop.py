# ---------------------------------------------------------------------------
# test_loop.py    ideal loop, overload recovery and ideal figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from model import MODES, convert, modulate, reconstruct, signal_response
from model.hadamard import elements
from model.ideal import ideal_sndr
from model.loop import A2, G, RAIL
from model.reconstruct import FCLK

ROW_FREQUENCY = {0: 100.0e3, 1: 20.0e3}


def test_bit_carries_sample_two_clocks_later():
    u = np.zeros(40)
    u[10] = 0.3
    reference = modulate(np.zeros(40))
    moved = modulate(u)
    assert (reference[:12] == moved[:12]).all() and (reference != moved).any()


@pytest.mark.parametrize("osr_sel", [0, 1])
def test_recovery_after_burst(osr_sel):
    mode = MODES[osr_sel]
    outputs = 400
    clocks = np.arange(outputs * mode.osr)
    amplitude = np.full(len(clocks), 0.5)
    burst_end = 140 * mode.osr
    amplitude[100 * mode.osr:burst_end] = 0.5 * 10 ** (9 / 20)
    x = amplitude * np.cos(2 * np.pi * ROW_FREQUENCY[osr_sel] / FCLK * clocks)

    # the burst must reach the rails
    rows = elements(mode.osr, len(x))
    _, first, second = modulate(x * rows[1], record_states=True)
    assert max(np.abs(first).max(), np.abs(second).max()) == RAIL

    # outputs whose filter starts 20 outputs after the burst are back to normal
    result = reconstruct(convert(x, mode.osr), mode)
    calm = reconstruct(convert(0.5 * np.cos(2 * np.pi * ROW_FREQUENCY[osr_sel] / FCLK * clocks), mode.osr), mode)
    expected = np.real(0.5 * signal_response(mode, ROW_FREQUENCY[osr_sel]) *
                       np.exp(2j * np.pi * ROW_FREQUENCY[osr_sel] / FCLK * result.clocks))
    span = 3 * mode.box + (len(mode.taps) - 1) * mode.osr
    first_clean = np.searchsorted(result.clocks - span, burst_end + 20 * mode.osr)
    normal = np.abs(calm.volts - expected)[calm.fill:].max()
    assert np.abs(result.volts - expected)[first_clean:].max() < 1.5 * normal


def test_ideal_figures():
    assert ideal_sndr(0).sndr_db == pytest.approx(44.73, abs=0.05)
    assert ideal_sndr(0, g=0.0).sndr_db == pytest.approx(38.79, abs=0.05)
    assert ideal_sndr(1).sndr_db == pytest.approx(68.68, abs=0.05)


# ---------------------------------------------------------------------------
# Resonator
# ---------------------------------------------------------------------------
def test_resonator_rings_on_the_unit_circle():
    # With the rails out of reach and the feedback off, the integrators are
    # the loop filter alone. Its impulse response rings at cos(theta) =
    # 1 - g*a2/2 with constant amplitude, which holds only when INT1 takes
    # the new INT2 state.
    clocks = 4000
    impulse = np.zeros(clocks)
    impulse[0] = 1.0
    _, first, second = modulate(impulse, b1=0.0, b2=0.0, rail=1e9, record_states=True)
    theta = np.arccos(1 - G * A2 / 2)
    spectrum = np.abs(np.fft.rfft(second, 1 << 18))
    peak = np.argmax(spectrum) * 2 * np.pi / (1 << 18)
    assert peak == pytest.approx(theta, rel=2e-3)
    late, early = np.abs(second[-1000:]).max(), np.abs(second[1000:2000]).max()
    assert late == pytest.approx(early, rel=0.01)


def test_resonator_sign_moves_noise_out_of_the_band():
    # The wrong sign puts the poles on the real axis and costs SNDR.
    right = ideal_sndr(0).sndr_db
    assert right > ideal_sndr(0, g=0.0).sndr_db + 3
    assert right > ideal_sndr(0, g=-G).sndr_db + 6


def test_resonator_costs_about_one_percent_of_dc_gain():
    from model.design import dc_readings

    levels = np.linspace(-0.3, 0.3, 9)
    with_resonator, _ = dc_readings(levels, 8000)
    without, _ = dc_readings(levels, 8000, g=0.0)
    loss = 1 - (levels @ with_resonator) / (levels @ without)
    assert 0.005 < loss < 0.015


def test_word_gain_restores_unity_dc_gain():
    from model.design import dc_readings

    # Short records at a few levels read within 0.5 % of unity. The derivation
    # itself takes 121 levels of 40000 outputs.
    levels = np.linspace(-0.3, 0.3, 9)
    readings, _ = dc_readings(levels, 8000, mode=MODES[0])
    assert levels @ readings / (levels @ levels) == pytest.approx(1.0, abs=5e-3)
