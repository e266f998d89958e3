#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# converter.py    whole-converter transient with co-simulated Hadamard logic
# ---------------------------------------------------------------------------
"""Runs mekquadsigma on transistors at one corner and reconstructs its bits.

Signoff runs this once for each corner and condition, with the corner's
header and the leaf netlists in $SIGNOFF_HEADER and $SIGNOFF_NETLIST. It can
also run by hand with the same variables set (see the Makefile).
"""

import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import (BitstreamError, mode_for, read_bitstream, reconstruct,  # noqa: E402
                   write_bitstream)
from model.agreement import model_gap  # noqa: E402
from model.measure import dc_error, ideal_fundamental, sine_error  # noqa: E402
from model.spice import BenchError, SpiceError, setting  # noqa: E402

# ---------------------------------------------------------------------------
# Bench timing
# ---------------------------------------------------------------------------
TCLK = 200e-9
FCLK = 1 / TCLK
TRAMP = 500e-9             # supplies, reference and bias current rise together
TSTART = 600e-9            # first rising edge of CLK
LEAD_CLOCKS = 11           # clocks for the bias and common modes to settle
CYCLE0 = TSTART + LEAD_CLOCKS * TCLK
TRESET = CYCLE0 - 49e-9    # released in phase 2 of the clock before cycle 0
H_READ = 60e-9             # mid phase 1, after h settled at the last phase 2 edge
BIT_READ = 150e-9          # phase 2, the strobe of this cycle has long decided
SAMPLE_TIME = 102e-9       # P1 opens about 2 ns after the falling CLK edge
SETTLE_CYCLES = 10         # left out of the power average
# A DC record averages two Hadamard periods (8 outputs) after the 17-output
# fill of the OSR 5 reconstruction. The DC figure is then mostly the record's
# quantization residue: on the ideal loop from random starting states (200
# records at each DC point) its 95th percentile was at most 0.17 %FS with 8
# outputs, 0.16 %FS with 12 (160 clocks) and 0.34 to 0.37 %FS with 4. A
# pytest case holds the +FS/4 point below 0.2 %FS.
DC_CLOCKS = 140
# The sine record fits two periods of 100 kHz (20 outputs) after the fill.
SINE_CLOCKS = 200
INPUT_CM = 0.45
DECISION_FLOOR = 5e-3      # INT2 inputs below this may decide either way
RAMP_SPACING = 1e-9        # breakpoints up to the first CLK edge
OFFSET_BOUND = 50e-3       # comparator offset row, mean +-3 sigma

# bits, Hadamard drives, then INT2 outputs of each channel
SAVED = ([f"v(bit{channel})" for channel in range(4)] + [f"v(hd{channel})" for channel in range(4)]
         + [f"v(xadc.xch{channel}.xbe.{side})" for channel in range(4) for side in ("outp", "outn")])

# Bench source impedances
R_SUPPLY = 1.0
R_REFERENCE = 10.0
R_INPUT = 100.0
R_CLOCK = 50.0
R_BREAK = 1e3

# ---------------------------------------------------------------------------
# Time step control
# ---------------------------------------------------------------------------
# The XSPICE bridges make ngspice cut trtol from 7 to 1 for the whole circuit.
# With it taken back to 7 the StrongARM regeneration fell inside one step and
# resolved against its input, so a bench source whose corners are all 0 V
# puts breakpoints through each strobe instead. Every breakpoint restarts the
# step, so they cover only the strobe and the regeneration after it. Every
# decision is still checked against INT2 after the run.
#
# reltol stays at 1e-3. At 2e-3 ngspice rejected a step during the supply
# ramp at ff_cold after the co-simulated generator had moved on, and the
# Icarus shim reported a time reversal, which voids the run.
#
# The Icarus shim advances the generator in whole nanoseconds, the unit of
# its timescale, and voids the run when ngspice later steps back by more than
# one unit. A long step rejected in the supply ramp did that at ff_cold, so
# breakpoints every nanosecond hold every step of the ramp below one unit.
#
# Device bypass skips a transistor's evaluation while its terminal voltages
# stay inside the Newton tolerances. At tt it took a DC point from 1595 to
# 1231 CPU seconds with the same iterations and every decision right.
#
# Strobe windows are times after the CLK rising edge. Each starts 0.5 ns
# before STB falls in the converter (5.1 ns at ff_cold, 6.8 ns at tt, 7.9 ns
# at ss_cold, 9.1 ns at ss_hot) and ends 0.5 ns after the comparator bench's
# decision time for 10 uV. A corner not listed gets their union.
STROBE_WINDOWS = {
    "tt":      (6.2e-9, 8.2e-9),
    "ss_cold": (7.3e-9, 10.5e-9),
    "ss_hot":  (8.6e-9, 10.8e-9),
    "ff_cold": (4.5e-9, 6.3e-9),
}


