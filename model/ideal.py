# ---------------------------------------------------------------------------
# ideal.py    ideal-block SNDR and theory gap
# ---------------------------------------------------------------------------
import argparse
from dataclasses import replace

import numpy as np

from .loop import A2, G, convert, resonator_for
from .measure import spectrum
from .reconstruct import FCLK, MODES, TAP_FRACTION, reconstruct
from .theory import sqnr

AMPLITUDE = 0.5
OUTPUTS = 8192
ROW_FREQUENCY = {0: 100.0e3, 1: 20.0e3}
PHASE = 1.1

# Tone phases shared by the ideal and model benches. One record's figure
# moves by several dB with the phase at OSR 5, so each bench figure is the
# worst (and mean) over these.
PHASE_SEED = 14
PHASES = tuple(np.random.default_rng(PHASE_SEED).uniform(0.0, 2 * np.pi, 4))


def tone(osr, frequency, outputs=OUTPUTS, phase=PHASE):
    clocks = outputs * osr + 2000
    return AMPLITUDE * np.cos(2 * np.pi * frequency / FCLK * np.arange(clocks) + phase)


def ideal_sndr(osr_sel, phase=PHASE, g=None, mode=None):
    """Figures of one record. g and mode default to those of the mode as built."""
    mode = MODES[osr_sel] if mode is None else mode
    frequency = ROW_FREQUENCY[osr_sel]
    result = reconstruct(convert(tone(mode.osr, frequency, phase=phase), mode.osr, g=g), mode)
    return spectrum(result.volts[result.fill:], mode.output_rate, frequency)


def theory_gaps(phases=PHASES):
    """Simulated and predicted SQNR for 1, 2 and 4 channels, plain sinc-cubed.

    Each mode runs with its own resonator, in the loop and in the theory.
    Returns {(osr, order): (simulated figure of each phase, theory)}.
    """
    gaps = {}
    for osr_sel, frequency in ROW_FREQUENCY.items():
        plain = replace(MODES[osr_sel], taps=(2 ** TAP_FRACTION,))
        resonance = resonator_for(plain.osr) * A2
        for order in (1, 2, 4):
            measured = []
            for phase in phases:
                x = tone(plain.osr, frequency, phase=phase)
                result = reconstruct(convert(x, plain.osr, order=order), plain)
                measured.append(spectrum(result.volts[result.fill:], plain.output_rate, frequency).sndr_db)
            gaps[(plain.osr, order)] = (measured, sqnr(plain, frequency, AMPLITUDE, order, resonance=resonance))
    return gaps


def gap_figures(gaps):
    """Worst and mean absolute gap, each over the channel counts and phases."""
    every = [abs(value - predicted) for measured, predicted in gaps.values() for value in measured]
    means = [abs(np.mean(measured) - predicted) for measured, predicted in gaps.values()]
    if not every:
        raise ValueError("no simulated figure to hold against the theory")
    return max(every), max(means)


def main():
    parser = argparse.ArgumentParser(description="ideal-block SNDR of both modes")
    parser.add_argument("--verbose", action="store_true")
    arguments = parser.parse_args()

    gaps = theory_gaps()
    if arguments.verbose:
        for (osr, order), (measured, predicted) in gaps.items():
            print(f"# OSR {osr:2d}, {order} channel(s): simulated {min(measured):6.2f} to "
                  f"{max(measured):6.2f} dB, theory {predicted:6.2f} dB")
    worst, mean = gap_figures(gaps)
    print(f"sqnr_error_db = {worst:.2f}")
    print(f"sqnr_error_mean_db = {mean:.2f}")
    for (osr, order), (measured, predicted) in gaps.items():
        gaps_of_phases = np.abs(np.subtract(measured, predicted))
        print(f"sqnr_error_osr{osr}_{order}ch_db = {gaps_of_phases.max():.2f}")
        print(f"sqnr_error_osr{osr}_{order}ch_mean_db = {abs(np.mean(measured) - predicted):.2f}")

    # as built, then the other resonator setting for comparison
    for osr_sel, name in ((0, "osr5"), (1, "osr15")):
        figures = [ideal_sndr(osr_sel, phase) for phase in PHASES]
        sndr = [figure.sndr_db for figure in figures]
        print(f"ideal_sndr_{name}_db = {min(sndr):.2f}")
        print(f"ideal_sndr_{name}_mean_db = {np.mean(sndr):.2f}")
        print(f"ideal_sfdr_{name}_db = {min(figure.sfdr_db for figure in figures):.2f}")
    for osr_sel, name, g, label in ((0, "osr5", 0.0, "plain"), (1, "osr15", G, "resonator")):
        sndr = [ideal_sndr(osr_sel, phase, g=g).sndr_db for phase in PHASES]
        print(f"ideal_sndr_{name}_{label}_db = {min(sndr):.2f}")
        print(f"ideal_sndr_{name}_{label}_mean_db = {np.mean(sndr):.2f}")


if __name__ == "__main__":
    main()
