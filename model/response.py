# ---------------------------------------------------------------------------
# response.py    bandwidth and latency of each mode
# ---------------------------------------------------------------------------
"""Band and latency of the reconstruction, from its exact signal response.

Every filter here is an impulse response h at the clock rate, h[k] being the
weight of the input sample taken k clocks before the clock of the output.
After demodulation and the channel sum the ideal converter is exactly such a
filter, so its step response and group delay follow from h alone.
"""
from dataclasses import dataclass

import numpy as np

from .hadamard import LOOP_DELAY
from .reconstruct import FCLK, MODES, signal_response

RIPPLE_DB = 0.5
HALF_POWER = 1 / np.sqrt(2)
SPAN = 4096             # clocks, longer than any response here
GRID = 2 ** 16          # frequency grid over one clock rate
REFINE = 60             # bisection steps, far below 1 Hz


@dataclass(frozen=True)
class Figures:
    flat_band: float        # Hz, within RIPPLE_DB of the DC gain
    bandwidth: float        # Hz, first fall to -3 dB
    group_delay: float      # clocks, at low frequency
    half_step: int          # clocks, from an input step to half its height

    @property
    def group_delay_us(self):
        return 1e6 * self.group_delay / FCLK

    @property
    def half_step_us(self):
        return 1e6 * self.half_step / FCLK


# ---------------------------------------------------------------------------
# Impulse responses
# ---------------------------------------------------------------------------
def impulse_of(response, span=SPAN):
    """Impulse response of a complex gain given as a function of frequency in Hz."""
    gains = response(np.arange(span) * FCLK / span)
    impulse = np.fft.ifft(gains)
    scale = np.abs(impulse).max()
    if np.abs(impulse.imag).max() > 1e-9 * scale:
        raise ValueError("the response is not that of a real filter")
    if np.abs(impulse[span // 2:]).max() > 1e-9 * scale:
        raise ValueError(f"the response is longer than {span // 2} clocks")
    impulse = impulse.real[:span // 2]
    impulse[np.abs(impulse) < 1e-12 * scale] = 0.0
    return impulse


def reconstruction(mode):
    """From the input sample to DOUT, through the loop delay, after demodulation."""
    return impulse_of(lambda frequency: signal_response(mode, frequency))


def sinc_cubed(mode):
    """The mode's sinc-cubed decimator alone, after the same loop delay."""
    taps = mode.cic_taps / float(mode.box ** 3)
    return np.concatenate([np.zeros(LOOP_DELAY), taps])


# ---------------------------------------------------------------------------
# Figures of one response
# ---------------------------------------------------------------------------
def gain(impulse, frequency):
    lags = np.arange(len(impulse))
    omega = 2 * np.pi * np.asarray(frequency, dtype=float) / FCLK
    return np.exp(-1j * np.multiply.outer(omega, lags)) @ impulse


def _relative(impulse, frequency):
    return np.abs(gain(impulse, frequency)) / abs(np.sum(impulse))


def first_departure(impulse, outside, limit=FCLK / 2):
    """Lowest frequency at which outside(relative gain) turns true, or None below limit."""
    impulse = np.asarray(impulse, dtype=float)
    if np.sum(impulse) == 0:
        raise ValueError("the response has no DC gain")
    grid = np.arange(GRID // 2 + 1) * FCLK / GRID
    relative = np.abs(np.fft.rfft(impulse, GRID)) / abs(np.sum(impulse))
    found = np.flatnonzero(outside(relative) & (grid <= limit))
    if len(found) == 0:
        return None
    if found[0] == 0:
        return 0.0
    low, high = grid[found[0] - 1], grid[found[0]]
    for _ in range(REFINE):
        middle = 0.5 * (low + high)
        if outside(_relative(impulse, middle)):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def flat_band(impulse, ripple_db=RIPPLE_DB):
    bound = 10 ** (ripple_db / 20)
    return first_departure(impulse, lambda relative: (relative > bound) | (relative < 1 / bound))


def bandwidth(impulse):
    return first_departure(impulse, lambda relative: relative < HALF_POWER)


def group_delay(impulse):
    """Group delay at DC, which is the centroid of the impulse response."""
    impulse = np.asarray(impulse, dtype=float)
    return float(np.arange(len(impulse)) @ impulse / np.sum(impulse))


def half_step(impulse):
    """Clocks from an input step until the output first reaches half of its final value."""
    # A symmetric response of even length lands exactly on one half, so the
    # comparison allows for rounding.
    step = np.cumsum(impulse) / np.sum(impulse)
    return int(np.argmax(step >= 0.5 - 1e-9))


def figures(impulse, ripple_db=RIPPLE_DB):
    return Figures(flat_band(impulse, ripple_db), bandwidth(impulse), group_delay(impulse), half_step(impulse))


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
def mode_figures():
    """{(osr, filter): Figures} for both modes, the reconstruction and sinc-cubed alone."""
    table = {}
    for mode in sorted(MODES.values(), key=lambda mode: mode.osr):
        table[(mode.osr, "reconstruction")] = figures(reconstruction(mode))
        table[(mode.osr, "sinc-cubed")] = figures(sinc_cubed(mode))
    return table


def _khz(frequency):
    return "none" if frequency is None else f"{frequency / 1e3:.1f}"


def main():
    print(f"{'OSR':>4}  {'Filter':<15}{'Flat band':>10}{'-3 dB':>9}{'Group delay':>22}{'Half step':>20}")
    print(f"{'':>4}  {'':<15}{'(kHz)':>10}{'(kHz)':>9}{'(clocks, us)':>22}{'(clocks, us)':>20}")
    for (osr, name), result in mode_figures().items():
        print(f"{osr:>4}  {name:<15}{_khz(result.flat_band):>10}{_khz(result.bandwidth):>9}"
              f"{result.group_delay:>13.2f}{result.group_delay_us:>9.2f}"
              f"{result.half_step:>11d}{result.half_step_us:>9.2f}")
    print(f"flat band within +-{RIPPLE_DB} dB of the DC gain, clock {FCLK / 1e6:g} MHz")


if __name__ == "__main__":
    main()
