# ---------------------------------------------------------------------------
# loop.py    ideal second-order Boser-Wooley loop
# ---------------------------------------------------------------------------
import numpy as np

from .hadamard import elements

# ---------------------------------------------------------------------------
# Coefficients and rails
# ---------------------------------------------------------------------------
A1 = 1.0 / 11.0
B1 = 1.0 / 11.0
A2 = 0.5
B2 = 2.0 * A1 * A2

# States are differential volts against a 1.0 V reference, so the +-0.35 V
# swing per side around 0.50 V is +-0.70 V differential on both integrators.
RAIL = 0.70

# ---------------------------------------------------------------------------
# Resonator
# ---------------------------------------------------------------------------
# Cg/Ci1 of the schematic, one 8.6 um MIM unit against 22 of 15.66 um with
# the kit's perimeter term. OSR 5 runs with it and OSR 15 without, because
# at OSR 15 the noise zeros it moves off DC land outside the band.
G = 0.01394
RESONATOR = {5: G, 15: 0.0}


def resonator_for(osr):
    return RESONATOR[int(osr)]


def modulate(u, a1=A1, b1=B1, a2=A2, b2=B2, g=G, rail=RAIL, record_states=False):
    """One channel. u is the modulated input in full-scale units, one value a clock.

    g is the resonator coefficient, the OSR 5 loop by default. Returns bits
    (1 for +1) and, when asked, the integrator states seen by each decision.
    """
    clocks = len(u)
    bits = np.empty(clocks, dtype=np.int8)
    first = np.empty(clocks) if record_states else None
    second = np.empty(clocks) if record_states else None
    v1 = 0.0
    v2 = 0.0
    for k, value in enumerate(np.asarray(u, dtype=float).tolist()):
        y = 1.0 if v2 >= 0.0 else -1.0
        bits[k] = y > 0
        if record_states:
            first[k] = v1
            second[k] = v2

        # delaying integrators, both clipped at the rails
        # INT2 integrates in the phase 2 in which Cg dumps its charge into
        # INT1, so the resonator takes the new INT2 state. That keeps the
        # poles on the unit circle.
        v2 = v2 + a2 * v1 - b2 * y
        v1 = v1 + a1 * value - b1 * y - g * v2
        v1 = rail if v1 > rail else (-rail if v1 < -rail else v1)
        v2 = rail if v2 > rail else (-rail if v2 < -rail else v2)
    if record_states:
        return bits, first, second
    return bits


def convert(x, osr, order=4, record_states=False, g=None, **loop):
    """Every channel behind its Hadamard modulator.

    g defaults to the resonator of the mode. Returns bits with shape
    (order, clocks) and, when asked, the peak absolute state of each
    integrator over all channels.
    """
    x = np.asarray(x, dtype=float)
    g = resonator_for(osr) if g is None else g
    rows = elements(osr, len(x), order)
    bits = np.empty(rows.shape, dtype=np.int8)
    peaks = np.zeros(2)
    for channel in range(order):
        result = modulate(x * rows[channel], g=g, record_states=record_states, **loop)
        if record_states:
            bits[channel] = result[0]
            peaks = np.maximum(peaks, [np.max(np.abs(result[1])), np.max(np.abs(result[2]))])
        else:
            bits[channel] = result
    if record_states:
        return bits, peaks
    return bits
