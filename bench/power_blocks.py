#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# power_blocks.py    supply power of each block at tt
# ---------------------------------------------------------------------------
"""Runs the converter deck with one supply net for each block and splits its power.

Run it by hand (``python3 bench/power_blocks.py``) with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST set to a tt header and leaf netlist as signoff writes them.
Without them it reads the kit's tt section, the extracted front end and the
other leaf schematics itself.
"""

import os
import sys
from pathlib import Path

import numpy as np

from converter import (CYCLE0, LEAD_CLOCKS, ROOT, SETTLE_CYCLES, SOLVER, TCLK, TSTART, BenchError,
                       compile_generator, input_sources, measured, run_ngspice, sample_cycles,
                       strobe_window, timepoints, write_deck)

# ---------------------------------------------------------------------------
# Operating point and checks
# ---------------------------------------------------------------------------
OSR = 5
VIN = 0.0
VDD = 1.8
VREFP = 1.40
VREFN = 0.40
HADAMARD_PERIOD = 4 * OSR
CLOCKS = LEAD_CLOCKS + SETTLE_CYCLES + HADAMARD_PERIOD

# The converter bench's power row at tt, VIN 0 (CI run of commit aea00c2).
CONVERTER_POWER_MW = 2.57
CONVERTER_TOLERANCE = 0.03
# Every supply pin sits behind a block ammeter, so the blocks must add up
# to the bench supply to within the solver's current tolerance.
SPLIT_TOLERANCE = 0.002

TOP = ROOT / "bench/power_top.sp"
PRODUCT_LEVELS = (ROOT / "circuit/channel.sp", ROOT / "circuit/mekquadsigma.sp")
EXTRACTED_FRONT_END = ROOT / "build/extracted/front_end_merged.spice"
SCHEMATIC_LEAVES = ("back_end", "clock_gen", "bias_tree")
CORNER_LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"

CHANNELS = 4
CHANNEL_BLOCKS = (("front_end", "fe"), ("back_end", "be"), ("drivers", "drv"))
SHARED_BLOCKS = (("bias_tree", "bias"), ("clock_gen", "clk"))
PRODUCT_NAMES = {"power_channel": "channel", "power_mekquadsigma": "mekquadsigma"}
INSTANCE_SUPPLIES = {"front_end": "vdd_fe", "back_end": "vdd_be", "channel_driver": "vdd_drv",
                     "channel_nor": "vdd_drv", "bias_tree": "vdd_bias", "clock_gen": "vdd_clk"}
# the top level's mode buffers are booked with the clocks
TOP_SUPPLIES = {"channel_driver": "vdd_clk"}


def supply_nets():
    """(block, channel or None, net) in the port order of power_mekquadsigma."""
    nets = [(block, None, f"vdd_{suffix}") for block, suffix in SHARED_BLOCKS]
    for channel in range(CHANNELS):
        nets += [(block, channel, f"vdd_{suffix}{channel}") for block, suffix in CHANNEL_BLOCKS]
    return nets


# ---------------------------------------------------------------------------
# Wiring against the product levels
# ---------------------------------------------------------------------------
def spice_statements(text):
    """Subcircuits as {name: (ports, sorted element statements)}, lower case."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise BenchError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    circuits = {}
    name = None
    for statement in joined:
        words = statement.lower().split()
        if words[0] == ".subckt":
            if name is not None:
                raise BenchError(f"subcircuit {name} has no .ends")
            name, ports, body = words[1], tuple(words[2:]), []
        elif words[0] == ".ends":
            if name is None:
                raise BenchError(".ends without .subckt")
            circuits[name] = (ports, sorted(body))
            name = None
        elif name is not None:
            body.append(tuple(words))
    if name is not None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return circuits


def merged_supplies(words):
    """Supply nets read as vdd, runs of vdd taken as one, and the copy's levels by their product names."""
    merged = []
    for word in words:
        word = PRODUCT_NAMES.get(word, word)
        word = "vdd" if word.startswith("vdd_") else word
        if not (word == "vdd" and merged and merged[-1] == "vdd"):
            merged.append(word)
    return tuple(merged)


