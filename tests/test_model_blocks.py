# ---------------------------------------------------------------------------
# test_model_blocks.py    read-outs of the model's block simulations
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from conftest import ROOT
from model.blocks import (DAC_PATTERN, FIRST_READ, READ_TIME, READS, SETTLE_END, SETTLE_LONG,
                          SETTLE_START, TCLK, capacitor_ratios, channel_figures, gain_table,
                          path_table, settling_residue)
from model.loop import G
from model.spice import SpiceError, capacitance, read_waves, run, tagged

CASES = ROOT / "tests/cases"


# ---------------------------------------------------------------------------
# Offsets and DAC steps
# ---------------------------------------------------------------------------
def offset_waves(offsets, dacs, clocks=10):
    """Integrator outputs that step by dac * (offset - d) once a clock, as the offset deck's."""
    time = np.linspace(0.0, clocks * TCLK, 40 * clocks + 1)
    columns = [time]
    for offset, dac in zip(offsets, dacs):
        steps = dac * (offset - DAC_PATTERN[np.arange(clocks) % 4])
        levels = np.concatenate([[0.0], np.cumsum(steps)])
        # each clock's output holds from its phase 2 to the next one
        index = np.clip(np.floor((time - READ_TIME - TCLK / 2) / TCLK).astype(int) + 1, 0, clocks)
        columns.append(levels[index])
    return np.column_stack(columns)


def test_channel_figures_known_answer():
    offsets = np.array([100e-6, -40e-6, 0.0, 250e-6])
    dacs = np.array([0.0909, 0.0905, 0.0912, 0.0900])
    found, steps = channel_figures(offset_waves(offsets, dacs))
    assert found == pytest.approx(offsets, abs=1e-9)
    assert steps == pytest.approx(dacs, rel=1e-9)


def test_channel_figures_catch_a_swapped_pattern():
    # a DAC whose DP and DN are swapped steps the other way and is no integrator
    waves = offset_waves([50e-6], [-0.0909])
    with pytest.raises(SpiceError):
        channel_figures(waves)


def test_channel_figures_need_every_read():
    waves = offset_waves([50e-6], [0.0909])
    last = READ_TIME + TCLK * (FIRST_READ + READS - 1)
    with pytest.raises(SpiceError):
        channel_figures(waves[waves[:, 0] < last - TCLK / 2])


# ---------------------------------------------------------------------------
# Settling and sampling path
# ---------------------------------------------------------------------------
def settling_waves(steps, shares, cs_ci):
    time = np.array([0.0, SETTLE_START, SETTLE_END, SETTLE_LONG, 900e-9])
    outputs, tops = [], []
    for step, share in zip(steps, shares):
        outputs.append([0.4, 0.4, 0.4 - step * (1 - share), 0.4 - step, 0.4 - step])
        left = share * step / cs_ci
        tops.append([0.0, 0.0, left, 0.0, 0.0])
    return np.column_stack([time, *outputs, *tops])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_settling_residue_sorted_by_step(order):
    steps = np.array([0.182, 0.0455])[list(order)]
    shares = np.array([3e-4, 1e-5])[list(order)]
    found_steps, found_shares = settling_residue(settling_waves(steps, shares, 1 / 11), 1 / 11)
    assert found_steps == pytest.approx([0.0455, 0.182])
    assert found_shares == pytest.approx([1e-5, 3e-4], rel=1e-6)


def test_settling_run_cut_short_fails():
    waves = settling_waves([0.182], [1e-4], 1 / 11)
    with pytest.raises(SpiceError):
        settling_residue(waves[:3], 1 / 11)


def test_path_table_products():
    rows = [[0.1 * level, 100, 200, 300, 400, 1e-12, 2e-12, 3e-12, 4e-12] for level in range(1, 5)]
    levels, tau = path_table(rows)
    assert levels == pytest.approx([0.1, 0.2, 0.3, 0.4])
    assert tau[0, 0] == pytest.approx(1e-10)
    assert tau[0, 1] == pytest.approx(4e-10)
    assert tau[1, 0] == pytest.approx(9e-10)
    assert tau[1, 1] == pytest.approx(1.6e-9)
    rows[2][3] = -5.0
    with pytest.raises(SpiceError):
        path_table(rows)


