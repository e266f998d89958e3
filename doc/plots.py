#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py    datasheet curves from the model
# ---------------------------------------------------------------------------
"""Writes the datasheet's spectrum and SNDR-against-level plots.

The spectra take the blocks of one model bench run folder (its header.spice
and cells.spice, written by signoff sim), simulated again here. The
SNDR-against-level curve uses ideal blocks.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from model.blocks import simulate_channels, simulate_corner  # noqa: E402
from model.ideal import PHASES, ROW_FREQUENCY, tone  # noqa: E402
from model.loop import convert as ideal_convert  # noqa: E402
from model.measure import blackman_harris, spectrum  # noqa: E402
from model.nonideal import convert  # noqa: E402
from model.reconstruct import MODES, reconstruct  # noqa: E402

OUTPUTS = 4096
LEVELS_DBFS = np.arange(-40.0, -1.0, 2.0)


# ---------------------------------------------------------------------------
# Spectra at one corner
# ---------------------------------------------------------------------------
def corner_spectra(run_folder, work, vdd):
    run_folder = Path(run_folder).resolve()
    header, netlist = run_folder / "header.spice", run_folder / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run the model bench with signoff sim first")
    work.mkdir(parents=True, exist_ok=True)
    corner = simulate_corner(work, header, netlist, vdd)
    records = {}
    for osr_sel in (0, 1):
        channels = simulate_channels(work, header, netlist, vdd, osr_sel)
        mode = MODES[osr_sel]
        frequency = ROW_FREQUENCY[osr_sel]
        x = tone(mode.osr, frequency, OUTPUTS, PHASES[0])
        result = reconstruct(convert(x, mode.osr, corner, channels, seed=(0, osr_sel, 0)).bits, mode)
        record = result.volts[result.fill:]
        records[osr_sel] = (record, spectrum(record, mode.output_rate, frequency))
    return records


def plot_spectra(records, title, path):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for axis, osr_sel in zip(axes, (1, 0)):
        mode = MODES[osr_sel]
        record, figures = records[osr_sel]
        window = blackman_harris(len(record))
        power = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
        power /= power.max()
        frequency = np.arange(len(power)) * mode.output_rate / len(record) / 1e3
        axis.plot(frequency, 10 * np.log10(power + 1e-30), linewidth=0.6)
        axis.set_title(f"OSR {mode.osr}: SNDR {figures.sndr_db:.1f} dB, SFDR {figures.sfdr_db:.1f} dB", fontsize=9)
        axis.set_xlabel("frequency (kHz)")
        axis.set_ylim(-140, 5)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dB below the tone")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


# ---------------------------------------------------------------------------
# SNDR against input level, ideal blocks
# ---------------------------------------------------------------------------
def level_sweep():
    curves = {}
    for osr_sel in (0, 1):
        mode = MODES[osr_sel]
        frequency = ROW_FREQUENCY[osr_sel]
        values = []
        for level in LEVELS_DBFS:
            x = tone(mode.osr, frequency, OUTPUTS, PHASES[0]) * 10 ** (level / 20) / 0.5
            result = reconstruct(ideal_convert(x, mode.osr), mode)
            values.append(spectrum(result.volts[result.fill:], mode.output_rate, frequency).sndr_db)
        curves[osr_sel] = np.array(values)
    return curves


def plot_levels(curves, path):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for osr_sel, marker in ((1, "o"), (0, "s")):
        axis.plot(LEVELS_DBFS, curves[osr_sel], marker=marker, markersize=3,
                  label=f"OSR {MODES[osr_sel].osr}, {ROW_FREQUENCY[osr_sel] / 1e3:.0f} kHz")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from the model")
    parser.add_argument("run", type=Path, help="model bench run folder of signoff sim")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", required=True)
    parser.add_argument("--work", type=Path, default=ROOT / "build/plots/blocks")
    arguments = parser.parse_args()

    plot_spectra(corner_spectra(arguments.run, arguments.work, arguments.vdd), arguments.title,
                 ROOT / "doc/spectrum.png")
    plot_levels(level_sweep(), ROOT / "doc/sndr_level.png")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