@dataclass(frozen=True)
class Solver:
    xtrtol: float = 7
    reltol: float = 1e-3
    spacing: float = 200e-12
    method: str = "trap"
    max_step: float = 10e-9
    bypass: int = 1


SOLVER = Solver()


def strobe_window(corner):
    if corner in STROBE_WINDOWS:
        return STROBE_WINDOWS[corner]
    starts, stops = zip(*STROBE_WINDOWS.values())
    return min(starts), max(stops)


def breakpoints(clocks, window, spacing):
    start, stop = window
    steps = int(round((stop - start) / spacing))
    offsets = start + spacing * np.arange(steps + 1)
    edges = TSTART + TCLK * np.arange(clocks)
    ramp = RAMP_SPACING * np.arange(1, int(round(TSTART / RAMP_SPACING)))
    return np.concatenate([ramp, (edges[:, None] + offsets[None, :]).ravel()])


def breakpoint_source(times):
    corners = [f"{1e9 * time:.4f}n 0" for time in times]
    lines = ["Vbreak breaks 0 PWL(0 0"]
    for index in range(0, len(corners), 8):
        lines.append("+ " + " ".join(corners[index:index + 8]))
    lines[-1] += ")"
    return lines + [f"Rbreak breaks 0 {R_BREAK:g}"]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def input_sources(vin, vsine=None, fin=0.0):
    if vsine is None:
        return [f"Vinp vinp_src 0 {INPUT_CM + vin / 2:.6f}",
                f"Vinn vinn_src 0 {INPUT_CM - vin / 2:.6f}"]
    return [f"Vinp vinp_src 0 SIN({INPUT_CM} {vsine / 2:.6f} {fin:.6g} {CYCLE0:.6g} 0 0)",
            f"Vinn vinn_src 0 SIN({INPUT_CM} {-vsine / 2:.6f} {fin:.6g} {CYCLE0:.6g} 0 0)"]