def test_gain_table_sorts_and_rejects_a_dead_ota():
    levels, gains = gain_table([[0.4, 900.0], [-0.4, 800.0], [0.0, 1000.0]])
    assert list(levels) == [-0.4, 0.0, 0.4]
    assert list(gains) == [800.0, 1000.0, 900.0]
    with pytest.raises(SpiceError):
        gain_table([[0.4, 900.0], [-0.4, 0.5], [0.0, 1000.0]])


# ---------------------------------------------------------------------------
# Printed lines, wave files and ngspice
# ---------------------------------------------------------------------------
def test_tagged_lines():
    text = "noise 7.7e-05 1.6e-04\nother 1\n"
    assert tagged(text, "noise", 2) == [[7.7e-05, 1.6e-04]]
    with pytest.raises(SpiceError):
        tagged(text, "noise", 3)
    with pytest.raises(SpiceError):
        tagged(text, "gain1", 2)
    with pytest.raises(SpiceError):
        tagged("noise 7.7e-05 nan-ish\n", "noise", 2)


def test_missing_and_garbled_waves_fail(tmp_path):
    with pytest.raises(SpiceError):
        read_waves(tmp_path / "offset.txt", 4)
    with pytest.raises(SpiceError):
        read_waves(CASES / "model_waves_garbled.txt", 4)
    with pytest.raises(SpiceError):
        read_waves(CASES / "model_waves_garbled.txt", 2)


def test_failed_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nR1 a 0 1k\n.control\nlet x = nosuchvector\necho \"x $&x\"\n.endc\n.end\n")
    with pytest.raises(SpiceError):
        run(deck)


# ---------------------------------------------------------------------------
# Capacitor ratios from the netlists
# ---------------------------------------------------------------------------
def netlist_text():
    return (ROOT / "circuit/front_end.sp").read_text() + (ROOT / "circuit/back_end.sp").read_text()


def test_capacitor_ratios_of_the_schematics():
    cs_ci, a2, b2, leak2, g = capacitor_ratios(netlist_text())
    assert cs_ci == pytest.approx(1 / 11)
    assert a2 == pytest.approx(0.5)
    assert b2 == pytest.approx(1 / 11)
    assert leak2 == pytest.approx(13 / 22)
    assert g == pytest.approx(G, rel=1e-3)


def test_resonator_capacitor_with_an_inline_comment():
    text = (CASES / "resonator.spice").read_text()
    # one 8.6 um unit against two 15.66 um units, each with its perimeter term
    unit = 2.0 * 8.575 ** 2 + 0.19 * 4 * 8.575
    ci1 = 2 * (2.0 * 15.635 ** 2 + 0.19 * 4 * 15.635)
    assert capacitance(text, "back_end", "tp", "resp") == pytest.approx(unit)
    assert capacitance(text, "back_end", "tp", "resp") / capacitance(text, "front_end", "sump", "outp") \
        == pytest.approx(unit / ci1)


def test_missing_resonator_gives_no_g():
    text = netlist_text().replace("XCgp   TP      resp", "XCgp   TP      elsewhere")
    assert capacitor_ratios(text)[4] is None


def test_single_unit_cb2_halves_b2():
    text = netlist_text().replace("XCbp   topp  dacp   back_bank2", "XCbp   topp  dacp   back_bank1")
    assert capacitor_ratios(text)[2] == pytest.approx(1 / 22)


def test_missing_capacitor_fails():
    with pytest.raises(SpiceError):
        capacitance(netlist_text(), "back_end", "topp", "nowhere")
    with pytest.raises(SpiceError):
        capacitance(netlist_text(), "no_cell", "topp", "sampp")
