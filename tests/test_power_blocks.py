# ---------------------------------------------------------------------------
# test_power_blocks.py    block split of the supply power
# ---------------------------------------------------------------------------
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench"))
import converter  # noqa: E402
import power_blocks  # noqa: E402

PRODUCT = "\n".join(path.read_text() for path in power_blocks.PRODUCT_LEVELS)
COPY = power_blocks.TOP.read_text()
NETS = [net for _, _, net in power_blocks.supply_nets()]


def log_text(currents, idd, irefp=-10e-6, irefn=5e-6):
    lines = [f"i_{net} = {value:.9e}" for net, value in currents.items()]
    lines += [f"idd = {idd:.9e}", f"irefp = {irefp:.9e}", f"irefn = {irefn:.9e}"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Wiring of the bench copy
# ---------------------------------------------------------------------------
def test_copy_matches_the_product_levels():
    assert power_blocks.wiring_differences(COPY, PRODUCT) == []
    assert power_blocks.supply_differences(COPY) == []


@pytest.mark.parametrize("old, new", [
    ("cw_out_n  OUTN  VSS  15f", "cw_out_n  OUTN  VSS  30f"),
    ("xca   VDD_DRV VSS CHOPI  CHOP   channel_driver\n", ""),
    ("xclk  VDD_CLK VSS CLK P1 P1B", "xclk  VDD_CLK VSS CLK P1B P1"),
])
def test_drift_from_the_product_is_found(old, new):
    assert COPY.count(old) == 1
    assert power_blocks.wiring_differences(COPY.replace(old, new), PRODUCT)


@pytest.mark.parametrize("old, new", [
    ("xbe VDD_BE VSS", "xbe VDD_FE VSS"),
    ("xch3 VDD_FE3 VDD_BE3", "xch3 VDD_BE3 VDD_FE3"),
    ("xbias VDD_BIAS", "xbias VDD_CLK"),
])
def test_block_on_another_supply_is_found(old, new):
    assert COPY.count(old) == 1
    assert power_blocks.supply_differences(COPY.replace(old, new))


def test_unclosed_subcircuit_fails():
    with pytest.raises(converter.BenchError, match="no .ends"):
        power_blocks.spice_statements(COPY.replace(".ends power_channel", ""))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
@pytest.fixture
def deck(tmp_path):
    path = converter.write_deck(tmp_path, "header.spice", "cells.spice", tmp_path / "gen.vvp", 1.8, 5, 41,
                                converter.input_sources(0.0), converter.strobe_window("tt"))
    return path.read_text()


def test_split_deck_puts_every_block_behind_an_ammeter(deck):
    text = power_blocks.split_deck(deck, 4.8e-6, 8.8e-6)
    lines = text.splitlines()
    for net in NETS:
        assert f"Vsup_{net} vdd {net} 0" in lines
        assert f".meas tran i_{net} avg i(Vsup_{net}) from=4.8e-06 to=8.8e-06" in lines
    instance = next(line for line in lines if line.startswith("xadc "))
    assert instance.split()[1:len(NETS) + 2] == NETS + ["0"]
    assert instance.endswith(" power_mekquadsigma")
    assert any(line.startswith("Ibias vdd_bias ibias ") for line in lines)
    assert f".include {power_blocks.TOP}" in lines
    assert len(lines) == len(deck.splitlines()) + 2 * len(NETS) + 4


def test_deck_without_the_top_instance_fails(deck):
    broken = "\n".join(line for line in deck.splitlines() if not line.startswith("xadc "))
    with pytest.raises(converter.BenchError, match="converter instance"):
        power_blocks.split_deck(broken, 4.8e-6, 8.8e-6)


# ---------------------------------------------------------------------------
# Power split
# ---------------------------------------------------------------------------
def currents(total):
    """A split of total amperes over the blocks, all unequal."""
    weights = list(range(1, len(NETS) + 1))
    return {net: total * weight / sum(weights) for net, weight in zip(NETS, weights)}


def test_block_powers_take_the_right_signs():
    split = currents(1.4e-3)
    powers, supply, references = power_blocks.block_powers(log_text(split, -1.4e-3))
    assert supply == pytest.approx(2.52)
    assert references == pytest.approx(1e3 * (10e-6 * 1.40 - 5e-6 * 0.40))
    assert powers[("bias_tree", None)] == pytest.approx(1e3 * split["vdd_bias"] * 1.8)
    assert powers[("back_end", 3)] == pytest.approx(1e3 * split["vdd_be3"] * 1.8)
    assert sum(powers.values()) == pytest.approx(supply)


def test_split_that_adds_up_passes():
    current = (power_blocks.CONVERTER_POWER_MW - 0.012) / 1.8e3
    powers, supply, references = power_blocks.block_powers(log_text(currents(current), -current))
    assert power_blocks.check_split(powers, supply, references) == pytest.approx(power_blocks.CONVERTER_POWER_MW)


@pytest.mark.parametrize("share", [0.9, 1.1])
def test_blocks_that_miss_the_supply_fail(share):
    current = (power_blocks.CONVERTER_POWER_MW - 0.012) / 1.8e3
    powers, supply, references = power_blocks.block_powers(log_text(currents(share * current), -current))
    with pytest.raises(converter.BenchError, match="not behind an ammeter"):
        power_blocks.check_split(powers, supply, references)


@pytest.mark.parametrize("scale", [0.5, 0.95, 1.05, 2.0])
def test_total_away_from_the_converter_fails(scale):
    current = scale * power_blocks.CONVERTER_POWER_MW / 1.8e3
    powers, supply, references = power_blocks.block_powers(log_text(currents(current), -current))
    with pytest.raises(converter.BenchError, match="away from the converter"):
        power_blocks.check_split(powers, supply, references)


def test_missing_block_measure_fails():
    split = currents(1.4e-3)
    del split["vdd_drv2"]
    with pytest.raises(converter.BenchError, match="i_vdd_drv2"):
        power_blocks.block_powers(log_text(split, -1.4e-3))


def test_other_corner_is_refused(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    with pytest.raises(converter.BenchError, match="tt"):
        power_blocks.main()