def wiring_differences(copy_text, product_text):
    """Statements that differ once the copy's supplies are merged back into VDD."""
    copy = spice_statements(copy_text)
    product = spice_statements(product_text)
    differences = []
    for name, (ports, body) in copy.items():
        original = PRODUCT_NAMES.get(name)
        if original is None:
            differences.append(f"{name}: no product level of this name")
            continue
        if original not in product:
            differences.append(f"{original}: missing from the product levels")
            continue
        product_ports, product_body = product[original]
        if merged_supplies(ports) != product_ports:
            differences.append(f"{name}: ports differ from {original}")
        merged = sorted(merged_supplies(statement) for statement in body)
        for statement in sorted(set(merged) ^ set(product_body)):
            differences.append(f"{name}: {' '.join(statement)}")
        if len(merged) != len(product_body):
            differences.append(f"{name}: {len(merged)} statements against {len(product_body)}")
    for original in PRODUCT_NAMES.values():
        if original not in product:
            differences.append(f"{original}: missing from the product levels")
    return differences


def supply_differences(copy_text):
    """Instances of the copy that draw from another block's supply net."""
    copy = spice_statements(copy_text)
    if "power_mekquadsigma" not in copy or "power_channel" not in copy:
        return ["power_mekquadsigma or power_channel is missing"]
    nets = [net for _, _, net in supply_nets()]
    differences = []
    if list(copy["power_mekquadsigma"][0][:len(nets)]) != nets:
        differences.append("power_mekquadsigma: supply ports out of order")
    for name in ("power_mekquadsigma", "power_channel"):
        for statement in copy[name][1]:
            if not statement[0].startswith("x"):
                continue
            supplies = [word for word in statement if word.startswith("vdd")]
            if statement[-1] == "power_channel":
                channel = statement[0].removeprefix("xch")
                expected = [f"vdd_{suffix}{channel}" for _, suffix in CHANNEL_BLOCKS]
            else:
                table = {**INSTANCE_SUPPLIES, **TOP_SUPPLIES} if name == "power_mekquadsigma" else INSTANCE_SUPPLIES
                expected = [table[statement[-1]]] if statement[-1] in table else None
            if supplies != expected:
                differences.append(f"{name}: {statement[0]} draws from {' '.join(supplies) or 'no supply'}")
    return differences


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def replace_once(lines, test, change, what):
    found = [index for index, line in enumerate(lines) if test(line)]
    if len(found) != 1:
        raise BenchError(f"expected one {what} line in the converter deck, found {len(found)}")
    lines[found[0]] = change(lines[found[0]])
    return found[0]


def split_deck(text, start, stop):
    """The converter deck with each block on its own ammeter from the bench supply."""
    lines = text.splitlines()
    nets = [net for _, _, net in supply_nets()]

    def top_instance(line):
        words = line.split()
        if words[1] != "vdd" or words[-1] != "mekquadsigma":
            raise BenchError(f"unexpected converter instance: {line}")
        return " ".join([words[0], *nets, *words[2:-1], "power_mekquadsigma"])

    def ammeter_probes(line):
        return line + " " + " ".join(f"i(Vsup_{net})" for net in nets)

    replace_once(lines, lambda line: line.startswith("xadc "), top_instance, "converter instance")
    replace_once(lines, lambda line: line.startswith("Ibias vdd "),
                 lambda line: line.replace("Ibias vdd ", "Ibias vdd_bias ", 1), "bias current")
    replace_once(lines, lambda line: line.startswith("save "), ammeter_probes, "save")
    level = replace_once(lines, lambda line: line.startswith(".include ") and line.endswith("mekquadsigma.sp"),
                         lambda line: line, "top-level include")
    lines.insert(level + 1, f".include {TOP}")

    ammeters = ["", "* block ammeters"] + [f"Vsup_{net} vdd {net} 0" for net in nets]
    measures = [f".meas tran i_{net} avg i(Vsup_{net}) from={start:.6g} to={stop:.6g}" for net in nets]
    options = replace_once(lines, lambda line: line.startswith(".options "), lambda line: line, "options")
    lines[options:options] = ammeters + [""] + measures
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Corner files for a run outside signoff
# ---------------------------------------------------------------------------
def corner_files(folder):
    """tt header and leaf netlist with the extracted front end, unless signoff gave them."""
    if "SIGNOFF_HEADER" in os.environ and "SIGNOFF_NETLIST" in os.environ:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CORNER_LIBRARY
    if not library.is_file():
        raise BenchError(f"{library} is missing")
    if not EXTRACTED_FRONT_END.is_file():
        raise BenchError(f"{EXTRACTED_FRONT_END} is missing; run make layout first")
    header = folder / "header.spice"
    header.write_text(f".lib {library} tt\n.temp 27\n.param vdd={VDD}\n")
    netlist = folder / "cells.spice"
    leaves = [EXTRACTED_FRONT_END] + [ROOT / "circuit" / f"{leaf}.sp" for leaf in SCHEMATIC_LEAVES]
    netlist.write_text("".join(path.read_text() + "\n" for path in leaves))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    return str(header), str(netlist)


