# ---------------------------------------------------------------------------
# test_converter_sampling.py    per-cycle reading of converter waveforms
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import load_script

converter = load_script("bench/converter.py")

VDD = 1.8
CLOCKS = 30
LEAD = round((converter.CYCLE0 - converter.TSTART) / converter.TCLK)


def write_waves(folder, bits, drives, held):
    """Step waveforms: bit k from the strobe of cycle k, INT2 held before it."""
    cycles = bits.shape[1]
    time = [0.0]
    rows = [[0.0] * (8 + 8)]
    for cycle in range(cycles):
        start = converter.CYCLE0 + cycle * converter.TCLK
        for offset in (-20e-9, 10e-9, 190e-9):
            values = []
            values += [VDD * bits[channel, cycle] for channel in range(4)]
            values += [VDD * drives[channel, cycle] for channel in range(4)]
            for channel in range(4):
                values += [0.5 + held[channel, cycle] / 2, 0.5 - held[channel, cycle] / 2]
            time.append(start + offset)
            rows.append(values)
    data = np.column_stack([time, np.array(rows)])
    np.savetxt(folder / "waves.txt", data)


def case(seed=4):
    generator = np.random.default_rng(seed)
    bits = generator.integers(0, 2, (4, CLOCKS))
    drives = generator.integers(0, 2, (4, CLOCKS))
    held = np.where(bits > 0, 1, -1) * generator.uniform(0.01, 0.3, (4, CLOCKS))
    return bits, drives, held


def test_cycles_read_back(tmp_path):
    bits, drives, held = case()
    write_waves(tmp_path, bits, drives, held)
    clocks = LEAD + CLOCKS
    read_bits, read_drives, thresholds = converter.sample_cycles(tmp_path, VDD, clocks)
    assert not thresholds.any()
    assert read_bits.shape == (CLOCKS, 4)
    assert np.array_equal(read_bits.T, bits)
    assert np.array_equal(read_drives.T, drives)


def test_decision_against_int2_stops_the_run(tmp_path):
    bits, drives, held = case()
    held[2, 7] = -held[2, 7]
    write_waves(tmp_path, bits, drives, held)
    clocks = LEAD + CLOCKS
    with pytest.raises(converter.BenchError, match="channel 2, cycle 7"):
        converter.sample_cycles(tmp_path, VDD, clocks)


def test_decision_below_the_floor_is_free(tmp_path):
    bits, drives, held = case()
    held[1, 3] = -np.sign(held[1, 3]) * 1e-3
    write_waves(tmp_path, bits, drives, held)
    clocks = LEAD + CLOCKS
    converter.sample_cycles(tmp_path, VDD, clocks)


def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(converter.BenchError, match="not written"):
        converter.sample_cycles(tmp_path, VDD, 40)
    np.savetxt(tmp_path / "waves.txt", np.zeros((5, 9)))
    with pytest.raises(converter.BenchError, match="columns"):
        converter.sample_cycles(tmp_path, VDD, 40)


def test_half_level_bit_fails(tmp_path):
    bits, drives, held = case()
    write_waves(tmp_path, bits.astype(float), drives, held)
    data = np.loadtxt(tmp_path / "waves.txt")
    data[1:, 1] = 0.5 * VDD
    np.savetxt(tmp_path / "waves.txt", data)
    clocks = LEAD + CLOCKS
    with pytest.raises(converter.BenchError, match="bit of channel 0"):
        converter.sample_cycles(tmp_path, VDD, clocks)


def offset_case(offsets, spread=0.04):
    """Decisions of comparators whose thresholds sit at the given INT2 levels."""
    generator = np.random.default_rng(7)
    drives = generator.integers(0, 2, (4, CLOCKS))
    held = generator.uniform(-spread, spread, (4, CLOCKS))
    bits = (held > np.asarray(offsets)[:, None]).astype(int)
    return bits, drives, held


def test_comparator_offset_needs_offsets_allowed(tmp_path):
    bits, drives, held = offset_case([0.0, -0.02, 0.0, 0.015])
    write_waves(tmp_path, bits, drives, held)
    clocks = LEAD + CLOCKS
    with pytest.raises(converter.BenchError, match="disagree with INT2"):
        converter.sample_cycles(tmp_path, VDD, clocks)
    read_bits, _, thresholds = converter.sample_cycles(tmp_path, VDD, clocks, offsets=True)
    assert np.array_equal(read_bits.T, bits)
    assert abs(thresholds[1] + 0.02) < 0.015 and abs(thresholds[3] - 0.015) < 0.015


def test_wrong_decision_beside_an_offset_stops_the_run(tmp_path):
    bits, drives, held = offset_case([0.0, -0.02, 0.0, 0.0])
    cycle = int(np.argmax(held[1]))
    bits[1, cycle] = 0
    write_waves(tmp_path, bits, drives, held)
    with pytest.raises(converter.BenchError, match="channel 1"):
        converter.sample_cycles(tmp_path, VDD, LEAD + CLOCKS, offsets=True)


def test_threshold_beyond_the_offset_bound_stops_the_run(tmp_path):
    bits, drives, held = offset_case([0.0, 0.0, 0.065, 0.0], spread=0.12)
    write_waves(tmp_path, bits, drives, held)
    with pytest.raises(converter.BenchError, match="channel 2 split"):
        converter.sample_cycles(tmp_path, VDD, LEAD + CLOCKS, offsets=True)
