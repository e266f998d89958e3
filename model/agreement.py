# ---------------------------------------------------------------------------
# agreement.py    model DC error against the converter on transistors
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .blocks import CornerBlocks, capacitor_ratios, simulate_channels, simulate_gains
from .nonideal import convert
from .reconstruct import FRACTION, MODES, reconstruct

# A long model record, so that its own quantization residue is far below the
# 0.5 %FS row.
DC_OUTPUTS = 4000
SEED = 3


@dataclass
class ModelGap:
    gap_pct_fs: float        # model mean less the transistors' mean
    model_error_pct_fs: float
    model_mean_fs: float
    cpu_seconds: float


def dc_blocks(folder, header, netlist, vdd, osr_sel):
    """The DC subset of the block simulations: OTA gains, one mode's offsets, capacitor ratios."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cs_ci, a2, b2, leak2, g = capacitor_ratios(Path(netlist).read_text())
    (levels1, gain1), (levels2, gain2), cpu = simulate_gains(folder, header, netlist, vdd)
    settled = (np.array([0.0, 1.0]), np.zeros(2))
    still = (np.array([0.0, 1.8]), np.zeros((2, 2, 2)))
    corner = CornerBlocks(levels1, gain1, levels2, gain2, *settled, *still, (0.0, 0.0),
                          cs_ci, a2, b2, leak2, g, cpu)
    channels = simulate_channels(folder, header, netlist, vdd, osr_sel)
    return corner, channels


def dc_mean(vin, osr_sel, corner, channels, outputs=DC_OUTPUTS, seed=SEED, mode=None):
    """Reconstructed mean of a DC input, full-scale units, over whole Hadamard periods."""
    mode = MODES[osr_sel] if mode is None else mode
    clocks = outputs * mode.osr + 200
    conversion = convert(np.full(clocks, float(vin)), mode.osr, corner, channels, seed)
    result = reconstruct(conversion.bits, mode)
    usable = ((len(result.dout) - result.fill) // 4) * 4
    if usable < 4:
        raise ValueError("the model record is shorter than one Hadamard period after the fill")
    return float(np.mean(result.dout[result.fill:result.fill + usable])) / 2.0 ** FRACTION


def model_gap(folder, header, netlist, vdd, vin, osr_sel, transistor_mean_fs):
    corner, channels = dc_blocks(folder, header, netlist, vdd, osr_sel)
    mean = dc_mean(vin, osr_sel, corner, channels)
    cpu = sum(corner.cpu_seconds.values()) + sum(channels.cpu_seconds.values())
    return ModelGap(100.0 * abs(mean - transistor_mean_fs), 100.0 * (mean - vin), mean, cpu)
