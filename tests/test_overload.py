# ---------------------------------------------------------------------------
# test_overload.py    burst stimulus and recovery count of the overload run
# ---------------------------------------------------------------------------
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench"))
import overload  # noqa: E402
from model import mode_for, reconstruct  # noqa: E402

MODE = mode_for(False)
CYCLES = (overload.BEFORE + overload.DURING + overload.AFTER) * overload.OSR
CLOCKS = reconstruct(np.zeros((4, CYCLES), dtype=int), MODE).clocks


def test_burst_is_three_dbfs_on_whole_periods():
    start, stop = overload.burst_cycles()
    assert (start, stop) == (50, 150)
    x = overload.samples(CYCLES)
    assert np.abs(x[start:stop]).max() == pytest.approx(1.413, abs=0.01)
    assert np.abs(x[:start]).max() == pytest.approx(0.5, abs=0.01)
    assert np.abs(x[stop:]).max() == pytest.approx(0.5, abs=0.01)


def test_burst_sources_cancel_after_the_burst():
    lines = overload.input_sources()
    on = [line for line in lines if line.startswith("Vbo")]
    off = [line for line in lines if line.startswith("Vbf")]
    assert len(on) == len(off) == 2
    for first, second in zip(on, off):
        assert float(first.split()[4]) == -float(second.split()[4])


def test_recovery_counts_to_the_last_excursion():
    start, stop = overload.burst_cycles()
    first = int(np.searchsorted(CLOCKS, stop))
    error = np.full(len(CLOCKS), 0.2)
    error[:first + 7] = 5.0
    assert overload.recovery(error, CLOCKS, stop) == 7
    error[first + 11] = 1.2
    assert overload.recovery(error, CLOCKS, stop) == 12
    error[first + 11] = 0.9
    assert overload.recovery(error, CLOCKS, stop) == 7


def test_recovery_before_the_burst_ends_counts_zero():
    _, stop = overload.burst_cycles()
    error = np.full(len(CLOCKS), 0.2)
    error[:3] = 40.0
    assert overload.recovery(error, CLOCKS, stop) == 0


def test_record_ending_off_has_no_count():
    _, stop = overload.burst_cycles()
    error = np.full(len(CLOCKS), 0.2)
    error[-1] = 3.0
    assert overload.recovery(error, CLOCKS, stop) is None


def test_garbled_error_fails():
    _, stop = overload.burst_cycles()
    error = np.full(len(CLOCKS), 0.2)
    with pytest.raises(ValueError):
        overload.recovery(error[:-1], CLOCKS, stop)
    error[5] = np.nan
    with pytest.raises(ValueError):
        overload.recovery(error, CLOCKS, stop)
    with pytest.raises(ValueError):
        overload.recovery(np.full(len(CLOCKS), 0.2), CLOCKS, CLOCKS[-1] + 1)


def test_ideal_loop_recovers_within_twenty_outputs():
    # one ideal run from other starting states stands in for the converter
    x = overload.samples(CYCLES)
    reference = overload.reference(x, MODE)
    _, stop = overload.burst_cycles()
    counts = []
    for seed in (7, 21, 25):
        error = 100 * np.abs(overload.reference(x, MODE, runs=1, seed=seed) - reference)
        counts.append(overload.recovery(error, CLOCKS, stop))
    assert None not in counts
    assert max(counts) <= 20
    assert min(counts) >= 3


def test_period_mean_takes_out_an_alternating_error():
    difference = np.tile([3.0, -3.0, 3.0, -3.0], 10) + 0.5
    mean = overload.period_mean(difference)
    assert mean[3:] == pytest.approx(0.5)
    assert mean[0] == pytest.approx(3.5 / 4)


def test_loop_recovery_counts_outputs_of_a_clipped_int2():
    start, stop = overload.burst_cycles()
    cycles = (overload.BEFORE + overload.DURING + overload.AFTER) * overload.OSR
    held = np.full((4, cycles), 0.1)
    held[2, start:stop + 23] = -1.0
    assert overload.loop_recovery(held, start, stop) == 5
    held[1, stop + 24] = 0.3
    assert overload.loop_recovery(held, start, stop) == 5
    held[0, 20] = 1.2
    assert overload.loop_recovery(held, start, stop) == 0
    held[0, -1] = 1.5
    assert overload.loop_recovery(held, start, stop) is None
