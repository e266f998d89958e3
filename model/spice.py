# ---------------------------------------------------------------------------
# spice.py    ngspice runs and netlist capacitor ratios
# ---------------------------------------------------------------------------
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench"


class SpiceError(RuntimeError):
    pass


class BenchError(RuntimeError):
    pass


def setting(name, default=None):
    """A value that signoff passes to a command bench as SIGNOFF_<name>."""
    value = os.environ.get(f"SIGNOFF_{name}", default)
    if value is None:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def write_deck(folder, name, header, netlist, vdd, body, options="", includes=()):
    """Deck around one of the bench/model_*.inc files, with the corner's models."""
    lines = [f"model {name}",
             f".include {header}",
             f".include {netlist}",
             *(f".include {path}" for path in includes),
             f".param vdd={vdd}",
             "Vdd vdd 0 {vdd}"]
    if options:
        lines.append(f".options {options}")
    lines += body + [".end"]
    deck = Path(folder) / f"model_{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run(deck):
    """Runs one deck in its folder. Returns the log text and its CPU seconds."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                              stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal"))
           or "simulation(s) aborted" in line or "Timestep too small" in line
           or "no such variable" in line]
    if done.returncode or bad:
        raise SpiceError(f"ngspice failed on {deck.name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return text, cpu


def tagged(text, tag, columns):
    """Rows of numbers printed by the deck as 'tag v1 v2 ...'."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise SpiceError(f"unreadable '{tag}' line: {line.strip()}") from None
            if len(values) != columns:
                raise SpiceError(f"'{tag}' line holds {len(values)} values, not {columns}: {line.strip()}")
            rows.append(values)
    if not rows:
        raise SpiceError(f"the deck printed no '{tag}' line")
    return rows


def read_waves(path, columns):
    import numpy as np

    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path} is not a table of numbers ({error})") from None
    if data.shape[1] != columns + 1 or data.shape[0] < 3:
        raise SpiceError(f"{path} holds {data.shape} values, not {columns + 1} columns of at least three rows")
    return data


# ---------------------------------------------------------------------------
# Capacitor ratios from the netlist
# ---------------------------------------------------------------------------
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Nominal kit values of cap_mim_m3_1
MIM_AREA = 2.0          # fF/um2
MIM_PERIMETER = 0.19    # fF/um
MIM_BIAS = -0.025       # um on each of w and l


def _subcircuits(text):
    """Ports and instance lines of every subcircuit, in lower case."""
    circuits = {}
    name = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        # an inline comment starts at a $ after white space
        words = re.split(r"\s\$", line, maxsplit=1)[0].lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            name = words[1]
            circuits[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            name = None
        elif name and words[0].startswith("x"):
            circuits[name][1].append(words[1:])
    return circuits


def _unit(words):
    """Nominal capacitance of one MIM instance, fF."""
    values = dict(word.split("=", 1) for word in words if "=" in word)
    try:
        width = float(values["w"]) + MIM_BIAS
        length = float(values["l"]) + MIM_BIAS
    except (KeyError, ValueError):
        raise SpiceError(f"MIM capacitor without plain w and l: {' '.join(words)}") from None
    return MIM_AREA * width * length + MIM_PERIMETER * 2 * (width + length)


def _capacitors(circuits, name, nodes=None):
    """(top, bottom, fF) of every MIM unit below a subcircuit, in its own net names."""
    found = []
    for words in circuits[name][1]:
        positional = [word for word in words if "=" not in word]
        model = positional[-1]
        pins = positional[:-1]
        if nodes is not None:
            pins = [nodes.get(pin, pin) for pin in pins]
        if model == MIM:
            found.append((pins[0], pins[1], _unit(words)))
        elif model in circuits:
            found += _capacitors(circuits, model, dict(zip(circuits[model][0], pins)))
    return found


def capacitance(netlist_text, cell, first, second):
    """Nominal MIM capacitance between two nets of a cell, fF, summed over its units.

    Each unit takes the kit's perimeter term, so units of different sizes
    (Cg against the Ci1 units) compare at nominal values. The kit's high and
    low capacitor corners move such a ratio by about 1.3 %, while ratios of
    equal units do not move.
    """
    circuits = _subcircuits(netlist_text)
    if cell not in circuits:
        raise SpiceError(f"the netlist holds no subcircuit {cell}")
    pair = {first.lower(), second.lower()}
    total = sum(value for top, bottom, value in _capacitors(circuits, cell) if {top, bottom} == pair)
    if total == 0:
        raise SpiceError(f"no MIM capacitor between {first} and {second} in {cell}")
    return total