def write_deck(folder, header, netlist, vvp, vdd, osr, clocks, inputs, window, solver=SOLVER):
    """inputs are the source lines that drive vinp_src and vinn_src."""
    stop = TSTART + clocks * TCLK
    osr_level = vdd if osr == 15 else 0.0
    settled = CYCLE0 + SETTLE_CYCLES * TCLK
    lines = [
        "mekquadsigma whole converter",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'circuit/channel.sp'}",
        f".include {ROOT / 'circuit/mekquadsigma.sp'}",
        "",
        "* supplies, reference and bias current",
        f"Vdd vdd_src 0 PWL(0 0 {TRAMP:.6g} {vdd})",
        f"Rdd vdd_src vdd {R_SUPPLY}",
        f"Vrefp vrefp_src 0 PWL(0 0 {TRAMP:.6g} 1.40)",
        f"Rrefp vrefp_src vrefp {R_REFERENCE}",
        f"Vrefn vrefn_src 0 PWL(0 0 {TRAMP:.6g} 0.40)",
        f"Rrefn vrefn_src vrefn {R_REFERENCE}",
        f"Ibias vdd ibias PWL(0 0 {TRAMP:.6g} 10u)",
        "",
        "* input",
        *inputs,
        f"Rinp vinp_src vinp {R_INPUT}",
        f"Rinn vinn_src vinn {R_INPUT}",
        "",
        "* clock, reset and mode",
        f"Vclk clk_src 0 PULSE(0 {vdd} {TSTART:.6g} 1n 1n {TCLK / 2 - 1e-9:.6g} {TCLK:.6g})",
        f"Rclk clk_src clk {R_CLOCK}",
        f"Vrst rst_src 0 PWL(0 0 {TRESET:.6g} 0 {TRESET + 2e-9:.6g} {vdd})",
        "Rrst rst_src rst_n 1k",
        "Crst rst_n 0 20f",
        f"Vosr osr_sel 0 {osr_level}",
        "",
        "* strobe breakpoints",
        *breakpoint_source(breakpoints(clocks, window, solver.spacing)),
        "",
        "* co-simulated Hadamard generator",
        "Ain [lclk rst_n osr_sel] [dclk drst dosr] sense",
        f".model sense adc_bridge in_low={vdd / 2} in_high={vdd / 2}",
        "Agen [dclk drst dosr] [dh3 dh2 dh1 dh0 dchop dmode] generator",
        f'.model generator d_cosim simulation="ivlng" sim_args=["./{vvp.name}"]',
        "Aout [dh3 dh2 dh1 dh0 dchop dmode] [hd3 hd2 hd1 hd0 chd md] drive",
        f".model drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n",
        "",
        "* converter",
        "xadc vdd 0 vinp vinn vrefp vrefn ibias clk lclk hd0 hd1 hd2 hd3 chd md bit0 bit1 bit2 bit3 mekquadsigma",
        "",
        f".meas tran idd avg i(Vdd) from={settled:.6g} to={stop:.6g}",
        f".meas tran irefp avg i(Vrefp) from={settled:.6g} to={stop:.6g}",
        f".meas tran irefn avg i(Vrefn) from={settled:.6g} to={stop:.6g}",
        f".options klu reltol={solver.reltol:g} method={solver.method} bypass={solver.bypass}",
        ".control",
        "set num_threads=1",
        f"set xtrtol={solver.xtrtol:g}",
        f"save {' '.join(SAVED)} i(Vdd) i(Vrefp) i(Vrefn)",
        f"tran 10n {stop:.6g} 0 {solver.max_step:.6g}",
        "rusage totiter traniter tranpoints rejected",
        "set wr_singlescale",
        f"wrdata waves.txt {' '.join(SAVED)}",
        ".endc",
        ".end",
    ]
    deck = folder / "converter.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def compile_generator(folder):
    """Icarus output in the run folder, so every run uses the RTL of its own tree."""
    vvp = folder / "hadamard_gen.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "rtl/hadamard_gen.sv")],
                          capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return vvp


def run_ngspice(folder, deck):
    """Returns the log text and the CPU seconds of the run."""
    log = folder / deck.with_suffix(".log").name
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "Timestep too small" in line]
    if done.returncode or bad:
        raise BenchError(f"ngspice failed (exit {done.returncode}): {bad[:2]}; see {log}")
    return text, cpu


def measured(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].lower() == name and words[1] == "=":
            return float(words[2])
    raise BenchError(f"the measure {name} is missing from the ngspice log")


