#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# overload.py    transistor overload burst and recovery, OSR 5
# ---------------------------------------------------------------------------
"""Runs mekquadsigma at tt through a +3 dBFS burst and counts its recovery.

A -6 dBFS sine at 100 kHz runs throughout, and for 20 outputs its amplitude
is raised to +3 dBFS. The reference is the mean reconstruction of the
bit-true ideal loop on the same samples, over several seeded starting
states. Recovery is counted on the difference averaged over one Hadamard
period of outputs, because single OSR 5 outputs stray past 1 %FS from
quantization noise alone. Without $SIGNOFF_HEADER and $SIGNOFF_NETLIST the
run reads the kit's tt section and the leaf schematics itself.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from converter import (CYCLE0, FCLK, INPUT_CM, LEAD_CLOCKS, ROOT, SAMPLE_TIME, TCLK, BenchError,
                       read_cycles, record_bits, simulate, wrong_decisions)
from model import BitstreamError, elements, mode_for, reconstruct
from model.loop import modulate

# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
OSR = 5
FIN = 100e3
LEVEL = 0.5                        # -6 dBFS
BURST = LEVEL * 10 ** (9 / 20)     # +3 dBFS
BEFORE = 10                        # outputs
DURING = 20
AFTER = 35
TOLERANCE = 1.0                    # %FS
REFERENCE_RUNS = 16

LEAVES = ("front_end", "back_end", "clock_gen", "bias_tree")
CORNER_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"


def burst_cycles():
    """First and last-plus-one cycle of the burst, whole sine periods from cycle 0."""
    period = round(FCLK / FIN)
    start = BEFORE * OSR
    stop = start + DURING * OSR
    if start % period or stop % period:
        raise BenchError(f"the burst must start and stop on whole sine periods of {period} clocks")
    return start, stop


def input_sources():
    # The burst is two sine sources in series with the steady one. The
    # second cancels the first after whole periods, so no PWL corner adds
    # breakpoints and both edges of the burst fall on zero crossings.
    start, stop = burst_cycles()
    extra = (BURST - LEVEL) / 2
    lines = []
    for side, sign in (("p", 1), ("n", -1)):
        lines += [
            f"Vin{side} vin{side}_a 0 SIN({INPUT_CM} {sign * LEVEL / 2:.6f} {FIN:.6g} {CYCLE0:.6g} 0 0)",
            f"Vbo{side} vin{side}_b vin{side}_a SIN(0 {sign * extra:.6f} {FIN:.6g} {CYCLE0 + start * TCLK:.6g} 0 0)",
            f"Vbf{side} vin{side}_src vin{side}_b SIN(0 {-sign * extra:.6f} {FIN:.6g} {CYCLE0 + stop * TCLK:.6g} 0 0)",
        ]
    return lines


def samples(cycles):
    start, stop = burst_cycles()
    amplitude = np.full(cycles, LEVEL)
    amplitude[start:stop] = BURST
    return amplitude * np.sin(2 * np.pi * FIN * (np.arange(cycles) / FCLK + SAMPLE_TIME))


# ---------------------------------------------------------------------------
# Reference and recovery
# ---------------------------------------------------------------------------
def reference(x, mode, runs=REFERENCE_RUNS, seed=1):
    """Mean output of the ideal loop on x, each run from other seeded states."""
    rows = elements(mode.osr, len(x))
    generator = np.random.default_rng(seed)
    outputs = []
    for _ in range(runs):
        bits = []
        for row in rows:
            lead = int(generator.integers(1, 30))
            pre = generator.uniform(-0.3, 0.3, lead)
            bits.append(modulate(np.concatenate([pre, x * row]))[lead:])
        outputs.append(reconstruct(np.array(bits), mode).volts)
    return np.mean(outputs, axis=0)


def recovery(error, clocks, burst_stop, tolerance=TOLERANCE):
    """Outputs from the end of the burst to the first one after which every output is within tolerance.

    error is in %FS per output, clocks the clock of each output. Returns
    None when the record ends outside the tolerance.
    """
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or len(error) != len(clocks) or not np.all(np.isfinite(error)):
        raise ValueError("error must be finite, one value for each output")
    first = int(np.searchsorted(clocks, burst_stop))
    if first >= len(error):
        raise ValueError("no output after the burst")
    outside = np.flatnonzero(error[first:] > tolerance)
    if len(outside) == 0:
        return 0
    if outside[-1] == len(error) - first - 1:
        return None
    return int(outside[-1]) + 1


def period_mean(difference, order=4):
    """Trailing mean over one Hadamard period of outputs, which takes out most quantization noise."""
    difference = np.asarray(difference, dtype=float)
    return np.convolve(difference, np.ones(order) / order)[:len(difference)]


def loop_recovery(held, burst_start, burst_stop, settle=10):
    """Outputs from the end of the burst until INT2 stays within its largest value before the burst."""
    peak = np.abs(held).max(axis=0)
    bound = peak[settle:burst_start].max()
    late = np.flatnonzero(peak[burst_stop:] > bound)
    if len(late) and late[-1] == len(peak) - burst_stop - 1:
        return None
    cycles = int(late[-1]) + 1 if len(late) else 0
    return -(-cycles // OSR)


# ---------------------------------------------------------------------------
# Corner files for a run outside signoff
# ---------------------------------------------------------------------------
def corner_files(folder):
    """tt header and leaf netlist, unless signoff gave them."""
    if "SIGNOFF_HEADER" in os.environ and "SIGNOFF_NETLIST" in os.environ:
        return
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CORNER_LIBRARY
    if not library.is_file():
        raise BenchError(f"{library} is missing")
    header = folder / "header.spice"
    header.write_text(f".lib {library} tt\n.temp 27\n")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "circuit" / f"{leaf}.sp").read_text() + "\n" for leaf in LEAVES))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt")


def analyse(folder, vdd, clocks):
    bits, drives, held = read_cycles(folder, vdd, clocks)
    stream = record_bits(folder, OSR, bits.astype(int).T, drives.astype(int).T)
    mode = mode_for(False)
    result = reconstruct(stream.bits, mode)

    x = samples(stream.clocks)
    difference = 100.0 * (result.volts - reference(x, mode))
    start, stop = burst_cycles()
    count = recovery(np.abs(period_mean(difference)), result.clocks, stop)
    single = recovery(np.abs(difference), result.clocks, stop)
    np.savetxt(folder / "error.txt", np.column_stack([result.clocks, result.volts, difference]),
               header="clock dout_fs error_pct_fs", fmt=["%d", "%.6f", "%.4f"])

    # Decisions are checked against INT2 on every cycle, the burst included.
    wrong = wrong_decisions(bits, held)
    during = wrong[:, start:stop + 2].sum()

    print(f"recovery_outputs = {'nan' if count is None else count}")
    print(f"recovery_single_outputs = {'nan' if single is None else single}")
    loop = loop_recovery(held, start, stop)
    print(f"loop_recovery_outputs = {'nan' if loop is None else loop}")
    print(f"burst_int2_peak_v = {np.abs(held[:, start:stop + 2]).max():.4g}")
    print(f"decisions_checked = {wrong.size}")
    print(f"decisions_wrong_in_burst = {int(during)}")
    print(f"decisions_wrong_elsewhere = {int(wrong.sum() - during)}")
    if wrong.any():
        channel, cycle = np.argwhere(wrong)[0]
        raise BenchError(f"{int(wrong.sum())} decisions disagree with INT2, first in channel {channel}, "
                         f"cycle {cycle}, at {1e3 * held[channel, cycle]:+.1f} mV")
    if count is None:
        raise BenchError(f"the output is still more than {TOLERANCE} %FS off at the end of the record")


def main():
    parser = argparse.ArgumentParser(description="transistor overload burst and recovery at tt")
    parser.add_argument("--waves", action="store_true", help="analyse the waveforms of the last run again")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/overload")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    clocks = LEAD_CLOCKS + (BEFORE + DURING + AFTER) * OSR
    if not arguments.waves:
        corner_files(folder)
        run = simulate(folder, vdd, OSR, clocks, input_sources())
        print(f"timepoints_per_clock = {run.timepoints_per_clock:.1f}")
        print(f"ngspice_cpu_s = {run.cpu_seconds:.1f}")
    analyse(folder, vdd, clocks)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BitstreamError, ValueError) as error:
        print(f"overload: {error}", file=sys.stderr)
        sys.exit(1)
