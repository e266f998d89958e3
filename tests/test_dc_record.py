# ---------------------------------------------------------------------------
# test_dc_record.py    quantization residue of the converter's DC record
# ---------------------------------------------------------------------------

import numpy as np

from conftest import load_script
from model import MODES, elements, modulate, reconstruct
from model.measure import dc_error

converter = load_script("bench/converter.py")

MODE = MODES[0]


def residues(clocks, vin, records=200, seed=3):
    """DC figures of the ideal loop on records as long as the converter's,
    each channel starting from its own state after a short random pre-roll."""
    generator = np.random.default_rng(seed)
    figures = []
    for _ in range(records):
        bits = []
        for row in elements(MODE.osr, clocks):
            lead = int(generator.integers(1, 30))
            pre = generator.uniform(-0.3, 0.3, lead)
            bits.append(modulate(np.concatenate([pre, vin * row]))[lead:])
        figures.append(abs(dc_error(reconstruct(np.array(bits), MODE), vin).total_pct_fs))
    return np.array(figures)


def test_dc_record_averages_two_hadamard_periods():
    cycles = converter.DC_CLOCKS - converter.LEAD_CLOCKS
    bits = np.array([modulate(0.25 * row) for row in elements(MODE.osr, cycles)])
    assert dc_error(reconstruct(bits, MODE), 0.25).outputs == 8


def test_dc_record_residue_is_a_small_part_of_the_row():
    # 95th percentile of the ideal loop's DC figure at +FS/4: 0.17 %FS for the
    # 140-clock record, against the 1 %FS limit of the DC row.
    figures = residues(converter.DC_CLOCKS - converter.LEAD_CLOCKS, 0.25)
    assert np.percentile(figures, 95) < 0.2
