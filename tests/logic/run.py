#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run.py    logic bench: cocotb against the model, then the reset test
# ---------------------------------------------------------------------------
import json
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path[:0] = [str(HERE), str(ROOT)]

SOURCES = [ROOT / "rtl" / "hadamard_gen.sv", ROOT / "rtl" / "reconstruct.sv",
           ROOT / "rtl" / "mekquadsigma_logic.sv"]
TOP = "mekquadsigma_logic"


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Result parsing
# ---------------------------------------------------------------------------
def read_results(path, names):
    """Failures summed over every case, from the lines the cocotb cases wrote.

    Every case must report exactly once and must have compared something.
    """
    if not path.exists():
        raise BenchError(f"{path}: no case results, the cocotb run wrote nothing")
    seen = {}
    for number, line in enumerate(path.read_text(encoding="ascii").splitlines(), 1):
        try:
            entry = json.loads(line)
            name, checked, failures = entry["case"], entry["checked"], entry["failures"]
        except (ValueError, KeyError, TypeError) as error:
            raise BenchError(f"{path}:{number}: unreadable result line ({error})") from None
        if not (isinstance(checked, int) and isinstance(failures, int)) or checked < 0 or failures < 0:
            raise BenchError(f"{path}:{number}: counts are not whole numbers")
        if name not in names:
            raise BenchError(f"{path}:{number}: unknown case '{name}'")
        if name in seen:
            raise BenchError(f"{path}:{number}: case '{name}' reported twice")
        seen[name] = entry
    missing = [name for name in names if name not in seen]
    if missing:
        raise BenchError(f"{path}: no result for {', '.join(missing)}")
    empty = [name for name, entry in seen.items() if entry["checked"] == 0]
    if empty:
        raise BenchError(f"{path}: nothing compared in {', '.join(empty)}")
    return seen


def read_reset_log(text):
    """Unknown output count printed by the reset testbench."""
    figures = {}
    for name in ("samples", "strobes", "unknown_outputs"):
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"reset test printed {len(found)} '{name}' lines")
        figures[name] = int(found[0])
    if figures["samples"] == 0 or figures["strobes"] == 0:
        raise BenchError("reset test sampled no outputs or saw no DVALID")
    return figures["unknown_outputs"]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def run_cocotb(work, names):
    try:
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError("cocotb is not installed (pip install -r requirements.txt)") from None

    results = work / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=work / "sim_build",
                     timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
        xml = runner.test(test_module="logic_bench", hdl_toplevel=TOP, test_dir=work,
                          build_dir=work / "sim_build", seed=1,
                          extra_env={"LOGIC_RESULTS": str(results)}, log_file=work / "cocotb.log")
        tests, failed = get_results(xml)
    except SystemExit as error:
        raise BenchError(f"cocotb simulation failed ({error.code})") from None
    except RuntimeError as error:
        raise BenchError(f"cocotb build or run failed ({error})") from None
    if tests != len(names) or failed:
        raise BenchError(f"cocotb ran {tests} cases of {len(names)}, {failed} did not finish")
    return read_results(results, names)


def run_reset(work):
    image = work / "reset_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES),
                    str(HERE / "reset_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / "reset.log").write_text(run.stdout + run.stderr, encoding="utf-8")
    if run.returncode:
        raise BenchError(f"reset test exited with {run.returncode}")
    for line in run.stdout.splitlines():
        if line.startswith("unknown at"):
            print(f"# {line}")
    return read_reset_log(run.stdout)


def main():
    from cases import cases

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    names = list(cases())

    try:
        seen = run_cocotb(work, names)
        unknown = run_reset(work)
    except (BenchError, subprocess.CalledProcessError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for name, entry in seen.items():
        print(f"# {name}: {entry['checked']} outputs compared, {entry['failures']} failed")
        for note in entry["notes"]:
            print(f"#   {note}")
    print(f"failures = {sum(entry['failures'] for entry in seen.values())}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
