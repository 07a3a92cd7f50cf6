import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

from figure_lines import run_figures  # noqa: E402
from datasheet import DatasheetError, read_codemap  # noqa: E402


# CODE MAP

def test_codemap_keeps_q1_pairs_sorted():
    curves = read_codemap(CASES / "codemap_good.csv")
    assert curves["tt"].tolist() == [[1, 141.0], [26, 981.0], [127, 1398.0]]
    assert curves["ss_cold"].tolist() == [[1, 140.0], [127, 1185.0]]
    assert curves["ff_hot"][:, 1].tolist() == [139.0, 1686.0]


@pytest.mark.parametrize("name, message", [
    ("codemap_missing.csv", "no code map"),
    ("codemap_empty.csv", "empty"),
    ("codemap_no_column.csv", "no column f0_khz"),
    ("codemap_no_corner.csv", "at ss_cold"),
    ("codemap_garbled.csv", "line 3"),
])
def test_codemap_bad_input_fails(name, message):
    with pytest.raises(DatasheetError, match=message):
        read_codemap(CASES / name)


# THD SWEEP POST

def write_tone(path, frequency, peak, second):
    """Twelve periods of a tone with a second harmonic of the given share, as wrdata writes them."""
    time = np.arange(12 * 128 + 1) / (128 * frequency)
    iout = peak * (np.sin(2 * np.pi * frequency * time) + second * np.sin(4 * np.pi * frequency * time))
    with open(path, "w") as handle:
        handle.write(" time            iout           \n")
        for row in zip(time, iout):
            handle.write(" " + " ".join(f"{value: .8e}" for value in row) + " \n")


def run_post(folder, codes="1 26", peaks="0.5 5"):
    command = [sys.executable, str(ROOT / "benches" / "post_thd_sweep.py"),
               "--codes", *codes.split(), "--peaks", *peaks.split()]
    return run_figures(command, ROOT, {**os.environ, "SIGNOFF_DIR": str(folder)})


@pytest.fixture
def sweep(tmp_path):
    # Each code and peak gets its own harmonic share, so a swapped file shows.
    shares = {(1, "0.5"): 0.01, (1, "5"): 0.1, (26, "0.5"): 0.003, (26, "5"): 0.03}
    frequencies = {1: 141e3, 26: 981e3}
    for code, frequency in frequencies.items():
        (tmp_path / f"thd_c{code}_freq.txt").write_text(f"{frequency:g}\n")
    for (code, peak), share in shares.items():
        write_tone(tmp_path / f"thd_c{code}_p{peak}u.txt", frequencies[code], float(peak) * 1e-6, share)
    return tmp_path, shares


def test_sweep_prints_each_code_and_peak(sweep):
    folder, shares = sweep
    result, figures = run_post(folder)
    assert result.returncode == 0, result.stderr
    assert figures["f0_c1_khz"] == pytest.approx(141)
    assert figures["f0_c26_khz"] == pytest.approx(981)
    for (code, peak), share in shares.items():
        name = f"thd_c{code}_p{peak.replace('.', 'p')}u_db"
        assert figures[name] == pytest.approx(20 * np.log10(share), abs=0.05)


def test_sweep_missing_waveform_fails(sweep):
    folder, _ = sweep
    (folder / "thd_c26_p5u.txt").unlink()
    result, _ = run_post(folder)
    assert result.returncode != 0
    assert "thd_c26_p5u.txt" in result.stderr


def test_sweep_missing_frequency_fails(sweep):
    folder, _ = sweep
    (folder / "thd_c1_freq.txt").write_text("\n")
    result, _ = run_post(folder)
    assert result.returncode != 0
    assert "no test frequency" in result.stderr
