# ---------------------------------------------------------------------------
# corner.py    model bench, SNDR and SFDR at one corner and sample
# ---------------------------------------------------------------------------
"""Model bench. Signoff runs it once for each corner and mismatch sample.

The blocks are simulated at the corner from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and the bit-true loop takes their results. The kT/C and
OTA noise is an estimate from .noise, entered as a seeded random sequence.
"""
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from .blocks import simulate_channels, simulate_corner
from .hadamard import sylvester
from .ideal import AMPLITUDE, OUTPUTS, PHASES, ROW_FREQUENCY, tone
from .measure import spectrum
from .nonideal import convert
from .reconstruct import FRACTION, MODES, OFFSET_WIDTH, reconstruct
from .spice import BenchError, SpiceError, setting


# Half the ideal bench's record keeps a run near 40 CPU seconds alone. The
# four phases still read within 0.2 dB of each other at OSR 15.
RECORD_OUTPUTS = OUTPUTS // 2


def offset_words(offsets_v):
    """Offset words that cancel the channel offsets, LSB 2**-19 of full scale."""
    words = np.round(np.asarray(offsets_v) * 2.0 ** FRACTION).astype(np.int64)
    limit = 2 ** (OFFSET_WIDTH - 1)
    if np.any(words < -limit) or np.any(words >= limit):
        raise BenchError(f"a channel offset of {1e3 * np.max(np.abs(offsets_v)):.1f} mV is beyond the offset words")
    return words


def offset_tones(offsets_v, mode, order=4):
    """Output tones of uncancelled channel offsets at 0, fout/4 and fout/2, V peak.

    After demodulation each channel offset is multiplied by its own row, so
    the sum repeats every four outputs.
    """
    columns = mode.demodulation_column(np.arange(order), order)
    sequence = sylvester(order)[:, columns].T @ np.asarray(offsets_v, dtype=float)
    lines = np.abs(np.fft.fft(sequence)) / order
    return lines[0], 2 * lines[1], lines[2]


def worst_figures(corner, channels, osr_sel, seed, outputs=RECORD_OUTPUTS):
    """Worst SNDR (offsets kept), worst SFDR (offsets cancelled) and peaks over the phases."""
    mode = MODES[osr_sel]
    frequency = ROW_FREQUENCY[osr_sel]
    words = offset_words(channels.offsets_v)
    sndr, sfdr, peaks = [], [], np.zeros(2)
    for index, phase in enumerate(PHASES):
        x = tone(mode.osr, frequency, outputs, phase)
        conversion = convert(x, mode.osr, corner, channels, seed=(seed, osr_sel, index))
        peaks = np.maximum(peaks, conversion.peaks)
        kept = reconstruct(conversion.bits, mode)
        sndr.append(spectrum(kept.volts[kept.fill:], mode.output_rate, frequency).sndr_db)
        cancelled = reconstruct(conversion.bits, mode, offsets=words)
        sfdr.append(spectrum(cancelled.volts[cancelled.fill:], mode.output_rate, frequency).sfdr_db)
    return min(sndr), min(sfdr), peaks, sndr


def main():
    start = time.process_time()
    folder = Path(setting("DIR", "."))
    header, netlist = setting("HEADER"), setting("NETLIST")
    vdd = float(setting("VDD"))
    # a run without mismatch has an empty seed
    seed = int(os.environ.get("SIGNOFF_SEED", "").strip() or 0)

    corner = simulate_corner(folder, header, netlist, vdd)
    channels = {osr_sel: simulate_channels(folder, header, netlist, vdd, osr_sel) for osr_sel in (1, 0)}
    spice_cpu = {**corner.cpu_seconds, **channels[1].cpu_seconds, **channels[0].cpu_seconds}

    sndr15, sfdr15, peaks15, _ = worst_figures(corner, channels[1], 1, seed)
    sndr5, _, peaks5, _ = worst_figures(corner, channels[0], 0, seed)
    peaks = np.maximum(peaks15, peaks5)

    print(f"sndr_osr15_db = {sndr15:.2f}")
    print(f"sndr_osr5_db = {sndr5:.2f}")
    print(f"sfdr_osr15_db = {sfdr15:.2f}")
    for osr_sel, name in ((1, "osr15"), (0, "osr5")):
        dc, quarter, half = offset_tones(channels[osr_sel].offsets_v, MODES[osr_sel])
        print(f"offset_tone_dc_{name}_uv = {1e6 * dc:.2f}")
        print(f"offset_tone_quarter_{name}_uv = {1e6 * quarter:.2f}")
        print(f"offset_tone_half_{name}_uv = {1e6 * half:.2f}")
        for channel, (offset, dac) in enumerate(zip(channels[osr_sel].offsets_v, channels[osr_sel].dac)):
            print(f"channel{channel}_offset_{name}_uv = {1e6 * offset:.2f}")
            print(f"channel{channel}_dac_ratio_{name} = {dac:.6f}")
    print(f"ota1_gain_min_db = {20 * np.log10(corner.ota1_gain.min()):.2f}")
    print(f"ota2_gain_min_db = {20 * np.log10(corner.ota2_gain.min()):.2f}")
    print(f"settling_residue_full_ppm = {1e6 * corner.settle_residue[-1]:.3g}")
    print(f"sampling_tau_max_ns = {1e9 * corner.path_tau.max():.4g}")
    print(f"noise_estimate_uv = {1e6 * corner.noise_fs:.2f}")
    print(f"cap_ratio_a2 = {corner.a2:.6f}")
    print(f"cap_ratio_b2 = {corner.b2:.6f}")
    print(f"cap_ratio_g = {corner.g:.6f}")
    print(f"swing_int1_peak_v = {peaks[0]:.4f}")
    print(f"swing_int2_peak_v = {peaks[1]:.4f}")
    print(f"spice_cpu_s = {sum(spice_cpu.values()):.1f}")
    own = time.process_time() - start
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_cpu_s = {own + children.ru_utime + children.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpiceError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
