# ---------------------------------------------------------------------------
# test_merge_fingers.py    parallel extracted fingers merged into one device
# ---------------------------------------------------------------------------
import subprocess
import sys

import pytest

from conftest import ROOT, load_script

merge_fingers = load_script("layout/merge_fingers.py")

CASE = ROOT / "tests/cases/fingers.spice"


def merged():
    text, before, after = merge_fingers.merged_text(CASE.read_text())
    lines = {line.split()[0]: line for line in text.splitlines() if "nf=" in line}
    return text, before, after, lines


def test_parallel_fingers_become_one_device_with_summed_areas():
    text, before, after, lines = merged()
    assert (before, after) == (6, 3)
    # X0, X1 (reversed) and X2: drain A takes 2 + 2 + 2, source B 1 + 1 + 1
    assert lines["X0"].split()[1:6] == ["A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert "w=12 l=0.5 nf=3 ad=6 as=3 pd=27 ps=15" in lines["X0"]
    # another finger width stays a device of its own
    assert "w=2 l=0.5 nf=1 ad=2 as=1 pd=9 ps=5" in lines["X3"]
    # the shorted dummies keep their total area, split over drain and source
    assert "w=8 l=0.5 nf=2 ad=2 as=2 pd=10 ps=10" in lines["X4"]


def test_other_lines_are_copied():
    text, _, _, _ = merged()
    assert "X6 A B sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66" in text
    assert "C0 A VSS 1.5f" in text
    assert text.index(".subckt pair") < text.index("X0 ") < text.index(".ends pair")


def test_unknown_parameter_stops_the_merge():
    with pytest.raises(merge_fingers.NetlistError, match="expected exactly"):
        merge_fingers.merged_text(".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 as=1 pd=1 ps=1 m=2\n.ends a\n")


def test_truncated_netlist_stops_the_merge():
    text = CASE.read_text()
    cut = text[:text.index(".ends")]
    with pytest.raises(merge_fingers.NetlistError, match="after the last .ends"):
        merge_fingers.merged_text(cut)


def test_missing_input_is_an_error(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(tmp_path / "none.spice"),
                           str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "does not exist" in done.stderr
    assert not (tmp_path / "out.spice").exists()
