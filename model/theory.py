# ---------------------------------------------------------------------------
# theory.py    describing-function SQNR of the reconstruction
# ---------------------------------------------------------------------------
"""Predicted SQNR with the two-gain quantizer of Ardalan and Paulos.

The quantizer input of each channel is split into its signal part s and its
noise part n. The one-bit quantizer is modelled as a signal gain Ks, a noise
gain Kn and white error e of power sigma_e^2, so that

    NTF = N / D(Kn),   STF = Ks z^-2 / D(Ks),
    N = 1 - (2-r) z^-1 + z^-2,   D(k) = 1 - (2(1-k) - r) z^-1 + (1-k) z^-2,

where r = g*a2 is the resonator term (zero without it), which puts the
zeros of N on the unit circle at cos(theta) = 1 - r/2.

With the loop normalized by a1*a2 the quantizer input is s = u z^-2 / D(Ks)
plus n = e (NTF - 1) / Kn. The three unknowns follow from the output power
of exactly one and from the two gains, each averaged over the samples of s.
The input u of channel i is the tone times its own Hadamard row, so every
channel is solved on its own.

Ardalan and Paulos take n as Gaussian. In this loop n is mostly the last two
errors, so it is far from Gaussian (kurtosis about 2.2), and the Gaussian law
understates Kn by a quarter. The default law therefore takes e as uniform
and builds the law of n from the impulse response of (NTF - 1) / Kn.

Every channel's noise passes its NTF, the sinc-cubed filter and the
equalizer, is decimated, and is demodulated by its own row, which shifts its
spectrum by multiples of a quarter of the output rate. The channels are
independent in this model, so their spectra add. The noise is summed over
the bins that the SNDR measurement keeps. The signal sees the exact response
of the reconstruction at the tone.
"""
import numpy as np
from scipy.optimize import root
from scipy.signal import lfilter
from scipy.special import erf

from .hadamard import column_of, sylvester
from .measure import LOBE
from .reconstruct import FCLK, FRACTION, GAIN_SHIFT, TAP_FRACTION, signal_response

# ---------------------------------------------------------------------------
# Grids
# ---------------------------------------------------------------------------
GRID = 1 << 14
SETTLE = 400
CLOCKS = 8000
OUTPUTS = 8192
FEEDBACK_TAPS = 48
LAW_POINTS = 4096

OMEGA = np.linspace(0.0, np.pi, GRID)


# ---------------------------------------------------------------------------
# Linear loop
# ---------------------------------------------------------------------------
def _denominator(k, resonance=0.0):
    return [1.0, -2.0 * (1.0 - k) + resonance, 1.0 - k]


def noise_transfer(k, omega, resonance=0.0):
    z1 = np.exp(-1j * np.asarray(omega))
    numerator = 1 - (2.0 - resonance) * z1 + z1 ** 2
    return numerator / np.polyval(_denominator(k, resonance)[::-1], z1)


def _feedback_power(k, resonance=0.0):
    """Power gain from e to n, times Kn squared."""
    return np.mean(np.abs(noise_transfer(k, OMEGA, resonance) - 1) ** 2)


def _feedback_taps(k, resonance=0.0):
    impulse = np.zeros(FEEDBACK_TAPS)
    impulse[0] = 1.0
    return lfilter([0.0, -2.0, 1.0], _denominator(k, resonance), impulse)


# ---------------------------------------------------------------------------
# Quantizer gains
# ---------------------------------------------------------------------------
def _gaussian_gains(s, sigma, k, error, resonance):
    noise = np.sqrt(2 / np.pi) / sigma * np.mean(np.exp(-s ** 2 / (2 * sigma ** 2)))
    signal = np.mean(s * erf(s / (np.sqrt(2) * sigma))) / np.mean(s ** 2)
    return signal, noise


