# ---------------------------------------------------------------------------
# nonideal.py    the loop with each corner's block results
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from .blocks import INPUT_CM, ChannelBlocks, CornerBlocks
from .hadamard import elements
from .loop import A1, A2, B2, RAIL, resonator_for
from .reconstruct import FCLK
from .spice import BenchError

GRID = 161


@dataclass(frozen=True)
class ChannelLoop:
    """Coefficients of one channel, in the units of the ideal loop."""
    dac: float            # INT1 step per volt of sampled input less the DAC level
    a2: float
    b2: float
    leak1: tuple          # INT1 pole at each grid level
    leak2: tuple          # INT2 pole at each grid level
    grid_low: float
    grid_step: float
    residue: tuple        # settling share, e0 + e1 * |step|
    g: float = 0.0        # resonator, INT1 step per volt of the new INT2 state
    rail: float = RAIL


def _poles(levels, gains, ratio, grid):
    """Pole of a switched-capacitor integrator whose OTA has gain A at its output level."""
    gain = np.interp(grid, levels, gains)
    return tuple(1.0 / (1.0 + ratio / (gain + 1.0)))


def resonator(corner, osr):
    """g of the corner in this mode. OSR 15 switches the resonator off."""
    if resonator_for(osr) == 0.0:
        return 0.0
    if corner.g is None:
        raise BenchError(f"the netlist holds no resonator capacitor, which OSR {osr} needs")
    return corner.g


def channel_loops(corner, channels, osr):
    g = resonator(corner, osr)
    grid = np.linspace(-RAIL, RAIL, GRID)
    leak1 = _poles(corner.ota1_levels, corner.ota1_gain, corner.cs_ci, grid)
    leak2 = _poles(corner.ota2_levels, corner.ota2_gain, corner.leak2, grid)
    steps, shares = corner.settle_steps, corner.settle_residue
    slope = (shares[-1] - shares[0]) / (steps[-1] - steps[0]) if steps[-1] > steps[0] else 0.0
    residue = (max(shares[0] - slope * steps[0], 0.0), slope)
    return [ChannelLoop(float(dac), corner.a2, corner.b2, leak1, leak2, -RAIL, grid[1] - grid[0], residue, g)
            for dac in channels.dac]


def ideal_loops(order=4, g=0.0):
    flat = (1.0,) * GRID
    return [ChannelLoop(A1, A2, B2, flat, flat, -RAIL, 2 * RAIL / (GRID - 1), (0.0, 0.0), g)] * order


def modulate(s, loop, record_states=False):
    """One channel from its sampled input s in full-scale units, one value a clock."""
    clocks = len(s)
    bits = np.empty(clocks, dtype=np.int8)
    dac, a2, b2, g, rail = loop.dac, loop.a2, loop.b2, loop.g, loop.rail
    leak1, leak2 = loop.leak1, loop.leak2
    low, inverse, top = loop.grid_low, 1.0 / loop.grid_step, len(leak1) - 1
    fixed, growth = loop.residue
    peak1 = peak2 = 0.0
    v1 = v2 = 0.0
    for k, value in enumerate(np.asarray(s, dtype=float).tolist()):
        y = 1.0 if v2 >= 0.0 else -1.0
        bits[k] = y > 0

        # leaky integrators, each pole taken at its own output level
        i2 = min(max(int((v2 - low) * inverse + 0.5), 0), top)
        i1 = min(max(int((v1 - low) * inverse + 0.5), 0), top)
        v2 = leak2[i2] * v2 + a2 * v1 - b2 * y
        step = dac * (value - y)
        v1 = leak1[i1] * v1 + step * (1.0 - fixed - growth * abs(step)) - g * v2

        v1 = rail if v1 > rail else (-rail if v1 < -rail else v1)
        v2 = rail if v2 > rail else (-rail if v2 < -rail else v2)
        if record_states:
            peak1 = max(peak1, abs(v1))
            peak2 = max(peak2, abs(v2))
    if record_states:
        return bits, peak1, peak2
    return bits


# ---------------------------------------------------------------------------
# Sampling network and channel inputs
# ---------------------------------------------------------------------------
def sampled(x, rows, corner):
    """Each channel's sampled input, with the tracking lag of its plates.

    Each bottom plate follows its input pin through the Hadamard and sampling
    switches with time constant tau(level), so it lags by tau times the
    pin's slope. The lag differs with level and H state, which is the
    distortion of the sampling network.
    """
    x = np.asarray(x, dtype=float)
    slope = np.gradient(x) * FCLK
    out = np.empty(rows.shape)
    for channel, row in enumerate(rows):
        plate_p = INPUT_CM + row * x / 2
        plate_n = INPUT_CM - row * x / 2
        lag = np.zeros_like(x)
        for state, high in enumerate((True, False)):
            chosen = (row > 0) == high
            tau_p = np.interp(plate_p[chosen], corner.path_levels, corner.path_tau[state, 0])
            tau_n = np.interp(plate_n[chosen], corner.path_levels, corner.path_tau[state, 1])
            lag[chosen] = (tau_p + tau_n) * row[chosen] * slope[chosen] / 2
        out[channel] = row * x - lag
    return out


@dataclass
class Conversion:
    bits: np.ndarray
    peaks: tuple          # INT1 and INT2 peak, V differential


def convert(x, osr, corner, channels, seed, offsets=True):
    """Bits of all four channels for input x, with seeded noise sized from .noise."""
    rows = elements(osr, len(x))
    inputs = sampled(x, rows, corner)
    loops = channel_loops(corner, channels, osr)
    generator = np.random.default_rng(seed)
    bits = np.empty(rows.shape, dtype=np.int8)
    peaks = [0.0, 0.0]
    for channel, loop in enumerate(loops):
        s = inputs[channel] + corner.noise_fs * generator.standard_normal(len(x))
        if offsets:
            s = s + channels.offsets_v[channel]
        bits[channel], peak1, peak2 = modulate(s, loop, record_states=True)
        peaks = [max(peaks[0], peak1), max(peaks[1], peak2)]
    return Conversion(bits, tuple(peaks))