# ---------------------------------------------------------------------------
# Power split
# ---------------------------------------------------------------------------
def block_powers(text):
    """Power in mW of every block, and of the bench supply and references."""
    powers = {}
    for block, channel, net in supply_nets():
        powers[(block, channel)] = measured(text, f"i_{net}") * VDD * 1e3
    supply = -measured(text, "idd") * VDD * 1e3
    references = -(measured(text, "irefp") * VREFP + measured(text, "irefn") * VREFN) * 1e3
    return powers, supply, references


def check_split(powers, supply, references):
    """The blocks must add up to the bench supply and to the converter's figure."""
    blocks = sum(powers.values())
    if not np.isfinite(blocks) or supply <= 0:
        raise BenchError(f"supply power {supply:.4g} mW and block sum {blocks:.4g} mW are not a measurement")
    if abs(blocks - supply) > SPLIT_TOLERANCE * supply:
        raise BenchError(f"the blocks add up to {blocks:.4f} mW against {supply:.4f} mW from the supply; "
                         "a supply pin is not behind an ammeter")
    total = blocks + references
    if abs(total - CONVERTER_POWER_MW) > CONVERTER_TOLERANCE * CONVERTER_POWER_MW:
        raise BenchError(f"total power {total:.4f} mW is more than {100 * CONVERTER_TOLERANCE:.0f}% "
                         f"away from the converter's {CONVERTER_POWER_MW} mW")
    return total


def power_table(powers, references, total):
    blocks = [block for block, _ in SHARED_BLOCKS] + [block for block, _ in CHANNEL_BLOCKS]
    rows = [f"{'Block':<12}" + "".join(f"{'ch' + str(channel):>9}" for channel in range(CHANNELS)) + f"{'total':>9}"]
    for block in blocks:
        if (block, None) in powers:
            cells = [""] * CHANNELS + [f"{powers[(block, None)]:.4f}"]
        else:
            values = [powers[(block, channel)] for channel in range(CHANNELS)]
            cells = [f"{value:.4f}" for value in values] + [f"{sum(values):.4f}"]
        rows.append(f"{block:<12}" + "".join(f"{cell:>9}" for cell in cells))
    rows.append(f"{'references':<12}" + " " * 9 * CHANNELS + f"{references:>9.4f}")
    rows.append(f"{'sum':<12}" + " " * 9 * CHANNELS + f"{total:>9.4f}")
    return "\n".join(rows)


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if corner != "tt" or float(os.environ.get("SIGNOFF_VDD", VDD)) != VDD:
        raise BenchError(f"the power split is taken at tt and {VDD} V only, not {corner}")
    copy_text = TOP.read_text()
    problems = wiring_differences(copy_text, "\n".join(path.read_text() for path in PRODUCT_LEVELS))
    problems += supply_differences(copy_text)
    if problems:
        raise BenchError(f"{TOP.name} no longer matches the product levels: {'; '.join(problems[:4])}")

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/power")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = corner_files(folder)
    start = CYCLE0 + SETTLE_CYCLES * TCLK
    stop = TSTART + CLOCKS * TCLK

    vvp = compile_generator(folder)
    deck = write_deck(folder, header, netlist, vvp, VDD, OSR, CLOCKS, input_sources(VIN),
                      strobe_window("tt"), SOLVER)
    deck.write_text(split_deck(deck.read_text(), start, stop))
    text, cpu = run_ngspice(folder, deck)
    bits, _, _ = sample_cycles(folder, VDD, CLOCKS)

    powers, supply, references = block_powers(text)
    total = check_split(powers, supply, references)
    print(power_table(powers, references, total))
    for (block, channel), power in powers.items():
        print(f"{block}{'' if channel is None else channel}_mw = {power:.6g}")
    print(f"supply_power_mw = {supply:.6g}")
    print(f"reference_power_mw = {references:.6g}")
    print(f"power_mw = {total:.6g}")
    print(f"averaged_clocks = {round((stop - start) / TCLK)}")
    print(f"decisions_checked = {bits.size}")
    print(f"timepoints_per_clock = {timepoints(text) / CLOCKS:.1f}")
    print(f"ngspice_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"power_blocks: {error}", file=sys.stderr)
        sys.exit(1)