def timepoints(text):
    found = re.findall(r"^\s*Transient timepoints\s*=\s*(\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"expected one count of transient timepoints in the ngspice log, found {len(found)}")
    return int(found[0])


# ---------------------------------------------------------------------------
# Cycles and decisions
# ---------------------------------------------------------------------------
def read_cycles(folder, vdd, clocks):
    """Per cycle: the four bits, the four Hadamard drives and the held INT2 inputs.

    A bit is strobed at the start of its cycle from INT2, which holds from the
    end of phase 2 before it.
    """
    path = folder / "waves.txt"
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 1 + len(SAVED):
        raise BenchError(f"{path} holds {data.shape} values, not {1 + len(SAVED)} columns")
    time = data[:, 0]
    starts = CYCLE0 + TCLK * np.arange(round((TSTART + clocks * TCLK - CYCLE0) / TCLK))
    starts = starts[starts + BIT_READ < time[-1]]
    bits = np.array([np.interp(starts + BIT_READ, time, data[:, 1 + channel]) for channel in range(4)])
    drives = np.array([np.interp(starts + H_READ, time, data[:, 5 + channel]) for channel in range(4)])
    for name, levels in (("bit", bits), ("Hadamard drive", drives)):
        unsettled = np.abs(levels - vdd / 2) < 0.3 * vdd
        if unsettled.any():
            channel, cycle = np.argwhere(unsettled)[0]
            raise BenchError(f"{name} of channel {channel} is at {levels[channel, cycle]:.3f} V in cycle {cycle}")
    held = np.array([np.interp(starts, time, data[:, 9 + 2 * channel]) - np.interp(starts, time, data[:, 10 + 2 * channel])
                     for channel in range(4)])
    return bits > vdd / 2, drives > vdd / 2, held


def wrong_decisions(bits, held, thresholds=None):
    """Decisions against an INT2 input above the floor, as a (channel, cycle) mask."""
    if thresholds is None:
        thresholds = np.zeros(len(held))
    level = held - np.asarray(thresholds)[:, None]
    return (np.abs(level) > DECISION_FLOOR) & ((level > 0) != bits)


def fitted_thresholds(bits, held):
    """Per channel, the INT2 level that leaves the fewest wrong decisions.

    Candidates are zero and the midpoints between neighbouring held values,
    and a tie goes to the level nearest zero.
    """
    thresholds = []
    for channel in range(len(held)):
        levels = np.sort(held[channel])
        candidates = np.concatenate([[0.0], 0.5 * (levels[1:] + levels[:-1])])
        candidates = candidates[np.argsort(np.abs(candidates), kind="stable")]
        counts = [wrong_decisions(bits[channel:channel + 1], held[channel:channel + 1], [level]).sum()
                  for level in candidates]
        thresholds.append(float(candidates[int(np.argmin(counts))]))
    return np.array(thresholds)


def sample_cycles(folder, vdd, clocks, offsets=False):
    """Bits and drives as (cycle, channel), with every decision checked against INT2.

    A decision against an INT2 input above the floor is a failed simulation,
    not a converter error, so it stops the run. With offsets, as in a run with
    mismatch, each comparator decides against its own threshold, which is
    fitted per channel and must lie within the comparator offset bound.
    """
    bits, drives, held = read_cycles(folder, vdd, clocks)
    thresholds = fitted_thresholds(bits, held) if offsets else np.zeros(len(held))
    if np.any(np.abs(thresholds) > OFFSET_BOUND):
        channel = int(np.argmax(np.abs(thresholds)))
        raise BenchError(f"the decisions of channel {channel} split at {1e3 * thresholds[channel]:+.1f} mV of INT2, "
                         f"beyond the comparator offset bound of {1e3 * OFFSET_BOUND:.0f} mV")
    wrong = wrong_decisions(bits, held, thresholds)
    if wrong.any():
        channel, cycle = np.argwhere(wrong)[0]
        raise BenchError(f"{int(wrong.sum())} decisions disagree with INT2, first in channel {channel}, "
                         f"cycle {cycle}, at {1e3 * held[channel, cycle]:+.1f} mV")
    return bits.astype(int).T, drives.astype(int).T, thresholds


def record_bits(folder, osr, bits, drives):
    """Writes and reads back the bitstream, whose drives must follow the rows."""
    record = folder / "bits.txt"
    write_bitstream(record, osr, bits.T, drives.T)
    stream = read_bitstream(record)
    if wrong := stream.row_errors():
        raise BenchError(f"{wrong} Hadamard drive values differ from the rows; see {record}")
    return stream


@dataclass
class Run:
    text: str
    cpu_seconds: float
    clocks: int

    @property
    def timepoints_per_clock(self):
        return timepoints(self.text) / self.clocks


def simulate(folder, vdd, osr, clocks, inputs, solver=SOLVER):
    """One converter transient at the corner that signoff set."""
    header, netlist = setting("HEADER"), setting("NETLIST")
    window = strobe_window(os.environ.get("SIGNOFF_CORNER", ""))
    folder.mkdir(parents=True, exist_ok=True)
    vvp = compile_generator(folder)
    deck = write_deck(folder, header, netlist, vvp, vdd, osr, clocks, inputs, window, solver)
    text, cpu = run_ngspice(folder, deck)
    return Run(text, cpu, clocks)


def main():
    folder = Path(setting("DIR", "."))
    vdd = float(setting("VDD"))
    osr = int(float(setting("OSR")))
    vsine = os.environ.get("SIGNOFF_VSINE")
    vsine = None if vsine is None else float(vsine)
    fin = float(setting("FIN")) if vsine is not None else 0.0
    vin = 0.0 if vsine is not None else float(setting("VIN"))
    clocks = SINE_CLOCKS if vsine is not None else DC_CLOCKS

    run = simulate(folder, vdd, osr, clocks, input_sources(vin, vsine, fin))
    bits, drives, thresholds = sample_cycles(folder, vdd, clocks, offsets=bool(os.environ.get("SIGNOFF_SEED")))
    stream = record_bits(folder, osr, bits, drives)
    mode = mode_for(osr == 15)
    result = reconstruct(stream.bits, mode)

    supply = -measured(run.text, "idd") * vdd
    references = -(measured(run.text, "irefp") * 1.40 + measured(run.text, "irefn") * 0.40)
    if vsine is None:
        dc = dc_error(result, vin)
        print(f"dc_error_pct_fs = {abs(dc.total_pct_fs):.6g}")
        print(f"channel_error_pct_fs = {max(abs(error) for error in dc.channel_pct_fs):.6g}")
        for channel, error in enumerate(dc.channel_pct_fs):
            print(f"channel{channel}_error_pct_fs = {error:.6g}")
        print(f"mean_fs = {dc.mean_fs:.6g}")
        print(f"outputs_averaged = {dc.outputs}")

        # the model at this corner, from its own DC block runs
        gap = model_gap(folder / "model", setting("HEADER"), setting("NETLIST"), vdd, vin, int(osr == 15), dc.mean_fs)
        print(f"model_gap_pct_fs = {gap.gap_pct_fs:.6g}")
        print(f"model_dc_error_pct_fs = {gap.model_error_pct_fs:.6g}")
        print(f"model_spice_cpu_s = {gap.cpu_seconds:.1f}")
    else:
        # The bit-true ideal loop on the same samples is the reference, since
        # the linear response leaves out the 1-bit quantizer's own gain.
        samples = vsine * np.sin(2 * np.pi * fin * (np.arange(stream.clocks) / FCLK + SAMPLE_TIME))
        reference = ideal_fundamental(samples, mode, vsine, fin, SAMPLE_TIME)
        fit = sine_error(result, vsine, fin, SAMPLE_TIME)
        print(f"sine_error_pct_fs = {100.0 * abs(fit.fitted - reference):.6g}")
        print(f"sine_linear_error_pct_fs = {fit.error_pct_fs:.6g}")
        print(f"sine_amplitude_fs = {fit.amplitude_fs:.6g}")
        print(f"outputs_fitted = {fit.outputs}")
    print(f"power_mw = {(supply + references) * 1e3:.6g}")
    print(f"supply_power_mw = {supply * 1e3:.6g}")
    print(f"reference_power_mw = {references * 1e3:.6g}")
    print(f"decisions_checked = {stream.bits.size}")
    print(f"decision_threshold_mv = {1e3 * float(np.max(np.abs(thresholds))):.3g}")
    print(f"timepoints_per_clock = {run.timepoints_per_clock:.1f}")
    print(f"ngspice_cpu_s = {run.cpu_seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BitstreamError, SpiceError, ValueError) as error:
        print(f"converter: {error}", file=sys.stderr)
        sys.exit(1)
