# ---------------------------------------------------------------------------
# test_offset_benches.py    offset searches of the comparator and OTA1 benches
# ---------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def control_block(bench):
    text = (ROOT / "bench" / bench).read_text()
    found = re.search(r"(?ims)^\.control\b.*?^\.endc\b", text)
    assert found, f"{bench} has no control block"
    return found.group(0)


def standin(case, dropped=None, **parameters):
    text = (CASES / case).read_text()
    for name, value in parameters.items():
        text = text.replace(f".param {name}={{{name}}}", f".param {name}={value}")
    if dropped:
        text = re.sub(rf"(?m)^{dropped}\b.*\n", "", text)
    return text


def figures(tmp_path, circuit, bench):
    """Runs the bench's own control block on a stand-in circuit."""
    deck = tmp_path / "standin.sp"
    deck.write_text(f"standin\n{circuit}\n{control_block(bench)}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=120)
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


# ---------------------------------------------------------------------------
# Comparator bisection
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("offset_mv", [12.3, -7.0, 0.4])
def test_comparator_search_finds_offset(tmp_path, offset_mv):
    circuit = standin("comparator_standin.cir", offset=offset_mv * 1e-3)
    found = figures(tmp_path, circuit, "comparator_offset.sp")
    assert found["offset_mv"] == pytest.approx(offset_mv, abs=2e-3)
    assert found["resolution_uv"] < 1.0


@pytest.mark.parametrize("offset_mv", [150.0, -150.0])
def test_comparator_search_out_of_range_prints_nothing(tmp_path, offset_mv):
    circuit = standin("comparator_standin.cir", offset=offset_mv * 1e-3)
    assert "offset_mv" not in figures(tmp_path, circuit, "comparator_offset.sp")


@pytest.mark.parametrize("dropped", [r"Bbit\w*", r"[BR]bit\w*"])
def test_comparator_search_without_decision_fails(tmp_path, dropped):
    circuit = standin("comparator_standin.cir", dropped=dropped, offset=0.01)
    assert "offset_mv" not in figures(tmp_path, circuit, "comparator_offset.sp")


# ---------------------------------------------------------------------------
# OTA1 drift
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("offset_uv", [30.0, -45.0, 200.0])
def test_ota1_drift_gives_input_offset(tmp_path, offset_uv):
    circuit = standin("ota1_standin.cir", offset=offset_uv * 1e-6)
    found = figures(tmp_path, circuit, "ota1_offset.sp")
    assert found["offset_uv"] == pytest.approx(offset_uv, abs=0.05 * abs(offset_uv))


def test_ota1_drift_without_output_fails(tmp_path):
    circuit = standin("ota1_standin.cir", dropped="Boutn", offset=30e-6)
    assert "offset_uv" not in figures(tmp_path, circuit, "ota1_offset.sp")
