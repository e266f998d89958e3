# ---------------------------------------------------------------------------
# design.py    equalizer design at the row frequencies
# ---------------------------------------------------------------------------
import numpy as np

from dataclasses import replace

from .hadamard import LOOP_DELAY, elements, sylvester
from .reconstruct import FCLK, FRACTION, MODES, TAP_FRACTION, Mode, _tap_weights, reconstruct


def _basis(mode, frequencies, order=4):
    """Response of each equalizer tap on its own, shape (frequencies, taps)."""
    single = Mode(mode.osr, mode.delay, (2 ** TAP_FRACTION,) * len(mode.taps))
    lags, shifts, weights = _tap_weights(single, order)
    kept = shifts == 0
    span = len(single.cic_taps)
    tap_index = np.repeat(np.arange(len(mode.taps)), span)[kept]
    omega = 2 * np.pi * np.asarray(frequencies) / FCLK
    terms = order * weights[kept] * np.exp(-1j * np.outer(omega, lags[kept]))
    basis = np.zeros((len(omega), len(mode.taps)), dtype=complex)
    for tap in range(len(mode.taps)):
        basis[:, tap] = terms[:, tap_index == tap].sum(axis=1)
    return basis


def noise_covariance(bits, x, mode, order=4, frequency=None):
    """Covariance of the summed output noise seen by each pair of equalizer taps.

    The noise is each bitstream less its own modulated input two clocks
    earlier, through the float sinc-cubed filter in full-scale units. The
    channels are summed after demodulation, because the channel noises are
    correlated and do not add in power. The mean is removed, and with a
    tone frequency so is the part coherent with the tone, which is signal
    gain error and not noise.
    """
    rows = elements(mode.osr, len(x), order)
    matrix = sylvester(order)
    taps = mode.cic_taps / float(mode.box ** 3)
    count = len(mode.taps)
    outputs = (len(x) - mode.phase + mode.osr - 1) // mode.osr
    columns = mode.demodulation_column(np.arange(outputs), order)
    summed = np.zeros((count, outputs))
    for channel in range(order):
        carried = np.concatenate([np.zeros(LOOP_DELAY), (x * rows[channel])[:-LOOP_DELAY]])
        residue = (2.0 * bits[channel] - 1.0) - carried
        decimated = np.convolve(residue, taps)[:len(residue)][mode.phase::mode.osr][:outputs]
        for m in range(count):
            delayed = np.concatenate([np.zeros(m), decimated[:outputs - m]])
            summed[m] += matrix[channel, columns] * delayed
    summed = summed[:, mode.fill:]
    if frequency is None:
        summed -= summed.mean(axis=1, keepdims=True)
    else:
        omega = 2 * np.pi * frequency / FCLK * mode.clock_of(np.arange(mode.fill, outputs))
        regressors = np.column_stack([np.ones(len(omega)), np.cos(omega), np.sin(omega)])
        fitted, *_ = np.linalg.lstsq(regressors, summed.T, rcond=None)
        summed -= (regressors @ fitted).T
    return summed @ summed.T / summed.shape[1]


def design_equalizer(mode, covariance, flat_to, weight, hold=0.0, grid=300):
    """Least-squares taps: output noise, passband error and stopband departure.

    The passband target is unity gain with the delay of the centre tap, from DC
    to flat_to, weighted by weight. Above flat_to the equalizer can be held
    near a plain delay scaled to unity DC gain, weighted by hold, so it
    neither boosts nor cuts the noise there.
    """
    taps = len(mode.taps)
    rate = mode.output_rate
    delay = LOOP_DELAY + mode.centre_tap + mode.tap_delay * mode.osr

    passband = np.linspace(0.0, flat_to, grid)
    basis = _basis(mode, passband)
    target = np.exp(-2j * np.pi * passband / FCLK * delay)

    dc = _basis(mode, [0.0])[0].real
    stopband = np.linspace(flat_to, rate / 2, grid)
    phasor = np.exp(-2j * np.pi * np.outer(stopband / rate, np.arange(taps)))
    plain = np.exp(-2j * np.pi * stopband / rate * mode.tap_delay) / dc[mode.tap_delay]

    normal = (covariance
              + weight * (basis.conj().T @ basis).real / grid
              + hold * (phasor.conj().T @ phasor).real / grid)
    right = (weight * (basis.conj().T @ target).real / grid
             + hold * (phasor.conj().T @ plain).real / grid)
    coefficients = np.linalg.solve(normal, right)

    # unity DC gain
    coefficients = coefficients / (dc @ coefficients)
    return tuple(int(v) for v in np.round(coefficients * 2 ** TAP_FRACTION))


