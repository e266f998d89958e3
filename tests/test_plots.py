# ---------------------------------------------------------------------------
# test_plots.py    datasheet plot script inputs
# ---------------------------------------------------------------------------
import pytest

from conftest import load_script

plots = load_script("doc/plots.py")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="header.spice"):
        plots.corner_spectra(tmp_path / "absent", tmp_path / "work", 1.8)

