import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from meas.data import MeasError  # noqa: E402
from figure_lines import run_figures  # noqa: E402
from meas.figures import code_step, fine_currents, search_gap  # noqa: E402

LSB = 1e-9
IDEAL_BITS = [LSB * 2 ** bit for bit in range(7)]


# HELPERS

def run_meas(*arguments):
    return run_figures([sys.executable, "-m", "meas", *map(str, arguments)], ROOT)


def write_text(name, text):
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    path.write_text(text)
    return path


def bandpass_file(name, f0):
    frequency = 1e4 * 10 ** (np.arange(301) / 100)
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    gain = s * w0 / (s ** 2 + s * w0 + w0 ** 2)
    rows = "".join(f" {f:.8e} {g.real: .8e} {g.imag: .8e}\n" for f, g in zip(frequency, gain))
    return write_text(name, " frequency hr hi\n" + rows)


def gap_table(name, rows):
    """Rows of (coarse, fine, current) as the fine_gap bench echoes them."""
    return write_text(name, "coarse fine current\n" + "".join(f"{c} {f} {i:.6e}\n" for c, f, i in rows))


def dac_rows(bits, coarse_currents, checks=((1, 85),)):
    """Bits measured alone over coarse code 1, every coarse code at fine code 0, and full codes."""
    rows = [(1, 0, coarse_currents[1])]
    rows += [(1, 2 ** bit, coarse_currents[1] + step) for bit, step in enumerate(bits)]
    rows += [(code, 0, value) for code, value in coarse_currents.items() if code != 1]
    rows += [(code, fine, fine_currents(coarse_currents[code], bits)[fine]) for code, fine in checks]
    return rows


# STEP

def test_step_of_two_bandpasses():
    assert code_step(250e3, 252e3) == pytest.approx(0.8)
    result, figures = run_meas("step", bandpass_file("step_low.txt", 250e3),
                               bandpass_file("step_high.txt", 252e3))
    assert result.returncode == 0, result.stderr
    assert figures["f0_low_khz"] == pytest.approx(250, rel=1e-3)
    assert figures["step_pct"] == pytest.approx(0.8, abs=0.01)


def test_step_downwards_reads_negative():
    result, figures = run_meas("step", bandpass_file("step_high.txt", 252e3),
                               bandpass_file("step_low.txt", 250e3))
    assert result.returncode == 0, result.stderr
    assert figures["step_pct"] == pytest.approx(-0.794, abs=0.01)


# GAP

def test_fine_currents_of_an_ideal_dac():
    currents = fine_currents(64 * LSB, IDEAL_BITS)
    assert np.allclose(currents, (64 + np.arange(128)) * LSB, rtol=0, atol=1e-15)


def test_gap_of_an_ideal_dac_is_its_first_step():
    currents = fine_currents(64 * LSB, IDEAL_BITS)
    assert search_gap(currents, 128 * LSB) == pytest.approx(100 / 64)


def test_gap_at_a_heavy_top_bit():
    # Bit 6 five LSB heavy: fine codes 63 and 64 give 127 and 133 LSB.
    bits = IDEAL_BITS[:6] + [69 * LSB]
    currents = fine_currents(64 * LSB, bits)
    assert search_gap(currents, 140 * LSB) == pytest.approx(100 * 6 / 127)


def test_gap_stops_at_the_next_coarse_code():
    # The same heavy bit lies beyond a next coarse code at 120 LSB, so only LSB steps count.
    bits = IDEAL_BITS[:6] + [69 * LSB]
    currents = fine_currents(64 * LSB, bits)
    assert search_gap(currents, 120 * LSB) == pytest.approx(100 / 64)


def test_gap_up_to_an_unreached_next_code():
    # A fine range of 31 LSB ends at 95; the next coarse code sits at 100.
    bits = IDEAL_BITS[:5] + [0, 0]
    currents = fine_currents(64 * LSB, bits)
    assert search_gap(currents, 100 * LSB) == pytest.approx(100 * 5 / 95)


def test_gap_sorts_a_light_bit():
    # Bit 2 one LSB light folds codes 3 and 4 onto 103 LSB; sorted, the largest step is the
    # 2 LSB from code 7 (106) to code 8 (108).
    bits = IDEAL_BITS[:2] + [3 * LSB] + IDEAL_BITS[3:]
    currents = fine_currents(100 * LSB, bits)
    assert search_gap(currents, 150 * LSB) == pytest.approx(100 * 2 / 106)


@pytest.mark.parametrize("worse", [1, 2])
def test_gap_cli_takes_the_worst_coarse_code(worse):
    # A fine range of 31 LSB; the next coarse code sits 4 LSB beyond it over coarse code
    # `worse` and 2 LSB beyond it over the other.
    bits = IDEAL_BITS[:5] + [0, 0]
    beyond = {worse: 4, 3 - worse: 2}
    base = {1: 64 * LSB}
    base[2] = base[1] + (31 + beyond[1]) * LSB
    base[3] = base[2] + (31 + beyond[2]) * LSB
    path = gap_table(f"gap_worse_{worse}.txt", dac_rows(bits, base, checks=((1, 7), (2, 31))))
    result, figures = run_meas("gap", path, "--coarse", 1, 2)
    assert result.returncode == 0, result.stderr
    expected = {code: 100 * beyond[code] * LSB / (base[code] + 31 * LSB) for code in (1, 2)}
    assert figures["gap_c1_pct"] == pytest.approx(expected[1], rel=1e-4)
    assert figures["gap_c2_pct"] == pytest.approx(expected[2], rel=1e-4)
    assert figures["gap_pct"] == pytest.approx(expected[worse], rel=1e-4)
    assert figures["sum_err_pct"] < 1e-3


def test_gap_cli_missing_and_garbled_input():
    rows = dac_rows(IDEAL_BITS, {1: 64 * LSB, 2: 128 * LSB})
    without_bit = [row for row in rows if row[:2] != (1, 16)]
    missing_next = [row for row in rows if row[:2] != (2, 0)]
    cases = {
        "gap_no_bit.txt": (gap_table("gap_no_bit.txt", without_bit), "every fine bit alone"),
        "gap_no_next.txt": (gap_table("gap_no_next.txt", missing_next), "no current at coarse 2"),
        "gap_garbled.txt": (write_text("gap_garbled.txt", "coarse fine current\n1 0 6.4e-8\n1 1 x\n"),
                            "not a number"),
        "gap_no_check.txt": (gap_table("gap_no_check.txt", dac_rows(IDEAL_BITS, {1: 64 * LSB, 2: 128 * LSB},
                                                                    checks=())), "no full fine code"),
        "absent.txt": (CASES / "absent.txt", "no such file"),
    }
    for path, message in cases.values():
        result, _ = run_meas("gap", path, "--coarse", 1)
        assert result.returncode != 0
        assert message in result.stderr


def test_gap_cli_refuses_a_sum_that_disagrees():
    rows = dac_rows(IDEAL_BITS, {1: 64 * LSB, 2: 128 * LSB})
    rows = [(c, f, i * 1.01 if (c, f) == (1, 85) else i) for c, f, i in rows]
    result, _ = run_meas("gap", gap_table("gap_sum_off.txt", rows), "--coarse", 1)
    assert result.returncode != 0
    assert "sum of their bits" in result.stderr


def test_gap_refuses_non_positive_currents():
    with pytest.raises(MeasError, match="positive"):
        search_gap([0.0, 1e-9], 2e-9)
