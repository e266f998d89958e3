# ---------------------------------------------------------------------------
# blocks.py    block simulations that feed the model loop
# ---------------------------------------------------------------------------
from dataclasses import dataclass, field

import numpy as np

from .spice import BENCH, ROOT, SpiceError, capacitance, read_waves, run, tagged, write_deck

INPUT_CM = 0.45

# Offset deck read-out, late in phase 1 of clocks 4 to 8
READ_TIME = 96e-9
TCLK = 200e-9
FIRST_READ = 4
READS = 5
DAC_PATTERN = np.array([1, -1, -1, 1])   # DP (+1) or DN (-1) in phase 2 of clock k % 4

# Settling deck: phase 2 of clock 2 normally ends at 597 ns, and is held to 900 ns
SETTLE_END = 597e-9
SETTLE_LONG = 897e-9
SETTLE_START = 500e-9


@dataclass
class CornerBlocks:
    """What the corner moves, from one nominal copy of each block."""
    ota1_levels: np.ndarray     # INT1 differential output, V
    ota1_gain: np.ndarray       # OTA1 incremental DC gain, V/V
    ota2_levels: np.ndarray
    ota2_gain: np.ndarray
    settle_steps: np.ndarray    # INT1 output steps, V
    settle_residue: np.ndarray  # share of each step left on Cs1 when phase 2 ends
    path_levels: np.ndarray     # input pin level, V
    path_tau: np.ndarray        # shape (2 H states, 2 plates, levels), s
    noise_v: tuple              # sampled noise, phase 1 and phase 2, V rms differential
    cs_ci: float                # Cs1/Ci1
    a2: float                   # Ca2/Ci2
    b2: float                   # Cb2/Ci2
    leak2: float                # (Ca2 + Cb2)/Ci2
    g: float = None             # Cg/Ci1, None when the netlist has no resonator
    cpu_seconds: dict = field(default_factory=dict)

    @property
    def noise_fs(self):
        return float(np.hypot(*self.noise_v))


@dataclass
class ChannelBlocks:
    """What mismatch moves, one value per channel."""
    offsets_v: np.ndarray       # input-referred offset before cancellation
    dac: np.ndarray             # INT1 step for 1 V at the input, Cs1/Ci1 with its errors
    cpu_seconds: dict = field(default_factory=dict)


# ---------------------------------------------------------------------------
# Read-outs
# ---------------------------------------------------------------------------
def gain_table(rows):
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 or len(rows) < 3:
        raise SpiceError("a gain table needs at least three (level, gain) rows")
    order = np.argsort(rows[:, 0])
    levels, gains = rows[order, 0], rows[order, 1]
    if not np.all(np.isfinite(gains)) or np.any(gains <= 1.0):
        raise SpiceError(f"OTA gain table holds a gain at or below 1: {gains}")
    return levels, gains


def channel_figures(data):
    """Offset and DAC step of each channel from the offset deck's outputs.

    Each clock moves the output by dac * (offset - d), where d is the DAC
    pattern. The pattern sums to zero over the four clocks read, so the
    mean step is the drift and the step against the pattern is the DAC.
    """
    data = np.asarray(data, dtype=float)
    time = data[:, 0]
    clocks = FIRST_READ + np.arange(READS)
    reads = READ_TIME + TCLK * clocks
    if time[-1] < reads[-1]:
        raise SpiceError(f"the offset run ends at {time[-1]:.3g} s, before its last read at {reads[-1]:.3g} s")
    pattern = DAC_PATTERN[clocks[:-1] % 4]
    offsets, dacs = [], []
    for column in range(1, data.shape[1]):
        steps = np.diff(np.interp(reads, time, data[:, column]))
        dac = -float(np.dot(pattern, steps)) / len(steps)
        if not 0.02 < dac < 0.5:
            raise SpiceError(f"channel {column - 1} steps by {dac:.4g} V per volt, not an integrator")
        dacs.append(dac)
        offsets.append(float(np.mean(steps)) / dac)
    return np.array(offsets), np.array(dacs)


def settling_residue(data, cs_ci):
    """Steps and the share of each left behind, from outputs and top plates."""
    data = np.asarray(data, dtype=float)
    time = data[:, 0]
    if time[-1] < SETTLE_LONG:
        raise SpiceError("the settling run ends before the held phase 2 does")
    copies = (data.shape[1] - 1) // 2
    steps, residues = [], []
    for copy in range(copies):
        output = data[:, 1 + copy]
        top = data[:, 1 + copies + copy]
        step = np.interp(SETTLE_LONG, time, output) - np.interp(SETTLE_START, time, output)
        left = cs_ci * (np.interp(SETTLE_END, time, top) - np.interp(SETTLE_LONG, time, top))
        steps.append(abs(step))
        residues.append(abs(left / step))
    order = np.argsort(steps)
    return np.array(steps)[order], np.array(residues)[order]


