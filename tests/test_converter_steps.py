# ---------------------------------------------------------------------------
# test_converter_steps.py    strobe breakpoints and timepoint count
# ---------------------------------------------------------------------------
import re

import numpy as np
import pytest

from conftest import load_script

converter = load_script("bench/converter.py")

# STB falling in the converter, ns after the CLK rising edge
STROBE_NS = {"tt": 6.8, "ss_cold": 7.9, "ss_hot": 9.1, "ff_cold": 5.1}


@pytest.mark.parametrize("corner", sorted(STROBE_NS))
def test_window_covers_strobe_and_regeneration(corner):
    start, stop = converter.strobe_window(corner)
    strobe = STROBE_NS[corner] * 1e-9
    assert start <= strobe - 0.4e-9
    assert stop >= strobe + 1.0e-9
    assert stop - start <= 3.5e-9


def test_unknown_corner_gets_every_window():
    start, stop = converter.strobe_window("nokit_corner")
    assert start == min(window[0] for window in converter.STROBE_WINDOWS.values())
    assert stop == max(window[1] for window in converter.STROBE_WINDOWS.values())
    assert (start, stop) == (4.5e-9, 10.8e-9)


RAMP = round(converter.TSTART / converter.RAMP_SPACING) - 1


def test_breakpoints_step_through_the_ramp():
    times = converter.breakpoints(3, (6.2e-9, 8.2e-9), 200e-12)
    ramp = times[:RAMP]
    assert ramp[0] == pytest.approx(converter.RAMP_SPACING)
    assert ramp[-1] < converter.TSTART
    assert np.diff(ramp) == pytest.approx(converter.RAMP_SPACING)


def test_breakpoints_follow_every_clock():
    times = converter.breakpoints(3, (6.2e-9, 8.2e-9), 200e-12)[RAMP:]
    assert len(times) == 3 * 11
    first = converter.TSTART + 6.2e-9
    assert times[0] == pytest.approx(first)
    assert times[10] == pytest.approx(converter.TSTART + 8.2e-9)
    assert times[11] == pytest.approx(first + converter.TCLK)
    assert np.all(np.diff(times) > 0)


def test_breakpoint_source_stays_at_zero():
    times = converter.breakpoints(5, (6.2e-9, 8.2e-9), 200e-12)
    text = " ".join(converter.breakpoint_source(times)).replace("+", " ")
    assert text.startswith("Vbreak breaks 0 PWL(")
    values = re.search(r"PWL\((.*)\)", text).group(1).split()
    assert len(values) == 2 * (len(times) + 1)
    assert set(values[1::2]) == {"0"}
    corners = [float(value.rstrip("n")) * 1e-9 for value in values[2::2]]
    assert corners == pytest.approx(list(times), abs=1e-13)
    assert "Rbreak breaks 0 1000" in text


LOG = """
Total iterations = 349659
Transient iterations = 349517
Transient timepoints = 87015
"""


def test_timepoints_are_read_from_the_log():
    assert converter.timepoints(LOG) == 87015
    run = converter.Run(LOG, 1.0, 160)
    assert run.timepoints_per_clock == pytest.approx(543.84, abs=0.01)


def test_missing_or_repeated_count_fails():
    with pytest.raises(converter.BenchError, match="found 0"):
        converter.timepoints(LOG.replace("Transient timepoints = 87015", ""))
    with pytest.raises(converter.BenchError, match="found 0"):
        converter.timepoints(LOG.replace("87015", "many"))
    with pytest.raises(converter.BenchError, match="found 2"):
        converter.timepoints(LOG + "Transient timepoints = 12\n")


def test_deck_carries_the_solver_and_the_window(tmp_path):
    solver = converter.Solver(xtrtol=7, reltol=2e-3, spacing=200e-12)
    deck = converter.write_deck(tmp_path, "header.spice", "cells.spice", tmp_path / "gen.vvp", 1.8, 5, 20,
                                converter.input_sources(0.25), (6.2e-9, 8.2e-9), solver)
    text = deck.read_text()
    assert "set xtrtol=7" in text
    assert ".options klu reltol=0.002 method=trap bypass=1" in text
    assert "rusage totiter traniter tranpoints" in text
    assert len(re.findall(r"\d\.\d{4}n 0", text)) == 20 * 11 + RAMP