# ---------------------------------------------------------------------------
# Chosen designs
# ---------------------------------------------------------------------------
# The OSR 5 delay, length and weights were picked from a sweep of delays 3 to
# 6 as the best SNDR at 100 kHz, mean and worst over twelve records, with at
# most 0.6 dB of passband ripple up to the row frequency, no response more
# than 1 dB below the plain sinc-cubed one above the flat band, and a fill of
# at most 22 outputs. Delay 3 gains about 0.5 dB over delay 4 there. Those
# taps were designed on the loop without the resonator and are kept.
#
# The OSR 15 equalizer has no hold term. It is designed on an 18 kHz record
# with the tone-coherent residue projected out, and its weight and target
# band are the best SNDR at 20 kHz over four other seeded phases that keep
# the response flat within 0.5 dB to 25 kHz. Delay 4 with 22 taps gives
# within 0.1 dB of delay 2 with 28.
CHOICES = {
    0: dict(osr=5, delay=3, taps=9, frequency=100.0e3, flat_to=125.0e3,
            weight=10 ** -1.5, hold=10 ** -6.5, g=0.0, projected=False),
    1: dict(osr=15, delay=4, taps=22, frequency=18.0e3, flat_to=26.0e3,
            weight=10 ** -4.7, hold=0.0, g=0.0, projected=True),
}


def design_mode(osr_sel, outputs=4096):
    from .loop import convert

    choice = CHOICES[osr_sel]
    clocks = np.arange(outputs * choice["osr"] + 1500)
    x = 0.5 * np.cos(2 * np.pi * choice["frequency"] / FCLK * clocks + 0.3)
    blank = Mode(choice["osr"], choice["delay"], (0,) * choice["taps"])
    bits = convert(x, choice["osr"], g=choice["g"])
    coherent = choice["frequency"] if choice["projected"] else None
    covariance = noise_covariance(bits, x, blank, frequency=coherent)
    taps = design_equalizer(blank, covariance, choice["flat_to"], choice["weight"], choice["hold"])
    built = MODES[osr_sel]
    return Mode(choice["osr"], choice["delay"], taps, built.word_gain, built.loop_gain)


# ---------------------------------------------------------------------------
# Loop gain of the OSR 5 mode
# ---------------------------------------------------------------------------
def dc_readings(levels, outputs, g=None, mode=None):
    """Mean DOUT and mean channel 0 word of each DC level, ideal loop, FS units."""
    from .loop import convert

    mode = replace(MODES[0], word_gain=None, loop_gain=1.0) if mode is None else mode
    readings, words = [], []
    for level in levels:
        result = reconstruct(convert(np.full(outputs * mode.osr + 200, float(level)), mode.osr, g=g), mode)
        usable = ((len(result.dout) - result.fill) // 4) * 4
        span = slice(result.fill, result.fill + usable)
        readings.append(np.mean(result.dout[span]) / 2.0 ** FRACTION)
        words.append(np.mean(result.words[0, span]) / 2.0 ** FRACTION)
    return np.array(readings), np.array(words)


def loop_gains(levels=np.linspace(-0.3, 0.3, 121), outputs=40000):
    """Word gain that gives OSR 5 unity DC gain, and the loop's own DC gain.

    Both are least-squares slopes through the origin over the levels, read
    with the plain sinc-cubed scale. The reading sets the word gain. The
    loop gain is channel 0's word with the resonator against the same word
    without it, which is what the expected channel words need.
    """
    levels = np.asarray(levels, dtype=float)
    plain_mode = replace(MODES[0], word_gain=None, loop_gain=1.0)
    reading, word = dc_readings(levels, outputs)
    _, plain_word = dc_readings(levels, outputs, g=0.0)
    slope = levels @ reading / (levels @ levels)
    loop_gain = (levels @ word) / (levels @ plain_word)
    return int(round(plain_mode.gain / slope)), loop_gain, slope


def main():
    word_gain, loop_gain, slope = loop_gains()
    print(f"osr5_dc_reading = {slope:.6f}")
    print(f"osr5_word_gain = {word_gain}")
    print(f"osr5_loop_gain = {loop_gain:.6f}")
    for osr_sel in CHOICES:
        print(f"taps_osr{MODES[osr_sel].osr} = {design_mode(osr_sel).taps}")


if __name__ == "__main__":
    main()