def path_table(rows):
    """Tracking time constant of each plate at each input level.

    Rows are (level, R of copies a and b at BP and BN, C of the same).
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 9 or len(rows) < 3:
        raise SpiceError("the path table needs rows of nine values")
    resistance = rows[:, 1:5]
    load = rows[:, 5:9]
    if np.any(resistance <= 0) or np.any(load <= 0):
        raise SpiceError("the sampling path has a resistance or a load that is not positive")
    tau = (resistance * load).T.reshape(2, 2, len(rows))
    return rows[:, 0], tau


# ---------------------------------------------------------------------------
# Simulations
# ---------------------------------------------------------------------------
def _deck(folder, name, header, netlist, vdd, inc, options="", before=(), after=(), includes=()):
    body = [*before, f".include {BENCH / inc}", *after]
    return write_deck(folder, name, header, netlist, vdd, body, options, includes)


def capacitor_ratios(netlist_text):
    """Cs1/Ci1, a2, b2, the INT2 leak ratio and g, the last None without Cg."""
    ci1 = capacitance(netlist_text, "front_end", "sump", "outp")
    cs_ci = capacitance(netlist_text, "front_end", "bp", "tp") / ci1
    ci2 = capacitance(netlist_text, "back_end", "vgp", "outp")
    ca2 = capacitance(netlist_text, "back_end", "topp", "sampp")
    cb2 = capacitance(netlist_text, "back_end", "topp", "dacp")

    # An OSR 15 run needs no resonator. An OSR 5 run refuses g = None.
    try:
        g = capacitance(netlist_text, "back_end", "tp", "resp") / ci1
    except SpiceError:
        g = None
    return cs_ci, ca2 / ci2, cb2 / ci2, (ca2 + cb2) / ci2, g


def simulate_gains(folder, header, netlist, vdd):
    cpu = {}
    text, cpu["ota1_gain"] = run(_deck(folder, "gain1", header, netlist, vdd, "model_gain1.inc"))
    ota1 = gain_table(tagged(text, "gain1", 2))
    # OTA2 reuses the OTA2 gain bench's two copies, 9 points across the swing
    control = [".control", "set num_threads=1", "dc Vsweep 0 1 0.125",
               "let level = -0.4 + 0.8*v(sweep)",
               "let gain = abs((v(xbe_n.outp)-v(xbe_n.outn)-v(xbe_p.outp)+v(xbe_p.outn))/5u)",
               "set wr_singlescale", "wrdata gain2.txt level gain", ".endc"]
    deck = _deck(folder, "gain2", header, netlist, vdd, "otagain_back.inc",
                 before=["Vsweep sweep 0 0"], after=control)
    _, cpu["ota2_gain"] = run(deck)
    ota2 = gain_table(read_waves(folder / "gain2.txt", 2)[:, 1:])
    return ota1, ota2, cpu


def simulate_corner(folder, header, netlist, vdd):
    netlist_text = open(netlist).read()
    cs_ci, a2, b2, leak2, g = capacitor_ratios(netlist_text)
    (levels1, gain1), (levels2, gain2), cpu = simulate_gains(folder, header, netlist, vdd)

    _, cpu["settling"] = run(_deck(folder, "settling", header, netlist, vdd, "model_settling.inc", "reltol=1e-4"))
    steps, residues = settling_residue(read_waves(folder / "settling.txt", 4), cs_ci)

    text, cpu["path"] = run(_deck(folder, "path", header, netlist, vdd, "model_ron.inc"))
    path_levels, tau = path_table(tagged(text, "path", 9))

    text, cpu["noise"] = run(_deck(folder, "noise", header, netlist, vdd, "model_noise.inc"))
    noise = tagged(text, "noise", 2)[0]
    if not all(np.isfinite(noise)) or min(noise) <= 0:
        raise SpiceError(f"the noise analysis gave {noise}")

    return CornerBlocks(levels1, gain1, levels2, gain2, steps, residues, path_levels, tau,
                        tuple(noise), cs_ci, a2, b2, leak2, g, cpu)


def simulate_channels(folder, header, netlist, vdd, osr_sel):
    """Channel offsets and DAC ratios with the resonator in the state of one mode.

    In OSR 5 the resonator's Cg switches onto the Cs1 top plates each clock;
    in OSR 15 it is shorted and idle, so each mode has its own offsets.
    """
    # reltol 3e-4 and a 10 ns step read the four offsets within 4 uV of
    # reltol 1e-5 and 2 ns, in a third of the timepoints
    name = f"offset{5 if osr_sel == 0 else 15}"
    deck = _deck(folder, name, header, netlist, vdd, "model_offset.inc", "reltol=3e-4 vntol=1e-7",
                 before=[f".param res_osr5={1 if osr_sel == 0 else 0}"],
                 includes=[ROOT / "circuit/channel.sp"])
    waves = folder / "offset.txt"
    if waves.exists():
        waves.unlink()
    _, cpu = run(deck)
    offsets, dacs = channel_figures(read_waves(waves, 4))
    return ChannelBlocks(offsets, dacs, {name: cpu})
