# ---------------------------------------------------------------------------
# cases.py    logic bench stimuli and their reference outputs
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import ROWS, column_of, convert, mode_for, read_bitstream, reconstruct
from model.reconstruct import FCLK

ROOT = Path(__file__).resolve().parents[2]
TRANSISTOR_RECORD = ROOT / "tests" / "cases" / "bitstream_converter_tt.txt"

# DVALID is registered OSR + 10 clocks after the start of the cycle whose
# sample the reference decimates for that output. Four clocks go to the
# pipelined integrators and comb, four to the shared gain multiplier, one to
# the equalizer load, OSR to the equalizer and one to the sum.
EXTRA_LATENCY = 10


def latency(osr):
    return osr + EXTRA_LATENCY


# ---------------------------------------------------------------------------
# Stimuli
# ---------------------------------------------------------------------------
@dataclass
class Segment:
    osr: int
    bits: np.ndarray          # shape (4, clocks), 0 or 1
    offsets: tuple            # four 16-bit words, LSB 2**-19 FS
    h: np.ndarray = None      # recorded h, shape (4, clocks), if the stream has one

    @property
    def clocks(self):
        return self.bits.shape[1]

    @property
    def osr_sel(self):
        return int(self.osr == 15)

    def rows(self):
        """Expected h during phase 1 of each cycle, as 4-bit integers."""
        if self.h is not None:
            elements = self.h.astype(bool)
        else:
            elements = ROWS[:, column_of(np.arange(self.clocks), self.osr)] > 0
        return (elements * (1 << np.arange(4))[:, None]).sum(axis=0)

    def expected(self, last):
        """Reference outputs as (rising edge, code), edges counted from cycle 0.

        A segment that ends in a mode change keeps only the outputs whose
        DVALID comes before the restart clears the pipeline.
        """
        result = reconstruct(self.bits, mode_for(self.osr_sel), self.offsets)
        edges = result.clocks + latency(self.osr)
        limit = self.clocks + latency(self.osr) - 1 if last else self.clocks
        kept = edges <= limit
        return list(zip(edges[kept].tolist(), result.dout[kept].tolist()))


def sine(clocks, frequency, amplitude=0.5, phase=0.3):
    return amplitude * np.sin(2 * np.pi * frequency / FCLK * np.arange(clocks) + phase)


def burst(clocks, start, stop, amplitude=1.41):
    x = sine(clocks, 100.0e3)
    x[start:stop] = sine(clocks, 100.0e3, amplitude)[start:stop]
    return x


def model_segment(x, osr, offsets):
    return Segment(osr, convert(x, osr).astype(np.int8), tuple(offsets))


# Offset words of 5, -2.5, 1.25 and -6.25 mV, then the two ends of the range.
TRIM = (2621, -1311, 655, -3277)
EXTREMES = (32767, -32768, -32768, 32767)


def cases():
    """Every case of the bench, as a name and its list of segments."""
    record = read_bitstream(TRANSISTOR_RECORD)
    return {
        "osr5_sine": [model_segment(sine(600, 100.0e3), 5, TRIM)],
        "osr15_sine": [model_segment(sine(1500, 20.0e3), 15, TRIM)],
        "overload": [model_segment(burst(500, 150, 300), 5, EXTREMES)],
        "transistor_tt": [Segment(record.osr, record.bits.astype(np.int8), (0, 0, 0, 0), record.h)],
        "mode_change": [
            model_segment(sine(600, 20.0e3), 15, TRIM),
            model_segment(np.full(300, 0.25), 5, TRIM),
            model_segment(sine(600, 20.0e3, phase=1.2), 15, TRIM),
        ],
    }