def _uniform_gains(s, sigma, k, error, resonance):
    # n is the sum of uniform errors weighted by the feedback taps. Its law
    # comes from the product of their characteristic functions.
    weights = _feedback_taps(k, resonance) * np.sqrt(3 * error)
    support = np.abs(weights).sum()
    step = 4.4 * support / LAW_POINTS
    grid = (np.arange(LAW_POINTS) - LAW_POINTS // 2) * step
    omega = 2 * np.pi * np.fft.fftfreq(LAW_POINTS, step)
    characteristic = np.prod(np.sinc(np.outer(omega, weights) / np.pi), axis=1)
    density = np.clip(np.fft.fftshift(np.fft.ifft(characteristic).real), 0.0, None)
    density /= density.sum()
    below = np.cumsum(density)
    moment = np.cumsum(grid * density)

    noise = -2 * np.mean(np.interp(-s, grid, moment)) / sigma ** 2
    signal = np.mean(s * (1 - 2 * np.interp(-s, grid, below))) / np.mean(s ** 2)
    return signal, noise


LAWS = {"uniform": _uniform_gains, "gaussian": _gaussian_gains}


def quantizer(u, law="uniform", resonance=0.0):
    """Signal gain, noise gain and error power for one channel input u.

    u is the modulated input, one value a clock. The first SETTLE clocks only
    settle the signal filter and are not averaged.
    """
    gains = LAWS[law]

    def solve(signal_gain, noise_gain):
        s = lfilter([0.0, 0.0, 1.0], _denominator(signal_gain, resonance), u)[SETTLE:]
        feedback = _feedback_power(noise_gain, resonance)
        error = (1 - np.mean((signal_gain * s) ** 2)) / (1 + feedback)
        sigma = np.sqrt(error * feedback) / noise_gain
        return gains(s, sigma, noise_gain, error, resonance), error

    solution = root(lambda k: np.subtract(solve(*k)[0], k), [0.6, 0.6], tol=1e-9)
    if not solution.success:
        raise RuntimeError(f"describing function did not converge: {solution.message}")
    signal_gain, noise_gain = solution.x
    return signal_gain, noise_gain, solve(signal_gain, noise_gain)[1]


# ---------------------------------------------------------------------------
# Reconstruction
# ---------------------------------------------------------------------------
def reconstruction_taps(mode):
    """Sinc-cubed filter and equalizer as one filter at the clock rate, FS units."""
    cic = mode.cic_taps * mode.gain / 2.0 ** (GAIN_SHIFT + FRACTION)
    equalizer = np.zeros((len(mode.taps) - 1) * mode.osr + 1)
    equalizer[::mode.osr] = np.asarray(mode.taps) / 2.0 ** TAP_FRACTION
    return np.convolve(cic, equalizer)


def kept_bins(mode, frequency, outputs=OUTPUTS):
    """Bins of a two-sided output spectrum that the SNDR measurement counts."""
    kept = np.ones(outputs, dtype=bool)
    kept[:LOBE + 1] = False
    kept[outputs - LOBE:] = False
    tone = int(round(frequency / mode.output_rate * outputs))
    for centre in (tone, outputs - tone):
        kept[centre - LOBE:centre + LOBE + 1] = False
    return kept


def channel_noise(mode, noise_gain, error, row, order, kept, resonance=0.0):
    """Measured noise power of one demodulated channel, FS units squared."""
    outputs = len(kept)
    clocks = outputs * mode.osr
    theta = 2 * np.pi * np.arange(clocks) / clocks
    shaped = error * np.abs(noise_transfer(noise_gain, theta, resonance)
                            * np.fft.fft(reconstruction_taps(mode), clocks)) ** 2

    # decimation folds the clock-rate spectrum onto the output bins
    folded = shaped.reshape(mode.osr, outputs).mean(axis=0)

    # demodulation spreads it over shifts of a quarter of the output rate
    signs = row[(np.arange(order) + int(mode.demodulation_column(0, order))) % order]
    lines = np.abs(np.fft.fft(signs) / order) ** 2
    spread = sum(lines[m] * np.roll(folded, m * outputs // order) for m in range(order))
    return spread[kept].sum() / outputs


def sqnr(mode, frequency, amplitude, order, law="uniform", resonance=0.0):
    rows = sylvester(order)
    clocks = np.arange(SETTLE + CLOCKS)
    x = amplitude * np.cos(2 * np.pi * frequency / FCLK * clocks)
    elements = rows[:, column_of(clocks, mode.osr, order)]
    kept = kept_bins(mode, frequency)

    noise = 0.0
    for channel in range(order):
        _, noise_gain, error = quantizer(x * elements[channel], law, resonance)
        noise += channel_noise(mode, noise_gain, error, rows[channel], order, kept, resonance)
    signal = amplitude ** 2 / 2 * abs(signal_response(mode, frequency, order)) ** 2
    return 10 * np.log10(signal / noise)
